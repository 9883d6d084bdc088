* Phenda offset comparator
.subckt phenda_comparator cinp cinn cmp_clk cmp_out vdd vss

* buffer the clock
XMCN1 clk_b cmp_clk vss vss sg13_lv_nmos w=0.74u l=0.13u
XMCP1 clk_b cmp_clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMCN2 clk clk_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMCP2 clk clk_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XCCLK clk vss cparasitic c=5f

* tail
XMT tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4  $ fast first discharge at 0.65 V common mode

* input pair
XM1 xn cinp tail vss sg13_lv_nmos w=16u l=0.5u ng=4  $ 3 sigma offset about 6 mV
XM2 xp cinn tail vss sg13_lv_nmos w=16u l=0.5u ng=4

* cross-coupled latch
XM3 latn latp xn vss sg13_lv_nmos w=4u l=0.13u ng=2
XM4 latp latn xp vss sg13_lv_nmos w=4u l=0.13u ng=2
XM5 latn latp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM6 latp latn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* precharge while cmp_clk is low
XM7 latn clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XM8 latp clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XM9 xn clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XM10 xp clk vdd vdd sg13_lv_pmos w=2u l=0.13u

* isolate the latch nodes
* Inverters sit between the latch nodes and the NAND latch on purpose.
* Driven directly, the NAND gate capacitance followed the held state and gave more than 0.5 mV of hysteresis.
XMIN1 setx latn vss vss sg13_lv_nmos w=0.74u l=0.13u
XMIP1 setx latn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIN2 resx latp vss vss sg13_lv_nmos w=0.74u l=0.13u
XMIP2 resx latp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIN3 set_b setx vss vss sg13_lv_nmos w=1u l=0.13u
XMIP3 set_b setx vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIN4 reset_b resx vss vss sg13_lv_nmos w=1u l=0.13u
XMIP4 reset_b resx vdd vdd sg13_lv_pmos w=1u l=0.13u

* NAND set-reset latch
XMSP1 q set_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMSP2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMSN1 q set_b sn vss sg13_lv_nmos w=1u l=0.13u
XMSN2 sn qb vss vss sg13_lv_nmos w=1u l=0.13u
XMRP1 qb reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMRP2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
XMRN1 qb reset_b rn vss sg13_lv_nmos w=1u l=0.13u
XMRN2 rn q vss vss sg13_lv_nmos w=1u l=0.13u

* output driver
XMON cmp_out qb vss vss sg13_lv_nmos w=1u l=0.13u
XMOP cmp_out qb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMDN q_dummy q vss vss sg13_lv_nmos w=1u l=0.13u  $ balances the load on q
XMDP q_dummy q vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
