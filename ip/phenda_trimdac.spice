* Phenda offset trim DAC
.subckt phenda_trimdac code0 code1 code2 code3 code4 code5 bufp bufn vdd vss feed

* invert the code
XMI0N code0_b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI0P code0_b code0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMI1N code1_b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI1P code1_b code1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMI2N code2_b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI2P code2_b code2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMI3N code3_b code3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI3P code3_b code3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMI4N code4_b code4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI4P code4_b code4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMI5N code5_b code5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI5P code5_b code5 vdd vdd sg13_lv_pmos w=0.75u l=0.13u

* feed from the buffer's replica branch
* The buffer sinks a copy of its replica tail current from feed, 0.2 vdd / (20 R_L) less the
* sense divider, so the unit current follows vdd / R_L and not ibias or the rppd corner.
* Long PMOS hold the mirror ratio within 2 % over the corners, although feed and ref move
* apart with vdd.
XMFP feed feed vdd vdd sg13_lv_pmos w=128u l=2u ng=8  $ weak inversion, so feed stays 0.17 V above the copy's source
XMRP ref feed vdd vdd sg13_lv_pmos w=48u l=2u ng=3  $ 3 of 8 fingers, 17 to 26 uA into the local diode

* local reference
* The diode's drain sits behind a replica of a steering switch, so it sees the units' V_DS
* where that lies below the gate voltage. Tied as a plain diode it ran the units 4 % low
* at slow_cold.
XMRS ref vdd rtail vss sg13_lv_nmos w=0.875u l=0.13u  $ 7 units at the switches' current per square
XMR rtail ref vss vss sg13_lv_nmos w=7u l=4u ng=7  $ 7 units

* unit sources
* A 1/4 um unit runs 0.2 to 0.3 V above threshold (gm/ID of 6 to 10), and its 4 um2 give a
* unit spread near 1.5 %. The long channel holds every bit within 0.6 % of its weight.
XMS0 tail0 ref vss vss sg13_lv_nmos w=1u l=4u  $ 1 unit
XMS1 tail1 ref vss vss sg13_lv_nmos w=2u l=4u ng=2  $ 2 units
XMS2 tail2 ref vss vss sg13_lv_nmos w=4u l=4u ng=4  $ 4 units
XMS3 tail3 ref vss vss sg13_lv_nmos w=8u l=4u ng=8  $ 8 units
XMS4 tail4 ref vss vss sg13_lv_nmos w=16u l=4u ng=16  $ 16 units
XMS5 tail5 ref vss vss sg13_lv_nmos w=32u l=4u ng=32  $ 32 units

* steering pairs
* The switches are small cascodes that keep the units' drain capacitance off bufp and bufn.
* Every switch runs at about the same current per square, so the tails sit within 25 mV and
* 0.11 V above the units' saturation voltage at slow_cold.
* Bit 0 is two minimum devices in series because one is already too wide for one unit.
XMP0 bufp code0 mid0p vss sg13_lv_nmos w=0.15u l=0.13u
XMP0B mid0p code0 tail0 vss sg13_lv_nmos w=0.15u l=0.13u
XMN0 bufn code0_b mid0n vss sg13_lv_nmos w=0.15u l=0.13u
XMN0B mid0n code0_b tail0 vss sg13_lv_nmos w=0.15u l=0.13u
XMP1 bufp code1 tail1 vss sg13_lv_nmos w=0.25u l=0.13u
XMN1 bufn code1_b tail1 vss sg13_lv_nmos w=0.25u l=0.13u
XMP2 bufp code2 tail2 vss sg13_lv_nmos w=0.5u l=0.13u
XMN2 bufn code2_b tail2 vss sg13_lv_nmos w=0.5u l=0.13u
XMP3 bufp code3 tail3 vss sg13_lv_nmos w=1u l=0.13u
XMN3 bufn code3_b tail3 vss sg13_lv_nmos w=1u l=0.13u
XMP4 bufp code4 tail4 vss sg13_lv_nmos w=2u l=0.13u ng=2
XMN4 bufn code4_b tail4 vss sg13_lv_nmos w=2u l=0.13u ng=2
XMP5 bufp code5 tail5 vss sg13_lv_nmos w=4u l=0.13u ng=4
XMN5 bufn code5_b tail5 vss sg13_lv_nmos w=4u l=0.13u ng=4

* wire load
XCP bufp vss cparasitic c=5f
XCN bufn vss cparasitic c=5f
XCF feed vss cparasitic c=10f
XCR ref vss cparasitic c=20f
.ends
