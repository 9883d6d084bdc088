* Phenda offset comparator
.subckt phenda_comparator cinp cinn cmp_en cmp_clk ibias cmp_out vdd vss

* preamplifier tail, on only while cmp_en is high
* Mirror the tail from ibias so that the load drop follows the rppd corner
* like the buffer load, and the pair keeps its headroom from 0.80 to 1.10 V common mode.
XMPT tail_source ibias vss vss sg13_lv_nmos w=20u l=0.5u ng=4  $ 40 uA, 0.4 of the buffer reference
XMPS ptail cmp_en tail_source vss sg13_lv_nmos w=4u l=0.13u

* preamplifier
* It keeps the StrongARM kickback off the cross switch. The kickback charge would
* otherwise flow through whichever switch pair is on, and the chopped search cannot cancel it.
XMP1 amp_n cinp ptail vss sg13_lv_nmos w=8u l=0.26u ng=4
XMP2 amp_p cinn ptail vss sg13_lv_nmos w=8u l=0.26u ng=4
XRP1 vdd amp_n vss rppd w=0.5u l=38u b=0  $ 20 kohm, 0.4 V drop, gain 3.5 to 6 over the corners
XRP2 vdd amp_p vss rppd w=0.5u l=38u b=0

* buffer the clock
XMCN1 clk_b cmp_clk vss vss sg13_lv_nmos w=0.74u l=0.13u
XMCP1 clk_b cmp_clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMCN2 clk clk_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMCP2 clk clk_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XCCLK clk vss cparasitic c=5f

* tail
XMT tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* input pair
* Keep it small, because its kickback lands on the preamplifier loads and its
* offset is divided by the preamplifier gain.
XM1 xn amp_p tail vss sg13_lv_nmos w=4u l=0.13u ng=2
XM2 xp amp_n tail vss sg13_lv_nmos w=4u l=0.13u ng=2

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
