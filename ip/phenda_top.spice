* Phenda track-and-hold
.subckt phenda_top inp inn outp outn clk ibias code0 code1 code2 code3 code4 code5
+ swap short_en cmp_en cmp_out vdd vss

* logic inputs through kit cells
Xcode0 code0_int code0 vdd vss sg13g2_buf_1
Xcode1 code1_int code1 vdd vss sg13g2_buf_1
Xcode2 code2_int code2 vdd vss sg13g2_buf_1
Xcode3 code3_int code3 vdd vss sg13g2_buf_1
Xcode4 code4_int code4 vdd vss sg13g2_buf_1
Xcode5 code5_int code5 vdd vss sg13g2_buf_1
Xswap swap_int swap vdd vss sg13g2_buf_1
Xshort short_int short_en vdd vss sg13g2_buf_1
Xenable enable_int cmp_en vdd vss sg13g2_buf_1

* signal path
Xbuf inp inn bufp bufn short_int ibias vdd vss dac_feed phenda_buffer
Xdac code0_int code1_int code2_int code3_int code4_int code5_int bufp bufn vdd vss dac_feed phenda_trimdac
Xsam bufp bufn outp outn track track_b vdd vss phenda_sampler

* calibration path
Xclk clk enable_int track track_b cmp_clk vdd vss phenda_clockgen
Xcross outp outn swap_int enable_int cinp cinn vdd vss phenda_cross
Xcmp cinp cinn enable_int cmp_clk ibias cmp_out_b vdd vss phenda_comparator

* decision out through a kit cell, which the logic constraints name as its driver
Xcmpout cmp_out cmp_out_b vdd vss sg13g2_inv_2

* estimated wire loads between blocks
XCwbufp bufp vss cparasitic c=8f
XCwbufn bufn vss cparasitic c=8f
XCwoutp outp vss cparasitic c=10f
XCwoutn outn vss cparasitic c=10f
XCwcinp cinp vss cparasitic c=5f
XCwcinn cinn vss cparasitic c=5f
XCwbias ibias vss cparasitic c=20f
XCwtrack track vss cparasitic c=10f
XCwtrackb track_b vss cparasitic c=10f
XCwcmpclk cmp_clk vss cparasitic c=5f
.ends phenda_top
