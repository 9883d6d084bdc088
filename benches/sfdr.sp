* Phenda SFDR near Nyquist
.include $ROOT/ip/phenda_top.spice
.param cm=0.90 ibias=100u fin=98.4375meg

* supply and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias dc {ibias}

* 0.4 Vppd sine, 63 cycles in 128 samples
Vsp srcp 0 sin({cm} 0.1 {fin})
Vsn srcn 0 sin({cm} -0.1 {fin})
Rsp srcp inp 50
Rsn srcn inn 50

* 200 MHz clock, high is track
Vclk clk 0 pulse(0 {vdd} 0.985n 30p 30p 2.47n 5n)

* mid code through the kit cells, comparator off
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
save v(outp) v(outn) v(xdut.bufp) v(xdut.bufn) v(xdut.xbuf.sp) v(xdut.xbuf.sn)
+ @n.xdut.xbuf.xm1.nsg13_lv_nmos[vdss] @n.xdut.xbuf.xm2.nsg13_lv_nmos[vdss]
tran 20p 692n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sfdr.dat v(outp,outn)

* input devices for the headroom
let vds_pos = v(xdut.bufn) - v(xdut.xbuf.sp)
let vdsat_pos = @n.xdut.xbuf.xm1.nsg13_lv_nmos[vdss]
let vds_neg = v(xdut.bufp) - v(xdut.xbuf.sn)
let vdsat_neg = @n.xdut.xbuf.xm2.nsg13_lv_nmos[vdss]
wrdata headroom.dat vds_pos vdsat_pos vds_neg vdsat_neg
.endc
.end
