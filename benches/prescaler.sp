prescaler bench: edge count from 300 MHz to 1.6 GHz and power at 800 MHz

.param vdd=1.8
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* clock source, a pre-driver and an inverter like the DCO's tap inverter
vsrc src 0 pulse(0 {vdd} 1.667n 60p 60p 1.607n 3.333n)
xpp pre src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn pre src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp clk pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtn clk pre 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* tap wire, about 60 um of met2
cw_clk clk 0 9f

xdut vdut 0 clk fmon prescaler

* the monitor's input buffer
xload fmon 0 0 vdd vdd lout sky130_fd_sc_hd__buf_2

.control
set num_threads=1
let vsup = @vdd[dc]
let vh = vsup/2
set missed = 0
set power = -1

* Each frequency runs 16 periods to settle, then counts rising edges over a
* window of exactly 64 input periods whose ends lie midway between input
* edges. The fmon window is the same window moved by the prescaler's delay
* modulo one input period, so a correct divider puts exactly 8 edges in it.
foreach freq 300e6 600e6 800e6 900e6 1200e6 1600e6
  let per = 1/$freq
  let td = per/2
  let pw = per/2 - 60p
  alter @vsrc[pulse] = [ 0 $&vsup $&td 60p 60p $&pw $&per ]
  let tstep = per/50
  let tstop = 84*per
  tran $&tstep $&tstop 0 $&tstep

  let tc1 = -1
  let tf = -1
  meas tran tc1 when v(clk)=$&vh rise=1
  let ta = tc1 + 15.5*per
  let tb = ta + 64*per
  meas tran tf when v(fmon)=$&vh rise=1 from=$&ta
  let delay = tf - tc1 - floor((tf - tc1)/per)*per

  * rising edges as 0-to-1 steps of the thresholded waveform
  let n = length(time)
  let tt1 = time[1,n-1]
  let hin = v(clk) gt vh
  let hout = v(fmon) gt vh
  let ein = hin[1,n-1]*(1 - hin[0,n-2])
  let eout = hout[1,n-1]*(1 - hout[0,n-2])
  let win = (tt1 gt ta)*(tt1 le tb)
  let wout = (tt1 gt ta + delay)*(tt1 le tb + delay)
  let nin = floor(mean(ein*win)*length(ein) + 0.5)
  let nout = floor(mean(eout*wout)*length(eout) + 0.5)

  * a failed measure counts as a full window of lost edges
  let miss = abs(nout - nin/8) + abs(nin - 64)
  if tc1 < 0
    let miss = 8
  end
  if tf < 0
    let miss = 8
  end
  echo window at $freq Hz: $&nin input edges, $&nout fmon edges
  let total = $missed + miss
  set missed = "$&total"

  if per > 1.2e-9
    if per < 1.3e-9
      meas tran idut avg i(vdut) from=$&ta to=$&tb
      let pmw = -idut*vsup*1e3
      set power = "$&pmw"
    end
  end
  destroy all
end

echo miscounts = $missed
echo prescaler_power_mw = $power
.endc
.end
