* Phenda buffer bias start-up
.include $ROOT/ip/phenda_top.spice
.param cm=0.90 ibias=100u ramp=100n

* supply and bias ramped together from 0
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Ibias vdd ibias pwl(0 0 {ramp} {ibias})

* inputs at the common mode, driven before the supply rises
Vsp srcp 0 {cm}
Vsn srcn 0 {cm}
Rsp srcp inp 50
Rsn srcn inn 50

* clock low, mid code, comparator off
Vclk clk 0 0
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 pwl(0 0 {ramp} {vdd})
Vswap swap 0 0
Vshort short_en 0 0
Venable cmp_en 0 0

Xdut inp inn outp outn clk ibias code0 code1 code2 code3 code4 code5 swap short_en cmp_en cmp_out vdd vss phenda_top

* next stage
XCnextp outp vss cap_cmim w=5.72u l=5.72u
XCnextn outn vss cap_cmim w=5.72u l=5.72u

* decision flop and route to the logic
Xdecision decision decision_b clk cmp_out vdd vdd vss sg13g2_dfrbp_1
XCroute cmp_out vss cparasitic c=20f

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save @n.xdut.xbuf.xmtp.nsg13_lv_nmos[ids] v(xdut.xbuf.tail_gate)
tran 0.2n 3u uic

* last time outside 1 % of the final tail current
let tail = @n.xdut.xbuf.xmtp.nsg13_lv_nmos[ids]
meas tran tail_final find tail at=2.99u
let tail_error = abs(tail / tail_final - 1)
meas tran tail_settled when tail_error=0.01 cross=last
let startup_ns = tail_settled * 1e9
let tail_ma = tail_final * 1e3

* Print no start-up time for a loop that never came up, whose tiny current would settle at once
if tail_final lt 0.5m
  echo "startup: the tail current ends at $&tail_ma mA, so the bias loop did not start"
else
  print startup_ns tail_ma
end
.endc
.end
