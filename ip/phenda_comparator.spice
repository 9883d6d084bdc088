* Phenda offset comparator
.subckt phenda_comparator cinp cinn cmp_en cmp_clk ibias cmp_out_b vdd vss

* preamplifier tail, on only while cmp_en is high
* Mirror the tail from ibias so that the load drop follows the rppd corner
* like the buffer load, and the pair keeps its headroom from 0.80 to 1.10 V common mode.
XMPT tail_source ibias vss vss sg13_lv_nmos w=20u l=0.5u ng=4  $ 40 uA, 0.4 of the buffer reference
XMPS ptail cmp_en tail_source vss sg13_lv_nmos w=4u l=0.13u

* preamplifier
* It keeps the StrongARM kickback off the cross switch. The kickback charge would
* otherwise flow through whichever switch pair is on, and the chopped search cannot cancel it.
XMP1 pair_n cinp ptail vss sg13_lv_nmos w=24u l=0.5u ng=6  $ 12 um2, as large as the input capacitance behind the cross switch allows
XMP2 pair_p cinn ptail vss sg13_lv_nmos w=24u l=0.5u ng=6

* cascode on vdd
* It keeps the Miller capacitance of the wide pair and the StrongARM kickback off cinp and cinn.
XMC1 amp_n vdd pair_n vss sg13_lv_nmos w=8u l=0.13u ng=2  $ weak inversion, so a gate on vdd leaves the pair in saturation
XMC2 amp_p vdd pair_p vss sg13_lv_nmos w=8u l=0.13u ng=2
XRP1 vdd amp_n vss rppd w=0.5u l=28u b=0  $ 15 kohm, 0.3 V drop keeps the StrongARM pair out of weak inversion at slow_cold
XRP2 vdd amp_p vss rppd w=0.5u l=28u b=0

* tail, straight from cmp_clk
* The clock generator drives cmp_clk for this load, and a local buffer cost 0.15 ns at slow_cold.
XMT tail cmp_clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4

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
XM7 latn cmp_clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XM8 latp cmp_clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XM9 xn cmp_clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XM10 xp cmp_clk vdd vdd sg13_lv_pmos w=2u l=0.13u

* isolate the latch nodes
* Inverters sit between the latch nodes and the NAND latch on purpose.
* Driven directly, the NAND gate capacitance followed the held state and gave more than 0.5 mV of hysteresis.
* Their threshold stays below the 0.55 V that both latch nodes reach before they resolve.
XMIN1 setx latn vss vss sg13_lv_nmos w=0.74u l=0.13u
XMIP1 setx latn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIN2 resx latp vss vss sg13_lv_nmos w=0.74u l=0.13u
XMIP2 resx latp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIN3 set_b setx vss vss sg13_lv_nmos w=2u l=0.13u  $ drives the wider latch below
XMIP3 set_b setx vdd vdd sg13_lv_pmos w=2u l=0.13u
XMIN4 reset_b resx vss vss sg13_lv_nmos w=2u l=0.13u
XMIP4 reset_b resx vdd vdd sg13_lv_pmos w=2u l=0.13u

* NAND set-reset latch
* The set and reset devices are 2 um so that cmp_out_b switches the kit inverter in phenda_top within 0.1 ns.
XMSP1 q set_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMSP2 q cmp_out_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMSN1 q set_b sn vss sg13_lv_nmos w=2u l=0.13u
XMSN2 sn cmp_out_b vss vss sg13_lv_nmos w=2u l=0.13u
XMRP1 cmp_out_b reset_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMRP2 cmp_out_b q vdd vdd sg13_lv_pmos w=1u l=0.13u
XMRN1 cmp_out_b reset_b rn vss sg13_lv_nmos w=2u l=0.13u
XMRN2 rn q vss vss sg13_lv_nmos w=2u l=0.13u

* balance the load on q
XMDN q_dummy q vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2  $ gates of the kit sg13g2_inv_2 on cmp_out_b
XMDP q_dummy q vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends
