outbuf bench: duty cycle, edges and power at 800 MHz into the 200 fF spine

.param vdd=1.8
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* complementary taps at 800 MHz, each through a pre-driver and an inverter
* like the DCO's tap inverter
vsrcp srcp 0 pulse(0 {vdd} 0.625n 60p 60p 0.565n 1.25n)
vsrcn srcn 0 pulse({vdd} 0 0.625n 60p 60p 0.565n 1.25n)
xppp prep srcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppn prep srcp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpp inp prep vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtpn inp prep 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpnp pren srcn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnn pren srcn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnp inn pren vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtnn inn pren 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* tap wire, about 60 um of met2
cw_inp inp 0 9f
* tap wire, about 60 um of met2
cw_inn inn 0 9f

xdut vdut 0 inp inn clk_out outbuf

* clock spine, 200 fF of MIM (9.85 um square plus the kit's edge term)
xspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.control
set num_threads=1
let vsup = @vdd[dc]
let vh = vsup/2
let v20 = 0.2*vsup
let v80 = 0.8*vsup
tran 5p 21.25n 0 5p

* ten cycles after five to settle
let t0 = 6.25n
let t1 = 18.75n
meas tran trise1 when v(clk_out)=$&vh rise=6
meas tran tfall1 when v(clk_out)=$&vh fall=6
meas tran trise2 when v(clk_out)=$&vh rise=14
let period = (trise2 - trise1)/8
let high = tfall1 - trise1
if high < 0
  let high = high + period
end
let duty = 100*high/period

meas tran tr20 when v(clk_out)=$&v20 rise=10
meas tran tr80 when v(clk_out)=$&v80 rise=10
meas tran tf80 when v(clk_out)=$&v80 fall=10
meas tran tf20 when v(clk_out)=$&v20 fall=10
let trise = (tr80 - tr20)*1e12
let tfall = (tf20 - tf80)*1e12
let edge = trise
if tfall > trise
  let edge = tfall
end

meas tran idut avg i(vdut) from=$&t0 to=$&t1
let pmw = -idut*vsup*1e3
echo rise $&trise ps, fall $&tfall ps, period $&period
echo outbuf_duty_pct = $&duty
echo outbuf_edge_ps = $&edge
echo outbuf_power_mw = $&pmw
.endc
.end
