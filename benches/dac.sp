hasten-lock fine DAC: transfer, linearity, power and tail-gate time constant

* supplies, the DAC on its own source for its power
vdd vdd 0 {vdd}
vdd_dac vdd_dac 0 {vdd}

* 1 in a mismatch sample, read by the control section
vmismatch mismatch 0 {MC_MM_SWITCH}

* bias, enabled through a kit buffer
venable enable_in 0 {vdd}
xenable_buf enable_in 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2
xbias vdd 0 enable ibias bias

* code inputs
* Each bit is a step source in series with one bit of the swept code, and reaches the DAC
* through a kit buffer. The DC sweep moves code with every step source at its DC value of 0, and
* the transient holds code at 0 while the step sources play 127, 128, 0 and 255.
vcode code 0 0
bcode0 sweep0 0 v = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
bcode1 sweep1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bcode2 sweep2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bcode3 sweep3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bcode4 sweep4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bcode5 sweep5 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bcode6 sweep6 0 v = {vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
bcode7 sweep7 0 v = {vdd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
vstep0 bit0 sweep0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 28n 0 28.1n {vdd})
vstep1 bit1 sweep1 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 28n 0 28.1n {vdd})
vstep2 bit2 sweep2 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 28n 0 28.1n {vdd})
vstep3 bit3 sweep3 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 28n 0 28.1n {vdd})
vstep4 bit4 sweep4 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 28n 0 28.1n {vdd})
vstep5 bit5 sweep5 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 28n 0 28.1n {vdd})
vstep6 bit6 sweep6 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 28n 0 28.1n {vdd})
vstep7 bit7 sweep7 dc 0 pwl(0 0 10n 0 10.1n {vdd} 19n {vdd} 19.1n 0 28n 0 28.1n {vdd})
xbuf0 bit0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuf1 bit1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuf2 bit2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuf3 bit3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuf4 bit4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuf5 bit5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbuf6 bit6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbuf7 bit7 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2

xdac vdd_dac 0 d0 d1 d2 d3 d4 d5 d6 d7 ibias vtune fine_dac

* next stage: the DCO core in the band that holds 800 MHz at tt
vdco vdco 0 {vdd}
vband0 band_in0 0 {vdd}
vband1 band_in1 0 {vdd}
vband2 band_in2 0 {vdd}
vband3 band_in3 0 0
vband4 band_in4 0 0
xbuf_b0 band_in0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf_b1 band_in1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_b2 band_in2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf_b3 band_in3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf_b4 band_in4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xdco vdco 0 vtune b0 b1 b2 b3 b4 outp outn dco_core
* 100 um of met2 from the DAC to the core
cw_route vtune 0 15f
* the divider, prescaler and output buffer inputs on the taps, about 25 fF each
xtap_load_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xtap_load_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* The ring's symmetric operating point is an equilibrium, so a small differential offset on
* one stage starts it.
* The 40 bottom plates, named as the drawn core's labels name them in the extracted netlist, start
* near the nodes' mean, since left to the operating point a tie can settle where the kit's
* res_xhigh_po model turns negative.
.ic v(xdco.ring0p)=1.0 v(xdco.ring0n)=0.8
* The bank's bottom plates start at mid-supply. Left to the operating point, a plate's tie could
* settle far above the rails, where the kit's res_xhigh_po model has a negative resistance, and hold
* a ring node below ground.
.ic v(xdco.xbank_ring0p_bot0)=0.9 v(xdco.xbank_ring0p_bot1)=0.9 v(xdco.xbank_ring0p_bot2)=0.9 v(xdco.xbank_ring0p_bot3)=0.9 v(xdco.xbank_ring0p_bot4)=0.9
+ v(xdco.xbank_ring0n_bot0)=0.9 v(xdco.xbank_ring0n_bot1)=0.9 v(xdco.xbank_ring0n_bot2)=0.9 v(xdco.xbank_ring0n_bot3)=0.9 v(xdco.xbank_ring0n_bot4)=0.9
+ v(xdco.xbank_ring1p_bot0)=0.9 v(xdco.xbank_ring1p_bot1)=0.9 v(xdco.xbank_ring1p_bot2)=0.9 v(xdco.xbank_ring1p_bot3)=0.9 v(xdco.xbank_ring1p_bot4)=0.9
+ v(xdco.xbank_ring1n_bot0)=0.9 v(xdco.xbank_ring1n_bot1)=0.9 v(xdco.xbank_ring1n_bot2)=0.9 v(xdco.xbank_ring1n_bot3)=0.9 v(xdco.xbank_ring1n_bot4)=0.9
+ v(xdco.xbank_ring2p_bot0)=0.9 v(xdco.xbank_ring2p_bot1)=0.9 v(xdco.xbank_ring2p_bot2)=0.9 v(xdco.xbank_ring2p_bot3)=0.9 v(xdco.xbank_ring2p_bot4)=0.9
+ v(xdco.xbank_ring2n_bot0)=0.9 v(xdco.xbank_ring2n_bot1)=0.9 v(xdco.xbank_ring2n_bot2)=0.9 v(xdco.xbank_ring2n_bot3)=0.9 v(xdco.xbank_ring2n_bot4)=0.9
+ v(xdco.xbank_ring3p_bot0)=0.9 v(xdco.xbank_ring3p_bot1)=0.9 v(xdco.xbank_ring3p_bot2)=0.9 v(xdco.xbank_ring3p_bot3)=0.9 v(xdco.xbank_ring3p_bot4)=0.9
+ v(xdco.xbank_ring3n_bot0)=0.9 v(xdco.xbank_ring3n_bot1)=0.9 v(xdco.xbank_ring3n_bot2)=0.9 v(xdco.xbank_ring3n_bot3)=0.9 v(xdco.xbank_ring3n_bot4)=0.9

.control
set num_threads=1
let vsup = @vdd[dc]

* transfer over the 256 codes
* reltol 1e-4 holds each point to 0.05 LSB; the default leaves steps of 0.1 LSB in the sweep
option reltol=1e-4
dc vcode 0 255 1
let vt = v(vtune)
let code = v(code)
let lsb = (vt[255] - vt[0])/255
let dnl = (vt[1,255] - vt[0,254])/lsb - 1
let inl = (vt - vt[0] - code*lsb)/lsb
let dnl_max = maximum(abs(dnl))
let inl_max = maximum(abs(inl))
let dnl_low = minimum(dnl)
let vlo = vt[0]
let vhi = vt[255]
let lsb_mv = lsb*1e3
let power_mw = mean(-i(vdd_dac))*vsup*1e3
echo vtune_lo_v = $&vlo
echo vtune_hi_v = $&vhi
echo lsb_mv = $&lsb_mv
echo dnl_lsb = $&dnl_max
echo inl_lsb = $&inl_max
echo dnl_min_lsb = $&dnl_low
echo dac_power_mw = $&power_mw

* code steps
* A mismatch sample is run for its DNL alone, so it skips the transient.
let mismatch = @vmismatch[dc]
if mismatch lt 0.5

* 127 to 128 at 10 ns, 128 to 0 at 19 ns and 0 to 255 at 28 ns, with the ring running from 0. Its
* kickback rides on vtune, so vtune is first averaged over one ring period. Each step's time
* constant is fitted from the 50 % and 90 % points of the averaged settling,
* tau = (t90 - t50)/ln 5, which leaves out the decode delay, and tau_ns is the largest of the
* three. t63_ns is the 63 % time of the full-scale rise from the MSB's edge at the DAC pin.
option reltol=1e-3
tran 10p 37n 0 20p
let half = vsup/2
meas tran ring_a when v(outp)=half rise=3 > /dev/null
meas tran ring_b when v(outp)=half rise=4 > /dev/null
meas tran edge_rise when v(d7)=half rise=1 from=27.5n to=29.5n > /dev/null
let period = ring_b - ring_a
set period_s = $&period
set pin_s = $&edge_rise
linearize v(vtune)
let period = $period_s
let pin_rise = $pin_s
let dt = time[1] - time[0]
let shift = floor(period/dt + 0.5)
let last = length(time) - 1
let cum = integ(v(vtune))
let mavg = (cum[shift,last] - cum[0,last-shift])/(shift*dt)
let tavg = time[0,last-shift] + shift*dt/2
let span = floor(2n/period)*period

* settled levels before and after each step
let level_127 = mean(mavg*(tavg gt 10n - span)*(tavg lt 10n))/mean((tavg gt 10n - span)*(tavg lt 10n))
let level_128 = mean(mavg*(tavg gt 19n - span)*(tavg lt 19n))/mean((tavg gt 19n - span)*(tavg lt 19n))
let level_0 = mean(mavg*(tavg gt 28n - span)*(tavg lt 28n))/mean((tavg gt 28n - span)*(tavg lt 28n))
let level_255 = mean(mavg*(tavg gt 36n - span)*(tavg lt 36n))/mean((tavg gt 36n - span)*(tavg lt 36n))

* crossing times, counted in samples from the step; the averaged settling is monotonic
let n = length(tavg)
let step = (tavg gt 10n)*(tavg lt 19n)
let t50_lsb = 10n + mean(step*(mavg lt level_127 + 0.5*(level_128 - level_127)))*n*dt
let t90_lsb = 10n + mean(step*(mavg lt level_127 + 0.9*(level_128 - level_127)))*n*dt
let step = (tavg gt 19n)*(tavg lt 28n)
let t50_fall = 19n + mean(step*(mavg gt level_128 - 0.5*(level_128 - level_0)))*n*dt
let t90_fall = 19n + mean(step*(mavg gt level_128 - 0.9*(level_128 - level_0)))*n*dt
let step = (tavg gt 28n)*(tavg lt 36n)
let t50_rise = 28n + mean(step*(mavg lt level_0 + 0.5*(level_255 - level_0)))*n*dt
let t63_rise = 28n + mean(step*(mavg lt level_0 + 0.632*(level_255 - level_0)))*n*dt
let t90_rise = 28n + mean(step*(mavg lt level_0 + 0.9*(level_255 - level_0)))*n*dt

let tau = vector(3)
let tau[0] = (t90_lsb - t50_lsb)/ln(5)*1e9
let tau[1] = (t90_fall - t50_fall)/ln(5)*1e9
let tau[2] = (t90_rise - t50_rise)/ln(5)*1e9
let tau_lsb = tau[0]
let tau_fall = tau[1]
let tau_rise = tau[2]
let tau_max = maximum(tau)
let t63 = (t63_rise - pin_rise)*1e9
let ring_mhz = 1e-6/period
let lsb_step_mv = (level_128 - level_127)*1e3
echo ring_mhz = $&ring_mhz
echo lsb_step_mv = $&lsb_step_mv
echo tau_lsb_ns = $&tau_lsb
echo tau_fall_ns = $&tau_fall
echo tau_rise_ns = $&tau_rise
echo t63_ns = $&t63
echo tau_ns = $&tau_max
end
.endc
.end
