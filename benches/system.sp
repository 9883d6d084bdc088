* Phenda whole circuit after calibration
.include $ROOT/ip/phenda_top.spice
.param cm=0.90 fin=98.4375meg

* supply and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias dc 100u

* quiet during calibration, then a 0.4 Vppd sine at 98.44 MHz
Vsp srcp 0 sin({cm} 0.1 {fin} 200n)
Vsn srcn 0 sin({cm} -0.1 {fin} 200n)
Rsp srcp inp 50
Rsn srcn inn 50

* 200 MHz clock and reset release between edges
Vclk clk 0 pulse(0 {vdd} 0.985n 30p 30p 2.47n 5n)
Vrst rst_n 0 pwl(0 0 12n 0 12.05n {vdd})

* calibration logic, outputs 0.95 ns after clk, the budget that bounds the routed delay
Ain [cmp_out rst_n clk] [cmp_digital rst_digital clk_digital] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
Acal [cmp_digital rst_digital clk_digital]
+ [done_digital enable_digital short_digital swap_digital code5_digital code4_digital code3_digital code2_digital code1_digital code0_digital]
+ null calibration
.model calibration d_cosim simulation="$ROOT/build/cosim/phenda_cal_cosim.so" delay=0.95n
Aout [done_digital enable_digital short_digital swap_digital code5_digital code4_digital code3_digital code2_digital code1_digital code0_digital]
+ [done cmp_en short_en swap code5 code4 code3 code2 code1 code0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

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

save v(outp) v(outn) v(done) v(vdd) i(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 20p 892n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata system.dat v(outp,outn) v(done) v(vdd) i(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
