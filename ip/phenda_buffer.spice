* Phenda input buffer
.subckt phenda_buffer inp inn bufp bufn short_en ibias vdd vss

* bias reference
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
* Keep the tails at 1.25 mA. More current drops the outputs far enough at
* ff, 85 C and 1.08 V to push the input devices into triode at the input peak.
XMTP sp ibias vss vss sg13_lv_nmos w=625u l=0.5u ng=125  $ 1.25 mA
XMTN sn ibias vss vss sg13_lv_nmos w=625u l=0.5u ng=125

* input short switch
* Size the PMOS for about 4 ohm at the slow corners with the gates at 0.90 V, so
* 10 mV of driver DC across the 100 ohm source, plus the kick of each clock edge
* through the input pair, leaves under 0.5 mV between the gates.
XMSH inp short_b inn vdd sg13_lv_pmos w=1040u l=0.13u ng=208  $ about 4.1 ohm at slow_hot

* short enable inverter
XMIN short_b short_en vss vss sg13_lv_nmos w=4u l=0.13u
XMIP short_b short_en vdd vdd sg13_lv_pmos w=8u l=0.13u

* wire loads
XCWP bufp vss cparasitic c=10f
XCWN bufn vss cparasitic c=10f
XCWSP sp vss cparasitic c=10f
XCWSN sn vss cparasitic c=10f
XCWIP inp vss cparasitic c=10f
XCWIN inn vss cparasitic c=10f
XCWB ibias vss cparasitic c=10f
XCWS short_b vss cparasitic c=5f

.ends phenda_buffer
