bbpd bench: resolution window, sign valid time, wrong signs and power at 50 MHz

.param vdd=1.8
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* Reference and divided clock, both through the analog top's input buffer.
* The div edge moves by a different skew every cycle: early by 0.5 ps, late
* by 0.5 ps, early by 1 ps and so on. Skews up to 20 ps run first at a 10 ns
* period, then 50 ps to 5 ns at the 20 ns reference period.
vrefsrc refsrc 0 pwl(
+ 0.0000n 0 9.9500n 0 10.0500n {vdd} 14.9500n {vdd}
+ 15.0500n 0 19.9500n 0 20.0500n {vdd} 24.9500n {vdd}
+ 25.0500n 0 29.9500n 0 30.0500n {vdd} 34.9500n {vdd}
+ 35.0500n 0 39.9500n 0 40.0500n {vdd} 44.9500n {vdd}
+ 45.0500n 0 49.9500n 0 50.0500n {vdd} 54.9500n {vdd}
+ 55.0500n 0 59.9500n 0 60.0500n {vdd} 64.9500n {vdd}
+ 65.0500n 0 69.9500n 0 70.0500n {vdd} 74.9500n {vdd}
+ 75.0500n 0 79.9500n 0 80.0500n {vdd} 84.9500n {vdd}
+ 85.0500n 0 89.9500n 0 90.0500n {vdd} 94.9500n {vdd}
+ 95.0500n 0 99.9500n 0 100.0500n {vdd} 104.9500n {vdd}
+ 105.0500n 0 109.9500n 0 110.0500n {vdd} 114.9500n {vdd}
+ 115.0500n 0 119.9500n 0 120.0500n {vdd} 124.9500n {vdd}
+ 125.0500n 0 129.9500n 0 130.0500n {vdd} 134.9500n {vdd}
+ 135.0500n 0 139.9500n 0 140.0500n {vdd} 144.9500n {vdd}
+ 145.0500n 0 149.9500n 0 150.0500n {vdd} 154.9500n {vdd}
+ 155.0500n 0 159.9500n 0 160.0500n {vdd} 164.9500n {vdd}
+ 165.0500n 0 169.9500n 0 170.0500n {vdd} 174.9500n {vdd}
+ 175.0500n 0 179.9500n 0 180.0500n {vdd} 184.9500n {vdd}
+ 185.0500n 0 199.9500n 0 200.0500n {vdd} 209.9500n {vdd}
+ 210.0500n 0 219.9500n 0 220.0500n {vdd} 229.9500n {vdd}
+ 230.0500n 0 239.9500n 0 240.0500n {vdd} 249.9500n {vdd}
+ 250.0500n 0 259.9500n 0 260.0500n {vdd} 269.9500n {vdd}
+ 270.0500n 0 279.9500n 0 280.0500n {vdd} 289.9500n {vdd}
+ 290.0500n 0 299.9500n 0 300.0500n {vdd} 309.9500n {vdd}
+ 310.0500n 0 319.9500n 0 320.0500n {vdd} 329.9500n {vdd}
+ 330.0500n 0 339.9500n 0 340.0500n {vdd} 349.9500n {vdd}
+ 350.0500n 0 359.9500n 0 360.0500n {vdd} 369.9500n {vdd}
+ 370.0500n 0 379.9500n 0 380.0500n {vdd} 389.9500n {vdd}
+ 390.0500n 0 399.9500n 0 400.0500n {vdd} 409.9500n {vdd}
+ 410.0500n 0 419.9500n 0 420.0500n {vdd} 429.9500n {vdd}
+ 430.0500n 0 439.9500n 0 440.0500n {vdd} 449.9500n {vdd}
+ 450.0500n 0 459.9500n 0 460.0500n {vdd} 469.9500n {vdd}
+ 470.0500n 0)
vdivsrc divsrc 0 pwl(
+ 0.0000n 0 9.9495n 0 10.0495n {vdd} 13.9495n {vdd}
+ 14.0495n 0 19.9505n 0 20.0505n {vdd} 23.9505n {vdd}
+ 24.0505n 0 29.9490n 0 30.0490n {vdd} 33.9490n {vdd}
+ 34.0490n 0 39.9510n 0 40.0510n {vdd} 43.9510n {vdd}
+ 44.0510n 0 49.9480n 0 50.0480n {vdd} 53.9480n {vdd}
+ 54.0480n 0 59.9520n 0 60.0520n {vdd} 63.9520n {vdd}
+ 64.0520n 0 69.9470n 0 70.0470n {vdd} 73.9470n {vdd}
+ 74.0470n 0 79.9530n 0 80.0530n {vdd} 83.9530n {vdd}
+ 84.0530n 0 89.9450n 0 90.0450n {vdd} 93.9450n {vdd}
+ 94.0450n 0 99.9550n 0 100.0550n {vdd} 103.9550n {vdd}
+ 104.0550n 0 109.9430n 0 110.0430n {vdd} 113.9430n {vdd}
+ 114.0430n 0 119.9570n 0 120.0570n {vdd} 123.9570n {vdd}
+ 124.0570n 0 129.9400n 0 130.0400n {vdd} 133.9400n {vdd}
+ 134.0400n 0 139.9600n 0 140.0600n {vdd} 143.9600n {vdd}
+ 144.0600n 0 149.9350n 0 150.0350n {vdd} 153.9350n {vdd}
+ 154.0350n 0 159.9650n 0 160.0650n {vdd} 163.9650n {vdd}
+ 164.0650n 0 169.9300n 0 170.0300n {vdd} 173.9300n {vdd}
+ 174.0300n 0 179.9700n 0 180.0700n {vdd} 183.9700n {vdd}
+ 184.0700n 0 199.9000n 0 200.0000n {vdd} 207.9000n {vdd}
+ 208.0000n 0 220.0000n 0 220.1000n {vdd} 228.0000n {vdd}
+ 228.1000n 0 239.8500n 0 239.9500n {vdd} 247.8500n {vdd}
+ 247.9500n 0 260.0500n 0 260.1500n {vdd} 268.0500n {vdd}
+ 268.1500n 0 279.7500n 0 279.8500n {vdd} 287.7500n {vdd}
+ 287.8500n 0 300.1500n 0 300.2500n {vdd} 308.1500n {vdd}
+ 308.2500n 0 319.4500n 0 319.5500n {vdd} 327.4500n {vdd}
+ 327.5500n 0 340.4500n 0 340.5500n {vdd} 348.4500n {vdd}
+ 348.5500n 0 358.9500n 0 359.0500n {vdd} 366.9500n {vdd}
+ 367.0500n 0 380.9500n 0 381.0500n {vdd} 388.9500n {vdd}
+ 389.0500n 0 397.9500n 0 398.0500n {vdd} 405.9500n {vdd}
+ 406.0500n 0 421.9500n 0 422.0500n {vdd} 429.9500n {vdd}
+ 430.0500n 0 434.9500n 0 435.0500n {vdd} 442.9500n {vdd}
+ 443.0500n 0 464.9500n 0 465.0500n {vdd} 472.9500n {vdd}
+ 473.0500n 0)
xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbdiv divsrc 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

xdut vdut 0 ref div sign bbpd

* the logic's input buffer
xload sign 0 0 vdd vdd lsign sky130_fd_sc_hd__buf_2

.control
set num_threads=1
let vsup = @vdd[dc]
set vsup = "$&vsup"
set errors = 0
set worst_wrong = 0
set valid_max = 0
set power = -1

* The small skews need a fine time step to be resolved, so they get their
* own run. The second run repeats them coarsely and adds the large skews.
* A maximum step of 1, 2 or 20 ps stopped ngspice here with a time step too
* small at a source breakpoint, so the runs use 5 and 10 ps. The decision
* point of the detector moves by less than 0.1 ps between 1 and 5 ps.
foreach pass 1 2
  if $pass = 1
    tran 5p 190n 0 5p
    compose mags values 0.5 1 2 3 5 7 10 15 20
    let first = 1
    let period = 10n
  else
    tran 10p 480n 0 10p
    compose mags values 50 100 200 500 1000 2000 5000
    let first = 19
    let period = 20n
  end
  let vh = $vsup/2
  let vhi = 0.9*$vsup
  let vlo = 0.1*$vsup

  let c = 0
  while c lt 2*length(mags)
    let i = floor(c/2)
    let skew = mags[i]*(1 - 2*(c - 2*i))
    let k = first + c
    let tref = 0
    let tdiv = 0
    let tret = 0
    meas tran tref when v(ref)=$&vh rise=$&k
    meas tran tdiv when v(div)=$&vh rise=$&k
    meas tran tret when v(xdut.rd)=$&vh rise=$&k
    let tvalid = tref + 3n
    let thold = tref + period - 0.1n
    meas tran vvalid find v(sign) at=$&tvalid
    meas tran vhold find v(sign) at=$&thold
    meas tran vsamp find v(xdut.samp) at=$&tret

    * the sign must be right at 3 ns and still at the next edge, and the
    * sampler must sit at a rail at the retiming edge
    let resolved = (vsamp gt vhi) + (vsamp lt vlo)
    let window = (time gt tref)*(time lt tref + period - 0.1n)
    if skew > 0
      let right = (vvalid gt vhi)*(vhold gt vhi)*resolved
      let late = window*(v(sign) lt vhi)
    else
      let right = (vvalid lt vlo)*(vhold lt vlo)*resolved
      let late = window*(v(sign) gt vlo)
    end
    let tsettle = (vecmax(late*time) - tref)*1e9
    if tsettle < 0
      let tsettle = 0
    end
    let pinskew = (tref - tdiv)*1e12
    echo skew $&skew ps at the pins $&pinskew ps: right $&right, settled after $&tsettle ns

    if right < 1
      if abs(skew) > $worst_wrong
        let w = abs(skew)
        set worst_wrong = "$&w"
      end
      if abs(skew) ge 10
        let e = $errors + 1
        set errors = "$&e"
      end
    end
    if abs(skew) ge 10
      if tsettle > $valid_max
        set valid_max = "$&tsettle"
      end
    end
    let c = c + 1
  end

  if $pass = 2
    meas tran idut avg i(vdut) from=200n to=480n
    let pmw = -idut*$vsup*1e3
    set power = "$&pmw"
  end
end

* window: the smallest tested skew above every wrong one
compose mags values 0.5 1 2 3 5 7 10 15 20 50 100 200 500 1000 2000 5000
let window = 1e6
let j = length(mags) - 1
while j ge 0
  if mags[j] > $worst_wrong
    let window = mags[j]
  end
  let j = j - 1
end

echo bbpd_window_ps = $&window
echo bbpd_valid_ns = $valid_max
echo bbpd_errors = $errors
echo bbpd_power_mw = $power
.endc
.end
