div bench: divide-by-2 and divide-by-6/7/8 from 300 MHz to 1.6 GHz, power and delay at 800 MHz

.param vdd=1.8
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* clock source, a pre-driver and an inverter like the DCO's tap inverter
vsrc src 0 pulse(0 {vdd} 0.625n 60p 60p 0.565n 1.25n)
xpp pre src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn pre src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp clk pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtn clk pre 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* modulus select through the analog top's input buffers
vs0 s0src 0 0
vs1 s1src 0 0
xbs0 s0src 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2
xbs1 s1src 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2

* tap wire, about 60 um of met2
cw_clk clk 0 9f

xdiv2 vdut 0 clk q qb div2
xdiv678 vdut 0 q s0 s1 out div678

* wires of the analog top, 40 um of met1 to the counter and 80 um to the detector
cw_q q 0 6f
cw_div out 0 12f

* the detector's div input, reference held low
xpd vdd 0 0 out sign bbpd

.control
set num_threads=1
let vsup = @vdd[dc]
let vh = vsup/2
set errors = 0
set delay_max = -1
set delay_min = 1e9

* Each case settles for two output periods, then checks three output periods
* against 2M input periods each. A missing edge counts as a wrong period.
foreach code 6 7 8
  if $code = 6
    alter vs0 dc = 0
    alter vs1 dc = 0
  end
  if $code = 7
    alter vs0 dc = $&vsup
    alter vs1 dc = 0
  end
  if $code = 8
    alter vs0 dc = 0
    alter vs1 dc = $&vsup
  end
  foreach freq 300e6 800e6 1600e6
    let per = 1/$freq
    let nper = 2*$code
    let td = per/2
    let pw = per/2 - 60p
    alter @vsrc[pulse] = [ 0 $&vsup $&td 60p 60p $&pw $&per ]
    let tstep = per/25
    let tstop = (6.5*nper)*per
    tran $&tstep $&tstop 0 $&tstep

    let wrong = 0
    let tlast = -1
    let k = 3
    while k le 6
      let tedge = -1
      meas tran tedge when v(out)=$&vh rise=$&k
      if tedge < 0
        let wrong = wrong + 1
      else
        if tlast > 0
          let ratio = (tedge - tlast)/per
          if abs(ratio - nper) > 0.5
            let wrong = wrong + 1
          end
        end
      end
      let tlast = tedge
      let k = k + 1
    end
    echo case /$code at $freq Hz: $&wrong wrong periods
    let total = $errors + wrong
    set errors = "$&total"

    * delay spread over the moduli at 800 MHz, clk to q modulo one input
    * period plus q to out modulo one q period, each far shorter than its period
    if per > 1.2e-9
      if per < 1.3e-9
        let tc1 = -1
        let tq = -1
        let tout = -1
        meas tran tc1 when v(clk)=$&vh rise=1
        meas tran tout when v(out)=$&vh rise=5
        let tqs = tout - 2*per
        meas tran tq when v(q)=$&vh rise=1 from=$&tqs
        let dq = tq - tc1 - floor((tq - tc1)/per)*per
        let dout = tout - tq + 2*per
        let dout = dout - floor(dout/(2*per))*2*per
        let dps = (dq + dout)*1e12
        if tc1 < 0
          let dps = 1e6
        end
        if tq < 0
          let dps = 1e6
        end
        if tout < 0
          let dps = 1e6
        end
        echo delay at /$code with the coarse step: $&dps ps
        if dps > $delay_max
          set delay_max = "$&dps"
        end
        if dps < $delay_min
          set delay_min = "$&dps"
        end
      end
    end
    destroy all
  end
end

* Delay and power at 800 MHz and divide by 8. The step of the runs above
* overstates the delay by about 2 %, so this run takes 75 steps a period.
alter vs0 dc = 0
alter vs1 dc = $&vsup
let per = 1.25n
let td = per/2
let pw = per/2 - 60p
alter @vsrc[pulse] = [ 0 $&vsup $&td 60p 60p $&pw $&per ]
let tstep = per/75
let tstop = 72*per
tran $&tstep $&tstop 0 $&tstep

let tc1 = -1
let tq = -1
let tout = -1
let tstart = -1
meas tran tc1 when v(clk)=$&vh rise=1
meas tran tstart when v(out)=$&vh rise=2
meas tran tout when v(out)=$&vh rise=4
let tqs = tout - 2*per
meas tran tq when v(q)=$&vh rise=1 from=$&tqs
let dq = tq - tc1 - floor((tq - tc1)/per)*per
let dout = tout - tq + 2*per
let dout = dout - floor(dout/(2*per))*2*per
let delay = (dq + dout)*1e12
meas tran idut avg i(vdut) from=$&tstart to=$&tout
let pmw = -idut*vsup*1e3
if tc1 < 0
  let delay = 1e6
end
if tq < 0
  let delay = 1e6
end
if tout < 0
  let delay = 1e6
end
if tstart < 0
  let pmw = 1e6
end

let spread = $delay_max - $delay_min
echo div_errors = $errors
echo div_power_mw = $&pmw
echo div_delay_ps = $&delay
echo div_delay_spread_ps = $&spread
.endc
.end
