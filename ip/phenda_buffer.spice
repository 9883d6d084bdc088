* Phenda input buffer
.subckt phenda_buffer inp inn bufp bufn short_en ibias vdd vss dac_feed

* bias reference for the trim DAC and the comparator
XMREF ibias ibias vss vss sg13_lv_nmos w=50u l=0.5u ng=10  $ 2 uA per um of mirror width

* loads
XRLP vdd bufp vss rppd w=8u l=4.97u b=0  $ 170 ohm, 8 um wide for the 1.4 mA load current
XRLN vdd bufn vss rppd w=8u l=4.97u b=0

* input pair
* Drive the inputs at a CM of 0.90 V. A higher CM leaves the input devices
* short of V_DS at ff, 85 C and 1.08 V, and a lower one starves the tails at ss, -40 C.
XM1 bufn inp sp vss sg13_lv_nmos w=240u l=0.13u ng=48  $ high gm, so R_deg sets most of the gain
XM2 bufp inn sn vss sg13_lv_nmos w=240u l=0.13u ng=48

* degeneration
XRDEG sp sn vss rppd w=4u l=4.66u b=0  $ 320 ohm for a gain near 0.77

* tails
XMTP sp tail_gate vss vss sg13_lv_nmos w=625u l=0.5u ng=125  $ 25 replica tails
XMTN sn tail_gate vss vss sg13_lv_nmos w=625u l=0.5u ng=125

* replica half circuit at 1/25 of a side
* The replica input device sits at the input CM, so the replica tail sees the V_DS
* of the real tails and the mirror error of the tails is inside the loop.
XRCP inp input_cm vss rppd w=1u l=38u b=0  $ 10 kohm, input CM without DC load
XRCN inn input_cm vss rppd w=1u l=38u b=0
XRR1 vdd replica1 vss rppd w=1.6u l=4.97u b=0  $ 5 x 170 ohm each, load geometry at 1/5 width
XRR2 replica1 replica2 vss rppd w=1.6u l=4.97u b=0
XRR3 replica2 replica3 vss rppd w=1.6u l=4.97u b=0
XRR4 replica3 replica vss rppd w=1.6u l=4.97u b=0  $ 20 x R_L, the sense divider takes the rest
XM1R replica input_cm replica_source vss sg13_lv_nmos w=9.6u l=0.13u ng=2  $ input device at 1/25
XMTR replica_source tail_gate vss vss sg13_lv_nmos w=25u l=0.5u ng=5  $ tail at 1/25

* trim DAC reference
* Copy the replica branch for the DAC, whose LSB must then follow vdd / R_L alone. The
* input device copy holds the tail copy at the replica tail's V_DS, because the tails
* change current by about 7 % per 100 mV of drain voltage.
XMTD dac_source tail_gate vss vss sg13_lv_nmos w=25u l=0.5u ng=5  $ replica tail geometry, 45 to 68 uA
XM1D dac_feed input_cm dac_source vss sg13_lv_nmos w=9.6u l=0.13u ng=2  $ replica input geometry

* sense and target dividers
* Both taps are ratios of vdd, so the load drop holds near 0.2 vdd whatever
* ibias, the rppd corner and the tail mirror do. The taps sit near vdd/3
* for the PMOS pair of the error amplifier.
XRS1 replica sense1 vss rppd w=1u l=38u b=0  $ 5 of 8 units, sense at 3/8 of the replica node
XRS2 sense1 sense2 vss rppd w=1u l=38u b=0
XRS3 sense2 sense3 vss rppd w=1u l=38u b=0
XRS4 sense3 sense4 vss rppd w=1u l=38u b=0
XRS5 sense4 sense vss rppd w=1u l=38u b=0
XRS6 sense sense6 vss rppd w=1u l=38u b=0
XRS7 sense6 sense7 vss rppd w=1u l=38u b=0
XRS8 sense7 vss vss rppd w=1u l=38u b=0
XRT1 vdd target1 vss rppd w=1u l=38u b=0  $ 7 of 10 units, target at 0.3 vdd
XRT2 target1 target2 vss rppd w=1u l=38u b=0
XRT3 target2 target3 vss rppd w=1u l=38u b=0
XRT4 target3 target4 vss rppd w=1u l=38u b=0
XRT5 target4 target5 vss rppd w=1u l=38u b=0
XRT6 target5 target6 vss rppd w=1u l=38u b=0
XRT7 target6 target vss rppd w=1u l=38u b=0
XRT8 target target8 vss rppd w=1u l=38u b=0
XRT9 target8 target9 vss rppd w=1u l=38u b=0
XRT10 target9 vss vss rppd w=1u l=38u b=0

* error amplifier bias from ibias
XMAB amp_bias ibias vss vss sg13_lv_nmos w=5u l=0.5u  $ 10 uA
XMABP amp_bias amp_bias vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XMAT amp_tail amp_bias vdd vdd sg13_lv_pmos w=20u l=1u ng=4  $ 20 uA

* error amplifier
* The tail gates are its only high-impedance node, so their capacitance sets the dominant pole.
XMAS amp_mirror sense amp_tail vdd sg13_lv_pmos w=20u l=2u ng=4  $ weak inversion, long for gain
XMAG tail_gate target amp_tail vdd sg13_lv_pmos w=20u l=2u ng=4
XMAM amp_mirror amp_mirror vss vss sg13_lv_nmos w=20u l=2u ng=4  $ low V_GS, near the tail gate level
XMAO tail_gate amp_mirror vss vss sg13_lv_nmos w=20u l=2u ng=4

* input short switch
* Tie the well to input_cm, not vdd. On vdd the body bias rose with the supply, and
* the switch reached 4.9 ohm at ss, -40 C and 1.32 V with the gates at 0.875 V.
* Note that during track each source or drain junction is then forward-biased by up to
* the half swing, which adds under 0.5 uA of input current at full scale, ff, 85 C.
XMSH inp short_b inn input_cm sg13_lv_pmos w=1160u l=0.13u ng=232  $ 3.6 ohm at slow_hot and 0.875 V CM, under 0.45 mV with the clock kick

* short enable inverter
XMIN short_b short_en vss vss sg13_lv_nmos w=4u l=0.13u  $ switch on within 1.5 ns at the slow corners
XMIP short_b short_en vdd vdd sg13_lv_pmos w=8u l=0.13u  $ switch off within 1.8 ns at the slow corners

* wire loads
XCWP bufp vss cparasitic c=10f
XCWN bufn vss cparasitic c=10f
XCWSP sp vss cparasitic c=10f
XCWSN sn vss cparasitic c=10f
XCWIP inp vss cparasitic c=10f
XCWIN inn vss cparasitic c=10f
XCWB ibias vss cparasitic c=10f
XCWG tail_gate vss cparasitic c=10f
XCWD dac_feed vss cparasitic c=10f
XCWR replica vss cparasitic c=5f
XCWS short_b vss cparasitic c=5f

.ends phenda_buffer
