* Phenda sampler track bandwidth
.include $ROOT/ip/phenda_sampler.spice

* Buffer output common mode: vdd less 1.25 mA through the 170 ohm load
.param cm={vdd-0.2125} rout=170

* Clock edges as phenda_clockgen drives them into the drawn sampler (clockedges run,
* typical, extracted sampler): 10-90 % times of 46 ps for the track fall, 38 ps for the
* track_b rise, 40 ps for the track_b fall and 38 ps for the track rise, with track_b
* rising 33 ps after track falls and falling 45 ps before track rises, mid to mid.
* The ramps below are those times over 0.8.
.param period=5n first_hold=3.5n
.param track_fall=58p track_b_rise=47p track_b_fall=50p track_rise=48p
.param hold_gap=33p track_gap=45p

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* differential source behind the buffer's output resistance, 5 mV step in track
Vsp srcp 0 pwl(0 {cm} 44n {cm} 44.02n {cm+0.0025})
Vsn srcn 0 pwl(0 {cm} 44n {cm} 44.02n {cm-0.0025})
Rsp srcp bufp {rout}
Rsn srcn bufn {rout}

* six hold phases charge the bootstrap capacitors, then track from 31 ns
Vtrack track 0 pulse({vdd} 0 {first_hold-track_fall/2} {track_fall} {track_rise}
+ {period/2-track_rise/2-track_fall/2} {period} 6)
Vtrack_b track_b 0 pulse(0 {vdd} {first_hold+hold_gap-track_b_rise/2} {track_b_rise} {track_b_fall}
+ {period/2-hold_gap-track_b_rise/2-track_gap-track_b_fall/2} {period} 6)

Xdut bufp bufn outp outn track track_b vdd vss phenda_sampler

* next stage
XCnextp outp vss cap_cmim w=5.72u l=5.72u
XCnextn outn vss cap_cmim w=5.72u l=5.72u

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

save v(outp) v(outn) v(srcp) v(srcn)
tran 1p 50n
wrdata sampler.dat v(outp,outn) v(srcp,srcn)
.endc
.end
