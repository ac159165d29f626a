hasten-lock bias: start-up, settling, output current and power, with the fine DAC as load

* supplies, the DAC on its own source
vdd vdd 0 {vdd}
vdd_dac vdd_dac 0 {vdd}

* enable through a kit buffer: low for 1 us, high for 3 us, then low again
venable enable_in 0 pwl(0 0 1u 0 1.0001u {vdd} 4u {vdd} 4.0001u 0)
xenable_buf enable_in 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2

xbias vdd 0 enable ibias_out bias
* ammeter between the blocks
vsense ibias_out ibias 0

* load: the fine DAC at code 128, its reference diode and 25 pF mirror bus on ibias
xdac vdd_dac 0 0 0 0 0 0 0 0 vdd ibias vtune fine_dac

.control
set num_threads=1
tran 1n 5u 0 4n
let vsup = v(vdd)[0]
let isense = -i(vsense)
let time_us = time*1e6
let after = (time gt 1u)*(time lt 3.9u)

* off before the enable
meas tran off_before avg isense from=0.5u to=0.99u > /dev/null
meas tran on_final avg isense from=3.5u to=3.9u > /dev/null
meas tran vtune_final avg v(vtune) from=3.5u to=3.9u > /dev/null
meas tran off_after avg isense from=4.8u to=5u > /dev/null
meas tran supply avg i(vdd) from=3.5u to=3.9u > /dev/null

* settling: the last time, after the enable edge, that the current or vtune is more than 1 %
* from its final value
* Trap integration leaves the ammeter's branch current ringing at half the step rate once an edge
* has excited it, while the node voltages stay smooth, so the current is read as the mean of each
* pair of adjacent steps.
let last = length(isense) - 1
let current_pair = (isense[1,last] + isense[0,last-1])/2
let current_out = abs(current_pair - on_final) gt 0.01*abs(on_final)
let settle = maximum(time_us[1,last]*after[1,last]*current_out) - 1
let vtune_out = abs(v(vtune) - vtune_final) gt 0.01*abs(vtune_final)
let vtune_settle = maximum(time_us*after*vtune_out) - 1

let ibias_ua = on_final*1e6
let off_before_ua = abs(off_before)*1e6
let off_after_ua = abs(off_after)*1e6
let power_mw = -supply*vsup*1e3
echo ibias_ua = $&ibias_ua
echo bias_settle_us = $&settle
echo vtune_settle_us = $&vtune_settle
echo ibias_off_before_ua = $&off_before_ua
echo ibias_off_after_ua = $&off_after_ua
echo bias_power_mw = $&power_mw
.endc
.end
