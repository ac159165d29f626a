bbpd mismatch bench: decision point and resolution window of one mismatch sample at 50 MHz

.param vdd=1.8
.param dc=0 st=0
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* Reference and divided clock through kit buffers, as in the bbpd bench. The
* div edge of each cycle is moved by dc plus a multiple of st: a lead cycle
* late by 10 steps, then 0, -1, +1, -2, +2 and so on to 10 steps.
vrefsrc refsrc 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
vdivsrc divsrc 0 pwl(
+ 0 0 {9.95n+dc+10*st} 0 {10.05n+dc+10*st} {vdd} {13.95n+dc+10*st} {vdd}
+ {14.05n+dc+10*st} 0 {19.95n+dc+0*st} 0 {20.05n+dc+0*st} {vdd} {23.95n+dc+0*st} {vdd}
+ {24.05n+dc+0*st} 0 {29.95n+dc-1*st} 0 {30.05n+dc-1*st} {vdd} {33.95n+dc-1*st} {vdd}
+ {34.05n+dc-1*st} 0 {39.95n+dc+1*st} 0 {40.05n+dc+1*st} {vdd} {43.95n+dc+1*st} {vdd}
+ {44.05n+dc+1*st} 0 {49.95n+dc-2*st} 0 {50.05n+dc-2*st} {vdd} {53.95n+dc-2*st} {vdd}
+ {54.05n+dc-2*st} 0 {59.95n+dc+2*st} 0 {60.05n+dc+2*st} {vdd} {63.95n+dc+2*st} {vdd}
+ {64.05n+dc+2*st} 0 {69.95n+dc-3*st} 0 {70.05n+dc-3*st} {vdd} {73.95n+dc-3*st} {vdd}
+ {74.05n+dc-3*st} 0 {79.95n+dc+3*st} 0 {80.05n+dc+3*st} {vdd} {83.95n+dc+3*st} {vdd}
+ {84.05n+dc+3*st} 0 {89.95n+dc-4*st} 0 {90.05n+dc-4*st} {vdd} {93.95n+dc-4*st} {vdd}
+ {94.05n+dc-4*st} 0 {99.95n+dc+4*st} 0 {100.05n+dc+4*st} {vdd} {103.95n+dc+4*st} {vdd}
+ {104.05n+dc+4*st} 0 {109.95n+dc-5*st} 0 {110.05n+dc-5*st} {vdd} {113.95n+dc-5*st} {vdd}
+ {114.05n+dc-5*st} 0 {119.95n+dc+5*st} 0 {120.05n+dc+5*st} {vdd} {123.95n+dc+5*st} {vdd}
+ {124.05n+dc+5*st} 0 {129.95n+dc-6*st} 0 {130.05n+dc-6*st} {vdd} {133.95n+dc-6*st} {vdd}
+ {134.05n+dc-6*st} 0 {139.95n+dc+6*st} 0 {140.05n+dc+6*st} {vdd} {143.95n+dc+6*st} {vdd}
+ {144.05n+dc+6*st} 0 {149.95n+dc-7*st} 0 {150.05n+dc-7*st} {vdd} {153.95n+dc-7*st} {vdd}
+ {154.05n+dc-7*st} 0 {159.95n+dc+7*st} 0 {160.05n+dc+7*st} {vdd} {163.95n+dc+7*st} {vdd}
+ {164.05n+dc+7*st} 0 {169.95n+dc-8*st} 0 {170.05n+dc-8*st} {vdd} {173.95n+dc-8*st} {vdd}
+ {174.05n+dc-8*st} 0 {179.95n+dc+8*st} 0 {180.05n+dc+8*st} {vdd} {183.95n+dc+8*st} {vdd}
+ {184.05n+dc+8*st} 0 {189.95n+dc-9*st} 0 {190.05n+dc-9*st} {vdd} {193.95n+dc-9*st} {vdd}
+ {194.05n+dc-9*st} 0 {199.95n+dc+9*st} 0 {200.05n+dc+9*st} {vdd} {203.95n+dc+9*st} {vdd}
+ {204.05n+dc+9*st} 0 {209.95n+dc-10*st} 0 {210.05n+dc-10*st} {vdd} {213.95n+dc-10*st} {vdd}
+ {214.05n+dc-10*st} 0 {219.95n+dc+10*st} 0 {220.05n+dc+10*st} {vdd} {223.95n+dc+10*st} {vdd}
+ {224.05n+dc+10*st} 0)
xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbdiv divsrc 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

xdut vdut 0 ref div sign bbpd

* the logic's input buffer
xload sign 0 0 vdd vdd lsign sky130_fd_sc_hd__buf_2

* time points every 10 ps from 100 ps before each reference edge at the
* source to 350 ps after it, where the buffers switch and the sampler decides
* A 50 ps maximum step alone misplaced the pin edges by up to 2 ps, and a
* 5 ps step everywhere costs four times as much. Nothing is connected here.
vmarker marker 0 pwl(
+ 0p 0 10p 1 20p 0 30p 1 40p 0 50p 1 60p 0 70p 1
+ 80p 0 90p 1 100p 0 110p 1 120p 0 130p 1 140p 0 150p 1
+ 160p 0 170p 1 180p 0 190p 1 200p 0 210p 1 220p 0 230p 1
+ 240p 0 250p 1 260p 0 270p 1 280p 0 290p 1 300p 0 310p 1
+ 320p 0 330p 1 340p 0 350p 1 360p 0 370p 1 380p 0 390p 1
+ 400p 0 410p 1 420p 0 430p 1 440p 0 450p 1 10n 0) r=0 td=9.9n

.control
set num_threads=1
let vsup = @vdd[dc]
let vh = vsup/2
let vhi = 0.9*vsup
let vlo = 0.1*vsup
let period = 10n
let cycles = 22

* skew that the buffers add, div minus ref at the pins with no skew at the sources
tran 10p 15n 0 10p
meas tran tref when v(ref)=$&vh rise=1
meas tran tdiv when v(div)=$&vh rise=1
let drive = tdiv - tref
set drive = "$&drive"
echo drive skew $&drive s

* Pass 1 steps by 5 ps over 50 ps either way of zero skew at the pins, and
* pass 2 by 0.5 ps over 5 ps either way of the point where pass 1 flipped.
* A run is one mismatch sample, and keeps it across alterparam and reset.
set centre = 0
set bracketed = 1
foreach pass 1 2
  if $bracketed = 0
    break
  end
  let start = ($centre) - ($drive)
  alterparam dc = $&start
  if $pass = 1
    alterparam st = 5p
    reset
    tran 10p 230n 0 100p
  else
    alterparam st = 0.5p
    reset
    tran 10p 230n 0 50p
  end

  let last_early = -1
  let first_late = 1
  let k = 2
  while k le cycles
    meas tran tref when v(ref)=$&vh rise=$&k
    meas tran tdiv when v(div)=$&vh rise=$&k
    meas tran tret when v(xdut.rd)=$&vh rise=$&k
    let tvalid = tref + 3n
    let thold = tref + period - 0.1n
    meas tran vvalid find v(sign) at=$&tvalid
    meas tran vhold find v(sign) at=$&thold
    meas tran vsamp find v(xdut.samp) at=$&tret

    * sign is high for an early div, valid at 3 ns and held to the next edge,
    * and the sampler must sit at a rail at the retiming edge
    let skew = tdiv - tref
    let skew_ps = skew*1e12
    let resolved = (vsamp gt vhi) + (vsamp lt vlo)
    let early = (vvalid gt vhi)*(vhold gt vhi)*resolved
    let late = (vvalid lt vlo)*(vhold lt vlo)*resolved
    if early > 0
      echo reading $&skew_ps early
      if skew > last_early
        let last_early = skew
      end
    else
      if late > 0
        echo reading $&skew_ps late
        if skew < first_late
          let first_late = skew
        end
      else
        echo reading $&skew_ps undecided
      end
    end
    let k = k + 1
  end

  if last_early < -0.5
    set bracketed = 0
  end
  if first_late > 0.5
    set bracketed = 0
  end
  let centre = (last_early + first_late)/2
  set centre = "$&centre"
  echo pass $pass flipped near $&centre s
end
.endc
.end
