* Phenda offset trim DAC
.subckt phenda_trimdac code0 code1 code2 code3 code4 code5 bufp bufn ibias vdd vss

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

* unit sources, 2 um fingers at the 2 uA/um of the reference diode, aimed at 4 uA a unit.
* The short fingers and the higher drain voltage give 3.5 uA a unit at typical
* (DAC block testbench, schematic; see the design notes).
XMS0 tail0 ibias vss vss sg13_lv_nmos w=2u l=0.5u  $ 1 unit
XMS1 tail1 ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2  $ 2 units
XMS2 tail2 ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4  $ 4 units
XMS3 tail3 ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=8  $ 8 units
XMS4 tail4 ibias vss vss sg13_lv_nmos w=32u l=0.5u ng=16  $ 16 units
XMS5 tail5 ibias vss vss sg13_lv_nmos w=64u l=0.5u ng=32  $ 32 units

* steering pairs
* Every switch runs at about the same current per square on fingers of 1 um or less, so all tail nodes sit within 12 mV.
* The l=0.5u sources have a strong drain-voltage pull, and a 2 um finger on bit 5 alone cost 0.37 LSB of DNL.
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
XCB ibias vss cparasitic c=10f
.ends
