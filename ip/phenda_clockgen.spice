* Phenda clock generator
.subckt phenda_clockgen clk cmp_en track track_b cmp_clk vdd vss

* input buffer
XMI1N clkb clk vss vss sg13_lv_nmos w=4u l=0.13u
XMI1P clkb clk vdd vdd sg13_lv_pmos w=8u l=0.13u
XMI2N clkf clkb vss vss sg13_lv_nmos w=2u l=0.13u
XMI2P clkf clkb vdd vdd sg13_lv_pmos w=4u l=0.13u

* track driver
XMT1N trackb_pre clkf vss vss sg13_lv_nmos w=4u l=0.13u
XMT1P trackb_pre clkf vdd vdd sg13_lv_pmos w=8u l=0.13u
XMT2N track trackb_pre vss vss sg13_lv_nmos w=8u l=0.13u ng=2  $ 25 fF of gates and wire
XMT2P track trackb_pre vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2

* track_b driver
* Build track_b from clkb and trackb_pre so it rises only after track has
* fallen and falls before track rises, because the bootstrap loses charge
* when its gate pull-down and top plate switch overlap.
XMNA1N track_pre clkb nand_mid vss sg13_lv_nmos w=12u l=0.13u
XMNA2N nand_mid trackb_pre vss vss sg13_lv_nmos w=12u l=0.13u
XMNA1P track_pre clkb vdd vdd sg13_lv_pmos w=8u l=0.13u
XMNA2P track_pre trackb_pre vdd vdd sg13_lv_pmos w=8u l=0.13u
XMB2N track_b track_pre vss vss sg13_lv_nmos w=12u l=0.13u ng=4  $ 40 fF of gates and wire under 50 ps at slow_hot
XMB2P track_b track_pre vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4

* hold delay line
XMD1N hold1 clkf vss vss sg13_lv_nmos w=0.5u l=0.25u  $ cmp_clk rises about 190 ps after the switch opens
XMD1P hold1 clkf vdd vdd sg13_lv_pmos w=1u l=0.25u
XMD2N hold2 hold1 vss vss sg13_lv_nmos w=0.5u l=0.25u
XMD2P hold2 hold1 vdd vdd sg13_lv_pmos w=1u l=0.25u
XMD3N hold3 hold2 vss vss sg13_lv_nmos w=0.5u l=0.25u
XMD3P hold3 hold2 vdd vdd sg13_lv_pmos w=1u l=0.25u

* comparator clock gate
* Take clkb as a third input so cmp_clk falls right after the rising clk edge,
* well before the switch closes, while only its rising edge sees the delay line.
XMG1N gate_b hold3 gate_mid vss sg13_lv_nmos w=4u l=0.13u
XMG2N gate_mid cmp_en gate_low vss sg13_lv_nmos w=4u l=0.13u
XMG3N gate_low clkb vss vss sg13_lv_nmos w=4u l=0.13u
XMG1P gate_b hold3 vdd vdd sg13_lv_pmos w=3u l=0.13u
XMG2P gate_b cmp_en vdd vdd sg13_lv_pmos w=3u l=0.13u
XMG3P gate_b clkb vdd vdd sg13_lv_pmos w=3u l=0.13u
XMO1N cmp_clk gate_b vss vss sg13_lv_nmos w=4u l=0.13u  $ 25 fF comparator clock plus wire
XMO1P cmp_clk gate_b vdd vdd sg13_lv_pmos w=8u l=0.13u

* wire loads
XWT track vss cparasitic c=10f
XWTB track_b vss cparasitic c=10f
XWC cmp_clk vss cparasitic c=5f

.ends phenda_clockgen
