* Phenda comparator input cross
.subckt phenda_cross outp outn swap cmp_en cinp cinn vdd vss

* invert swap
XMIN swap_b swap vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIP swap_b swap vdd vdd sg13_lv_pmos w=0.75u l=0.13u

* straight gate, low when enabled and not swapped
* The two gate NAND3s are cross-coupled so that one path opens before the other closes.
* This keeps a swap during an enabled phase from shorting outp to outn.
XMSP1 gate_straight cmp_en vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMSP2 gate_straight swap_b vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMSP3 gate_straight gate_cross vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMSN1 gate_straight cmp_en straight_1 vss sg13_lv_nmos w=1u l=0.13u
XMSN2 straight_1 swap_b straight_2 vss sg13_lv_nmos w=1u l=0.13u
XMSN3 straight_2 gate_cross vss vss sg13_lv_nmos w=1u l=0.13u

* crossed gate, low when enabled and swapped
XMCP1 gate_cross cmp_en vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMCP2 gate_cross swap vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMCP3 gate_cross gate_straight vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMCN1 gate_cross cmp_en cross_1 vss sg13_lv_nmos w=1u l=0.13u
XMCN2 cross_1 swap cross_2 vss sg13_lv_nmos w=1u l=0.13u
XMCN3 cross_2 gate_straight vss vss sg13_lv_nmos w=1u l=0.13u

* switches, well on the comparator side
* Drain (the shared middle diffusion of ng=2) faces the hold node to keep its junction small.
XMS1 outp gate_straight cinp cinp sg13_lv_pmos w=4u l=0.13u ng=2  $ 3.3 kohm at slow_cold, 0.65 V
XMS2 outn gate_straight cinn cinn sg13_lv_pmos w=4u l=0.13u ng=2
XMX1 outp gate_cross cinn cinn sg13_lv_pmos w=4u l=0.13u ng=2
XMX2 outn gate_cross cinp cinp sg13_lv_pmos w=4u l=0.13u ng=2

* park the comparator inputs at vdd
XMPU1 cinp cmp_en vdd vdd sg13_lv_pmos w=0.5u l=0.26u  $ long to limit leakage into the hold node
XMPU2 cinn cmp_en vdd vdd sg13_lv_pmos w=0.5u l=0.26u

* wire load
XCP cinp vss cparasitic c=5f
XCN cinn vss cparasitic c=5f
.ends
