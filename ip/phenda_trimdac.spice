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

* feed from the buffer reference
* Copy ibias on the 5 um fingers of the buffer's diode and pin their drains to the diode's voltage,
* because the l = 0.5 um fingers change current by about 8 % per 100 mV of drain voltage.
XMF drop ibias vss vss sg13_lv_nmos w=20u l=0.5u ng=4  $ 4 reference fingers at 40 uA, since one finger let the LSB spread by 7.5 % under mismatch
XMFC feed casc drop vss sg13_lv_nmos w=16u l=0.5u ng=8  $ cascode, same fingers and current per um as XMCC
XMFP feed feed vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8  $ wide, so feed stays above drop at slow_cold
XMRP ref feed vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4  $ half of XMFP, 20 uA into the local diode

* cascode bias
* Take it from ibias alone. Mirrored from feed, it closed a loop through XMFC with a second,
* dead state at zero current that the operating point found only by source stepping.
XMCF cbias ibias vss vss sg13_lv_nmos w=5u l=0.5u  $ one reference finger, 10 uA
XMCD cbias cbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMCP casc cbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2  $ 10 uA into the replica stack
XMCS stack stack vss vss sg13_lv_nmos w=5u l=0.5u  $ one reference finger at 2 uA/um, so stack sits at the ibias voltage
XMCC casc casc stack vss sg13_lv_nmos w=4u l=0.5u ng=2  $ replica of XMFC at its current per um

* local reference
XMR ref ref vss vss sg13_lv_nmos w=7u l=4u ng=7  $ 7 units, 2.86 uA a unit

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
XCB ibias vss cparasitic c=10f
XCR ref vss cparasitic c=20f
.ends
