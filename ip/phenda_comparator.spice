* Phenda offset comparator
.subckt phenda_comparator cinp cinn cmp_en cmp_clk ibias cmp_out_b vdd vss

* preamplifier tail, on only while cmp_en is high
* The tail copies the load drop reference at the end of the cell rather than ibias. A drop that
* followed ibias and the rppd corner left the pair and cascodes in triode at fast process and 85 C.
XMPT tail_source tail_bias vss vss sg13_lv_nmos w=20u l=1u ng=4  $ 4 x XMTD, 1 um long to hold the ratio from 0.35 to 0.75 V of V_DS
XMPS ptail cmp_en tail_source vss sg13_lv_nmos w=4u l=0.13u

* preamplifier
* It keeps the StrongARM kickback off the cross switch. The kickback charge would
* otherwise flow through whichever switch pair is on, and the chopped search cannot cancel it.
XMP1 pair_n cinp ptail vss sg13_lv_nmos w=24u l=0.5u ng=6  $ 12 um2, as large as the input capacitance behind the cross switch allows
XMP2 pair_p cinn ptail vss sg13_lv_nmos w=24u l=0.5u ng=6

* cascodes
* They keep the Miller capacitance of the wide pair and the StrongARM kickback off cinp and cinn.
XMC1 amp_n cas_gate pair_n vss sg13_lv_nmos w=32u l=0.5u ng=2  $ low V_GS, so cas_gate stays under vdd at ss, 85 C, 1.08 V despite the body effect
XMC2 amp_p cas_gate pair_p vss sg13_lv_nmos w=32u l=0.5u ng=2
XRP1 vdd amp_n vss rppd w=0.5u l=28u b=0  $ 15 kohm, a gain of 6 at slow_cold with the 0.22 V drop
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

* Keep the devices below at the end of the cell. The fixed-seed mismatch samples draw in
* netlist order, and devices placed above the latch would change the draws of all later devices.

* kickback neutralization
* When the StrongARM fires, its tail and drains pull both preamplifier outputs down by up to
* 0.2 V for about 0.3 ns, which took the cascodes out of saturation just as they shield the
* inputs. cmp_clk rises at the same moment, and these capacitors put most of that charge back.
* On the falling edge they pull the outputs down before the precharge lifts them, which limits
* their size. Do not add capacitance to vss for the same purpose. With 10 fF on each output,
* both searches ended two codes high at ff, 85 C and 1.32 V with wcs passives, and each wrong
* decision repeated the one before it.
XCKN amp_n cmp_clk cap_cmim w=1.4u l=1.4u  $ about 3 fF, between the firing dip it cancels and the dip it adds on the falling edge of cmp_clk
XCKP amp_p cmp_clk cap_cmim w=1.4u l=1.4u

* enable inverter
XMENN enable_b cmp_en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMENP enable_b cmp_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* copies of ibias, on only while cmp_en is high
XMRI ref_sink ibias vss vss sg13_lv_nmos w=5u l=0.5u  $ 10 uA at the 2 uA per um of the buffer reference
XMRS ref_diode cmp_en ref_sink vss sg13_lv_nmos w=2u l=0.13u
XMRP ref_diode ref_diode vdd vdd sg13_lv_pmos w=8u l=1u ng=2  $ long for close copies
XMRA ref_gate ref_diode vdd vdd sg13_lv_pmos w=4u l=1u  $ 5 uA into XMV1
XMRB cas_gate ref_diode vdd vdd sg13_lv_pmos w=0.5u l=1u  $ 0.6 uA, the part of the pair's V_DS that does not fall with temperature

* load drop reference
* XMV2 forces the V_GS of XMV1 across XRV, and the tail copies that current 4:1. The load drop
* is then V_GS(XMV1) times a resistor ratio, 0.22 V at slow_cold and 0.11 V at fast_hot, so
* neither ibias nor the rppd corner moves it, and it falls where the pair and cascodes need the
* most V_DS. The loop through XMV1 and XMV2 has its dominant pole on ref_gate, and a loop gain
* broken at the gate of XMV1 gives 56 to 65 degrees of phase margin over the corners.
XMV1 ref_gate ref_source vss vss sg13_lv_nmos w=32u l=0.5u ng=2  $ 0.16 uA per um, deep weak inversion for a steep fall with temperature
XMV2 conv ref_gate ref_source vss sg13_lv_nmos w=8u l=0.5u ng=2  $ low V_GS, so XMRA stays saturated at slow_cold, 1.08 V
XRV ref_source vss vss rppd w=0.5u l=62u b=0  $ 62/28 of a load, sets the drop ratio
XCV ref_gate vss cap_cmim w=5.8u l=5.8u  $ 50 fF dominant pole
XMCP conv conv vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMCO tail_bias conv vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMTD tail_bias tail_bias vss vss sg13_lv_nmos w=5u l=1u  $ same 5 um fingers as XMPT

* start-up
* Hold ref_gate at vss while cmp_en is low. When it rises, the 5 uA of XMRA is the only way
* into ref_gate, so the loop always comes up from zero current to its one biased state. The tail
* is within 1 % of its final current about 35 ns after cmp_en rises, and the logic holds cmp_en
* high while rst_n is low.
XMVD ref_gate enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* cascode gate
* cas_gate sits a replica cascode V_GS and a drop across XRG above ptail, the pair's own source,
* so the pair keeps about 0.2 V of V_DS and the cascodes take the rest of the headroom. The
* current into ptail comes out of the tail.
XMRC cas_gate conv vdd vdd sg13_lv_pmos w=7u l=1u  $ 7/8 of the XRV current, the part that falls with temperature
XMGC cas_gate cas_gate cas_ref vss sg13_lv_nmos w=4u l=0.5u  $ replica of XMC1 near its current density
XRG cas_ref ptail vss rppd w=0.5u l=63u b=0  $ about 34 kohm
.ends
