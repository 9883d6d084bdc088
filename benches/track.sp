* Phenda track bandwidth and noise
.include $ROOT/ip/phenda_top.spice
.param cm=0.90 ibias=100u tedge=30p

* supply and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias dc {ibias}

* differential source, +-0.2 V peaks then a 10 mV step
Vsp srcp 0 pwl(0 {cm} 33n {cm} 33.02n {cm+0.1} 37n {cm+0.1} 37.02n {cm-0.1} 41n {cm-0.1} 41.02n {cm} 44n {cm} 44.02n {cm+0.0025}) ac 0.5
Vsn srcn 0 pwl(0 {cm} 33n {cm} 33.02n {cm-0.1} 37n {cm-0.1} 37.02n {cm+0.1} 41n {cm+0.1} 41.02n {cm} 44n {cm} 44.02n {cm-0.0025}) ac -0.5
Rsp srcp inp 50
Rsn srcn inn 50

* clock, six cycles to charge the bootstrap capacitors, then track
* The DC source in series lifts the clock to vdd for the operating point of the noise analysis.
Vclkdc clk0 0 dc 0
Vclk clk clk0 pwl(0 0 0.985n 0 1.015n {vdd} 3.485n {vdd} 3.515n 0
+ 5.985n 0 6.015n {vdd} 8.485n {vdd} 8.515n 0 10.985n 0 11.015n {vdd} 13.485n {vdd} 13.515n 0
+ 15.985n 0 16.015n {vdd} 18.485n {vdd} 18.515n 0 20.985n 0 21.015n {vdd} 23.485n {vdd} 23.515n 0
+ 25.985n 0 26.015n {vdd} 28.485n {vdd} 28.515n 0 30.985n 0 31.015n {vdd})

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

* bootstrap capacitor holds for the noise analysis
* The 1e15 ohm leaves the transient alone. The control section lowers it to 1 ohm and sets each
* source to its capacitor's voltage in track, because at DC the capacitors would otherwise float.
Rholdp xdut.xsam.topp holdp 1e15 noisy=0
Vholdp holdp xdut.xsam.botp dc 0
Rholdn xdut.xsam.topn holdn 1e15 noisy=0
Vholdn holdn xdut.xsam.botn dc 0

* hold node probes for the capacitance
Iprobep 0 outp dc 0 ac 0
Iproben 0 outn dc 0 ac 0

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
set wr_singlescale
set wr_vecnames
set numdgt=12

* track step
save v(outp) v(outn) v(srcp) v(srcn) v(xdut.bufp) v(xdut.bufn) v(xdut.xbuf.sp) v(xdut.xbuf.sn)
+ @n.xdut.xbuf.xm1.nsg13_lv_nmos[vdss] @n.xdut.xbuf.xm2.nsg13_lv_nmos[vdss]
+ @n.xdut.xbuf.xmtp.nsg13_lv_nmos[vdss] @n.xdut.xbuf.xmtn.nsg13_lv_nmos[vdss]
+ v(vdd) v(xdut.xsam.topp) v(xdut.xsam.botp) v(xdut.xsam.topn) v(xdut.xsam.botn)
+ v(xdut.xsam.boostp) v(xdut.xsam.boostn)
tran 2p 50n
wrdata track.dat v(outp,outn) v(srcp,srcn)

* headroom at both input peaks (V_DS - V_DSAT)
let input_pos = v(xdut.bufn) - v(xdut.xbuf.sp) - @n.xdut.xbuf.xm1.nsg13_lv_nmos[vdss]
let input_neg = v(xdut.bufp) - v(xdut.xbuf.sn) - @n.xdut.xbuf.xm2.nsg13_lv_nmos[vdss]
let tail_pos = v(xdut.xbuf.sn) - @n.xdut.xbuf.xmtn.nsg13_lv_nmos[vdss]
let tail_neg = v(xdut.xbuf.sp) - @n.xdut.xbuf.xmtp.nsg13_lv_nmos[vdss]
meas tran input_margin_pos find input_pos at=36.9n
meas tran tail_margin_pos find tail_pos at=36.9n
meas tran input_margin_neg find input_neg at=40.9n
meas tran tail_margin_neg find tail_neg at=40.9n

* bootstrap voltages in track, input at its common mode
* meas takes no v(a,b), so each difference is a vector first.
let bootstrap_p = v(xdut.xsam.topp) - v(xdut.xsam.botp)
let bootstrap_n = v(xdut.xsam.topn) - v(xdut.xsam.botn)
let gate_p = v(xdut.xsam.boostp) - v(outp)
let gate_n = v(xdut.xsam.boostn) - v(outn)
meas tran bootstrap_p_v find bootstrap_p at=43.9n
meas tran bootstrap_n_v find bootstrap_n at=43.9n
meas tran supply_v find v(vdd) at=43.9n
meas tran switch_track_p find gate_p at=43.9n
meas tran switch_track_n find gate_n at=43.9n
print supply_v switch_track_p switch_track_n > switch.txt

* operating point in track with the bootstrap capacitors held
* The DC solver finds this point by gmin stepping, so optran lets it try first.
alter vholdp dc = bootstrap_p_v
alter vholdn dc = bootstrap_n_v
alter rholdp = 1
alter rholdn = 1
alter vclkdc dc = supply_v
save all
optran 1 1 1 10n 1u 0
op
let switch_op_p = v(xdut.xsam.boostp) - v(outp)
let switch_op_n = v(xdut.xsam.boostn) - v(outn)
print switch_op_p switch_op_n >> switch.txt

* output noise in track, with the load resistors apart
* Stop at 100 GHz. Above about 300 GHz the 55 mohm series resistor of the kit's MIM model leaves
* a white floor near 20 pV/rtHz, which would grow without bound in the integral.
noise v(outp,outn) vsp dec 20 1e4 1e11 1
setplot noise1
wrdata noise.dat onoise_spectrum onoise_n.xdut.xbuf.xrlp.nr1 onoise_n.xdut.xbuf.xrln.nr1

* hold node capacitance, sampler in hold
alter rholdp = 1e15
alter rholdn = 1e15
alter vclkdc dc = 0
alter vsp acmag = 0
alter vsn acmag = 0
alter iprobep acmag = 0.5
alter iproben acmag = 0.5
alter iproben acphase = 180
optran 0 0 0 1n 1u 0
op
ac dec 10 1e6 1e8
let impedance_re = real(v(outp,outn))
let impedance_im = imag(v(outp,outn))
wrdata capacitance.dat impedance_re impedance_im

.endc
.end
