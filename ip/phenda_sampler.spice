* Phenda bootstrapped sampler
.subckt phenda_sampler bufp bufn outp outn track track_b vdd vss

* positive switch
XMSP bufp boostp outp vss sg13_lv_nmos w=15u l=0.13u ng=4  $ R_sw C_H near 35 ps with V_GS boosted to about 0.93 V

* positive bootstrap capacitor
XCBP topp botp cap_cmim w=14u l=14u  $ 296 fF against about 85 fF on the gate side
XMCHP vdd boostp topp topp sg13_lv_pmos w=3u l=0.13u  $ recharges C_B well within the hold phase
XMBOTP botp releasep vss vss sg13_lv_nmos w=3u l=0.13u

* positive gate drive
XMTOPP topp gatepp boostp topp sg13_lv_pmos w=6u l=0.13u  $ lifts the switch gate within about 250 ps
XMINP botp boostp bufp vss sg13_lv_nmos w=4u l=0.13u
XMKICKP gatepp track botp vss sg13_lv_nmos w=1u l=0.13u
XMFOLLOWP gatepp boostp botp vss sg13_lv_nmos w=1u l=0.13u
XMOFFP gatepp track vdd vdd sg13_lv_pmos w=1u l=0.13u

* positive gate pull-down
* Hold midp at vdd in track because the cascode would otherwise see the
* whole boosted gate voltage across its drain and source.
XMCASP boostp vdd midp vss sg13_lv_nmos w=24u l=0.13u ng=4  $ four times XMDOWNP, so midp cannot run ahead of boostp at the hold edge
XMDOWNP midp track_b vss vss sg13_lv_nmos w=6u l=0.13u
XMMIDP midp track_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* positive bottom plate release
* Ground the bottom plate only once midp is low, because doing it on track_b
* pulls bufp down through XMINP while the switch is still opening.
XMRELPN releasep midp vss vss sg13_lv_nmos w=1u l=0.13u
XMRELPP releasep midp vdd vdd sg13_lv_pmos w=2u l=0.13u

* negative switch
XMSN bufn boostn outn vss sg13_lv_nmos w=15u l=0.13u ng=4

* negative bootstrap capacitor
XCBN topn botn cap_cmim w=14u l=14u
XMCHN vdd boostn topn topn sg13_lv_pmos w=3u l=0.13u
XMBOTN botn releasen vss vss sg13_lv_nmos w=3u l=0.13u

* negative gate drive
XMTOPN topn gatepn boostn topn sg13_lv_pmos w=6u l=0.13u
XMINN botn boostn bufn vss sg13_lv_nmos w=4u l=0.13u
XMKICKN gatepn track botn vss sg13_lv_nmos w=1u l=0.13u
XMFOLLOWN gatepn boostn botn vss sg13_lv_nmos w=1u l=0.13u
XMOFFN gatepn track vdd vdd sg13_lv_pmos w=1u l=0.13u

* negative gate pull-down
XMCASN boostn vdd midn vss sg13_lv_nmos w=24u l=0.13u ng=4
XMDOWNN midn track_b vss vss sg13_lv_nmos w=6u l=0.13u
XMMIDN midn track_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* negative bottom plate release
XMRELNN releasen midn vss vss sg13_lv_nmos w=1u l=0.13u
XMRELNP releasen midn vdd vdd sg13_lv_pmos w=2u l=0.13u

* cross-coupled dummies
* Use MIM rather than a MOS dummy, which would see vdd plus the differential
* input across its gate. About 7.1 fF cancels the overlap and body-effect terms
* of the held differential signal, more than the bare overlap would. The size
* comes from the extracted pedestal, where it sets slow_cold against fast_hot.
XCDP outn boostp cap_cmim w=2.12u l=2.12u
XCDN outp boostn cap_cmim w=2.12u l=2.12u

* positive hold capacitor
XCHP1 outp vss cap_cmim w=7u l=7u
XCHP2 outp vss cap_cmim w=7u l=7u
XCHP3 outp vss cap_cmim w=7u l=7u
XCHP4 outp vss cap_cmim w=7u l=7u

* negative hold capacitor
XCHN1 outn vss cap_cmim w=7u l=7u
XCHN2 outn vss cap_cmim w=7u l=7u
XCHN3 outn vss cap_cmim w=7u l=7u
XCHN4 outn vss cap_cmim w=7u l=7u

.ends phenda_sampler
