* Phenda step settling and sampler stress
.include $ROOT/ip/phenda_top.spice
.param cm=0.90 ibias=100u

* supply and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias dc {ibias}

* 0.4 V differential step at 41.2 ns, then 1.3 x over-range for the stress check
Vsp srcp 0 pwl(0 {cm-0.1} 41.2n {cm-0.1} 41.22n {cm+0.1} 53n {cm+0.1} 53.02n {cm+0.13} 61n {cm+0.13} 61.02n {cm-0.13})
Vsn srcn 0 pwl(0 {cm+0.1} 41.2n {cm+0.1} 41.22n {cm-0.1} 53n {cm-0.1} 53.02n {cm-0.13} 61n {cm-0.13} 61.02n {cm+0.13})
Rsp srcp inp 50
Rsn srcn inn 50

* clock, eight cycles, long track from 41 ns, then three more cycles
Vclk clk 0 pwl(0 0 0.985n 0 1.015n {vdd} 3.485n {vdd} 3.515n 0 5.985n 0 6.015n {vdd} 8.485n {vdd} 8.515n 0
+ 10.985n 0 11.015n {vdd} 13.485n {vdd} 13.515n 0 15.985n 0 16.015n {vdd} 18.485n {vdd} 18.515n 0
+ 20.985n 0 21.015n {vdd} 23.485n {vdd} 23.515n 0 25.985n 0 26.015n {vdd} 28.485n {vdd} 28.515n 0
+ 30.985n 0 31.015n {vdd} 33.485n {vdd} 33.515n 0 35.985n 0 36.015n {vdd} 38.485n {vdd} 38.515n 0
+ 40.985n 0 41.015n {vdd} 52.485n {vdd} 52.515n 0 55.985n 0 56.015n {vdd} 58.485n {vdd} 58.515n 0
+ 60.985n 0 61.015n {vdd} 63.485n {vdd} 63.515n 0 65.985n 0 66.015n {vdd} 68.485n {vdd} 68.515n 0)

* mid code, comparator off
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 {vdd}
Vswap swap 0 0
Vshort short_en 0 0
Venable cmp_en 0 0

Xdut inp inn outp outn clk ibias code0 code1 code2 code3 code4 code5 swap short_en cmp_en cmp_out vdd vss phenda_top

* next stage
XCnextp outp vss cap_cmim w=5.72u l=5.72u
XCnextn outn vss cap_cmim w=5.72u l=5.72u

* decision flop and route to the logic
* The route is taken as 100 um of Metal2 at 0.2 fF/um, half inside the IP and half across the logic block.
Xdecision decision decision_b clk cmp_out vdd vdd vss sg13g2_dfrbp_1
XCroute cmp_out vss cparasitic c=20f

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* start from a transient of the powered circuit, not from the DC solver
optran 0 0 0 1n 1u 0
save v(outp) v(outn) v(vdd) v(xdut.bufp) v(xdut.bufn) v(xdut.track) v(xdut.track_b)
+ v(xdut.xsam.boostp) v(xdut.xsam.topp) v(xdut.xsam.botp) v(xdut.xsam.gatepp) v(xdut.xsam.midp) v(xdut.xsam.releasep)
+ v(xdut.xsam.boostn) v(xdut.xsam.topn) v(xdut.xsam.botn) v(xdut.xsam.gatepn) v(xdut.xsam.midn) v(xdut.xsam.releasen)
tran 5p 70n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata step.dat v(outp,outn)

* sampler nodes for the device stress with the over-range input
wrdata stress.dat v(outp) v(outn) v(vdd) v(xdut.bufp) v(xdut.bufn) v(xdut.track) v(xdut.track_b)
+ v(xdut.xsam.boostp) v(xdut.xsam.topp) v(xdut.xsam.botp) v(xdut.xsam.gatepp) v(xdut.xsam.midp) v(xdut.xsam.releasep)
+ v(xdut.xsam.boostn) v(xdut.xsam.topn) v(xdut.xsam.botn) v(xdut.xsam.gatepn) v(xdut.xsam.midn) v(xdut.xsam.releasen)
.endc
.end
