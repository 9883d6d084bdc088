* Phenda pedestal over the input range
.include $ROOT/ip/phenda_top.spice
.param cm=0.90 ibias=100u

* supply and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias dc {ibias}

* five differential DC inputs, -0.2 V to +0.2 V, 20 ns each
Vsp srcp 0 pwl(0 {cm-0.1} 41n {cm-0.1} 41.05n {cm-0.05} 61n {cm-0.05} 61.05n {cm} 81n {cm} 81.05n {cm+0.05} 101n {cm+0.05} 101.05n {cm+0.1})
Vsn srcn 0 pwl(0 {cm+0.1} 41n {cm+0.1} 41.05n {cm+0.05} 61n {cm+0.05} 61.05n {cm} 81n {cm} 81.05n {cm-0.05} 101n {cm-0.05} 101.05n {cm-0.1})
Rsp srcp inp 50
Rsn srcn inn 50

* 200 MHz clock, high is track
Vclk clk 0 pulse(0 {vdd} 0.985n 30p 30p 2.47n 5n)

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
save v(outp) v(outn)
tran 5p 121n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata pedestal.dat v(outp,outn)
.endc
.end
