# Transistor loop bench in one pass

## What failed

The first loop bench ran the transistor loop twice at every corner. A probe pass ran 41 reference
cycles to find where the divided clock sat at the first edge of ACQUIRE, and the stepped pass
repeated those cycles before the 300 ps error was applied. At tt the bench took 33.6 CPU minutes
for 3.57 us and did not lock, and a scratch run at ss with the preset fix took 93 CPU minutes.

## Cause

A PWL reference has to be written before the run starts, so the bench had to learn the divided
clock's phase from a first run. Half the cost was the repeated pre-roll. The other half was the
length of the settling, which the old preset rule and the drifting fine path dragged out
(doc/notes/loop-preset-drift.md).

## Fix

The bench now drives ngspice as a shared library (model/ngshared.py). The reference is a PULSE
source, and the run pauses two and a half cycles before ACQUIRE's first sample, predicts the divided
clock from its last four periods, and alters the PULSE delay in two halves, each in a low phase of
the reference, so that the divided clock starts 300 ps late. A breakpoint on lock ends the settling,
and the 60-cycle TIE window follows at once. The run is one pass, whose pre-roll is the register
writes and the 32 cycles of BIAS_SETTLE (now long enough, see doc/notes/fine-path-startup.md).

A libngspice pause prints "simulation interrupted", which the batch runs treat as a failure, so the
driver accepts that line only as part of a requested pause. `delete all` also deletes the saved
vectors, so each breakpoint is deleted by its own number.

With the bank ties and the faster fine path of that commit, `signoff sim signoff/hasten.toml loop
--corner C --out build/signoff/loop-C` (schematic, run with three other simulations on the machine)
gave:

| Corner | Preset band, fine | Start error | Lock after | TIE, 60 cycles | Power | CPU |
|---|---|---|---|---|---|---|
| tt | 6, 129 | 298.9 ps | 63.5 cycles | 20.3 ps | 8.33 mW | 32.7 min |
| ss | 1, 172 | 300.3 ps | 58.5 cycles | 31.6 ps | 6.35 mW | 29.6 min |
| ff | 15, 144 | 298.2 ps | 100.5 cycles | 24.4 ps | 11.49 mW | 46.1 min |

The bank's res_xhigh_po ties cost about as much to evaluate as the whole rest of the DCO core (a
100 ns cut of the analog top went from 35 to 60 s), so the run is slower a cycle than before them.
ff needs the most cycles to lock and runs past the 30 minutes a corner that the plan aims at.

## Time step

The whole pass takes 50 steps a DCO cycle. Switching a locked run to 200 steps a cycle at lock made
it lose lock 13 cycles later (`make loop-steps` on the commit before the bank ties): the finer step
moved the ring's frequency by about 0.1 % (800.0 to 800.8 MHz at the same codes), which the loop saw
as a frequency step of about 3 LSB, and its run of equal signs dropped lock. The finer run therefore
takes its step from the first sample of ACQUIRE on and locks with it, and the two runs are compared
from the same state at that edge.

The comparison was run with the bank ties in place: the tt bench in the clean-clone sign-off run
named in the README (50 steps a cycle throughout) and `python3 model/loop.py --window-steps 200` on
the same header and netlist, the second half of `make loop-steps`.

| Steps a DCO cycle from ACQUIRE on | Start error | Lock after | Final integrator | TIE, 60 cycles | Power | CPU |
|---|---|---|---|---|---|---|
| 50 | 298.9 ps | 63.5 cycles | 129.9 | 20.3 ps | 8.33 mW | 39.5 min |
| 200 | 282.7 ps | 71.5 cycles | 133.9 | 19.4 ps | 8.33 mW | 107.8 min |

The TIE differs by 0.9 ps, within the 3 ps that lets 50 steps a cycle stand in the sign-off run. The
finer run's locked integrator sits 4 LSB higher, which is the ring's 0.1 % faster frequency at the
finer step, and its start error is 17 ps short of 300 ps because the shift was predicted from the
divided clock at 50 steps a cycle.

The comparison was repeated at ss and ff on the bench of commit a74204b, before the step moved to
the detector's input (R31). The 200-step runs were `python3 benches/loop.py --window-steps 200` with
the header and netlist that `signoff sim signoff/hasten.toml loop --corner C` writes for the corner.
The 50-step run at ff is the same command without the option, on the same header and netlist. The
50-step run at ss is the clean-clone sign-off run of 657d992, whose bench is the same and which chose
the same preset codes.

| Corner | Steps a DCO cycle from ACQUIRE on | Preset band, fine | Start error | Lock after | TIE, 60 cycles | CPU |
|---|---|---|---|---|---|---|
| ss | 50 | 1, 172 | 300.3 ps | 58.5 cycles | 31.6 ps | 45.5 min |
| ss | 200 | 1, 172 | 287.6 ps | 65.5 cycles | 30.6 ps | 114.3 min |
| ff | 50 | 15, 130 | 299.1 ps | 62.5 cycles | 24.5 ps | 35.3 min |
| ff | 200 | 15, 130 | 283.9 ps | 72.5 cycles | 21.4 ps | 128.2 min |

At ss the two differ by 1.0 ps. At ff they differ by 3.2 ps, just over the 3 ps within which 50
steps a cycle may stand, and the 50-step figure is the higher one. Taking 200 steps in the window at
ff would need the 128 CPU minutes of that run in every sign-off, more than the 120 minutes that CI
may take in all, so the sign-off keeps 50 steps and the gap stands in signoff/pending. Note that the
two runs lock 10 cycles apart, so their windows see different stretches of the limit cycle as well
as different steps.
