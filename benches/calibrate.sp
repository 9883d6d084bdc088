* Phenda offset calibration with the logic
.include $ROOT/ip/phenda_top.spice
.param cm=0.90 ibias=100u source_dc=0.01

* supply and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias dc {ibias}

* quiet source with a known differential DC until done
Bsp srcp 0 V = {cm} + {source_dc}/2 * (1 - v(done)/{vdd})
Bsn srcn 0 V = {cm} - {source_dc}/2 * (1 - v(done)/{vdd})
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

* inject the input offset on one input transistor
* Add the 15 mV to the sample's own threshold shift, because alter replaces the mismatch draw.
let own_delvto = @n.xdut.xbuf.xm1.nsg13_lv_nmos[delvto]
let injected_delvto = own_delvto + 0.015
alter @n.xdut.xbuf.xm1.nsg13_lv_nmos[delvto] = $&injected_delvto
let own_delvto_mv = own_delvto * 1e3
let injected_delvto_mv = @n.xdut.xbuf.xm1.nsg13_lv_nmos[delvto] * 1e3
echo "own_delvto_mv = $&own_delvto_mv"
echo "injected_delvto_mv = $&injected_delvto_mv"

save v(outp) v(outn) v(done) v(vdd) v(inp) v(inn) v(short_en) v(clk) v(cmp_out) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
save v(cmp_en) @n.xdut.xcmp.xmp1.nsg13_lv_nmos[vds] @n.xdut.xcmp.xmp1.nsg13_lv_nmos[vdss]
save @n.xdut.xcmp.xmp2.nsg13_lv_nmos[vds] @n.xdut.xcmp.xmp2.nsg13_lv_nmos[vdss]
save @n.xdut.xcmp.xmc1.nsg13_lv_nmos[vds] @n.xdut.xcmp.xmc1.nsg13_lv_nmos[vdss]
save @n.xdut.xcmp.xmc2.nsg13_lv_nmos[vds] @n.xdut.xcmp.xmc2.nsg13_lv_nmos[vdss]
tran 20p 222n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata calibrate.dat v(outp,outn) v(done) v(vdd) v(inp,inn) v(short_en) v(clk) v(cmp_out) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* write the preamplifier pair and cascodes for the saturation margin
let vds_pair_n = @n.xdut.xcmp.xmp1.nsg13_lv_nmos[vds]
let vdsat_pair_n = @n.xdut.xcmp.xmp1.nsg13_lv_nmos[vdss]
let vds_pair_p = @n.xdut.xcmp.xmp2.nsg13_lv_nmos[vds]
let vdsat_pair_p = @n.xdut.xcmp.xmp2.nsg13_lv_nmos[vdss]
let vds_cascode_n = @n.xdut.xcmp.xmc1.nsg13_lv_nmos[vds]
let vdsat_cascode_n = @n.xdut.xcmp.xmc1.nsg13_lv_nmos[vdss]
let vds_cascode_p = @n.xdut.xcmp.xmc2.nsg13_lv_nmos[vds]
let vdsat_cascode_p = @n.xdut.xcmp.xmc2.nsg13_lv_nmos[vdss]
wrdata preamp.dat v(cmp_en) vds_pair_n vdsat_pair_n vds_pair_p vdsat_pair_p vds_cascode_n vdsat_cascode_n vds_cascode_p vdsat_cascode_p
.endc
.end
