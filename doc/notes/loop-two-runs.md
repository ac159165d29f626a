# Loop bench in two runs

## What failed

The CI run after commit 8dafeb6 did not finish within its 7200 s. A clean-clone `.ci/run` of the
same commit on this project's 8-core host (empty HOME, `/usr/bin/time -v`) took 130.6 minutes wall
and 740 CPU minutes and ended SIGNOFF FAIL on time bounds alone. In it the whole transistor loop
took 80.5 and 74.2 CPU minutes at tt and ss (60.9 and 56.7 for the transistor pass, about 21 s a
reference cycle), and at ff signoff stopped it at its 100 minutes, at 3.05 us simulated, after lock
and before the end of the window. The same passes took 27.0, 25.5 and 34.9 CPU minutes in the
clean-clone run of c7beb48, so the host ran them about three times slower.

## Cause

The whole run simulates about 160 reference cycles on transistors at every corner: the register
writes and the 32 cycles of BIAS_SETTLE, 60 to 100 cycles from the 300 ps step to lock, and the
60-cycle TIE window. Only the window gives the transistor rows their TIE and power. The loop bench
at ff was the longest bench of the spec stage and set the run's wall time.

## Fix

The bench makes the specification's two runs in place of the whole run at every corner
(doc/cosim.md gives both). The settling from the preset codes and the 300 ps step runs on the loop
model fitted at the corner, and the transistor run starts in lock. Its logic is the RTL under a
wrapper (benches/hasten_ctrl_cosim_locked.sv) that walks the preset ladder to LOCK on fast clocks of
the deck in the first 101 ns, while the analog top already sees the preset codes and the bias is on
from the operating point. The loop closes on the detector at reference edge 9 and runs the 60-cycle
window from there, so the transistor run is 70 cycles.

A first attempt timed the fast clocks with delays inside the wrapper (Verilator's --timing). In
the loop deck the logic never left its held outputs, because those delays did not run under
d_cosim there, so the transistor run at tt held its codes for 1.41 us and its detector gave the
same sign at every edge while the phase drifted. The fast clocks are now PWL sources of the deck.
A sign pattern that starts with two early signs left the integrator 2 LSB above the preset code at
the handover, after the gear shifts of the ladder. Starting it one sign later leaves it on the code
(tests/cases/locked_wrapper_tb.sv checks it).

The probe that sets the start code first ran in the bench's own process, before the run in lock.
libngspice kept the logic library of the probe for the rest of the process, so at ff the run
started at the table's code 88 rather than the probe's 78 (797.25 MHz at 88), and with the DCO
0.34 % slow the phase slipped about 65 ps a cycle from the closing edge until a run of equal signs
dropped lock 16 cycles later. The probe is now a batch run of its own. That probe read 799.93 MHz at code 88 at ff, where the
probe in the bench's process had read 797.25: libngspice reads no .spiceinit, so the runs in the
bench's process had run without the start-up file that signoff writes for its batch runs
(ngbehavior=hsa among others). benches/ngshared.py now runs that file's lines when it starts, so
the run in lock, the whole run and the model's passes see what the batch decks see. The whole runs
on record (README) were made without it, and at ff their lock code of 77 against the table's 88
fits the same offset. At tt the loop first closed
with the divided clock on the reference edge, about 18 ps late of the decision point, and the
window's TIE of 37.8 ps held the approach from there (`signoff sim signoff/hasten.toml loop --corner
tt`, working tree). It now closes at the detector bench's decision point.

In the clean-clone CI run of a63e462 every corner held lock through its window, but the bench gave
locked = 0 at tt and ss. It then judged each correction by the phase error against the detector
bench's decision point (-16.7 ps at tt, -21.4 ps at ss) with a 10 ps margin, while the loop
centred on the detector's own point a few ps away. At tt no error passed the margin on the late
side, so no late correction was seen, and at ss four corrections at errors just past the margin
were counted wrong. The fine code also equals I after a late sign where I is a whole number, which
the old rule called wrong. The bench now checks the correction against the detector's own sign, and
checks the sign against the error only where it lies more than 10 ps from the point at which the
run's own signs split. At ff that point lay at 3.9 ps against the detector bench's -11.8 ps, where
13 of the window's signs would have been called wrong, and at tt and ss at -21.0 and -19.9 ps.
Read this way, the waveforms of that run give no count, sign or correction error at any corner,
with 30 late and 30 early signs in the window at tt and ff and 29 and 31 at ss, and both kinds in
the first ten cycles (5 and 5 at tt and ff, 4 and 6 at ss).

The whole run stays a make target (`make loop-whole`), and model_agreement, which compares the
settling of the model with that of the transistors, is judged only there.

## The probe and the wait for the fits

The CI run of 9295df9 on the CI machine did not finish within its 7200 s: the hasten spec stage took
5568 s, and the loop bench at ff set it. In that form the bench measured its tables, then ran a
batch probe of the run in lock up to its first pause beside the block fits, then waited for the fits,
and only then started the run in lock, so the tables, the probe and the fits (19 to 30 minutes under
load in the clean-clone run of a63e462) all lay before it. The probe had moved the start code by
0 LSB at every corner once the in-process runs read the start-up file (800.01, 800.09 and
799.93 MHz at the table's codes).

The bench now starts the block fits before the tables. The DAC and detector fits run beside the band
0 snapshot, the lag fit from the snapshot on, and the run in lock starts at the table's code as soon
as the tables are done. At its first pause it reads the DCO's frequency from the divided clock's last
four periods (start_frequency_mhz, the probe's measurement on the same deck) and waits for the
detector fit alone, whose decision point it closes at, as before. The fits are collected after the
run for the settling run. `signoff sim signoff/hasten.toml loop --corner tt` and `--corner ff` on
f38c1a1 (two corners at once, with pytest and two faulted cold-start benches sharing the machine for
the first 25 minutes) gave the same run in lock as before: start frequency 800.007 and 799.933 MHz at
fine 151 and 88, TIE 27.32 and 29.73 ps, 60 lock-high edges, no count, sign or correction error, 30
late and 30 early signs, split points -20.97 and +2.91 ps, power 8.218 mW at tt. The settling
runs locked 65.51 and 64.51 cycles after the step, and both printed locked = 1. The bench took 45.9
and 54.2 minutes wall (52.2 and 65.4 CPU minutes, the run in lock 33.6 and 37.8, the tables 6.89 and
10.87, the fits 7.18 and 11.79); at ff the run in lock started 11 minutes after the bench.

## The run in lock's priority

In the clean-clone CI run of 8464aa3, stopped in its spec stage, the three runs in lock got 28 to
47 % of a core each under a load average of 10 to 20 (each process's CPU share read with ps once a
minute), so the other benches' ngspice runs stretched the longest serial part of every corner.
Since 5197e74 the thread that runs the run in lock takes a nice value 5 lower than the bench's
(`loop.favour_this_thread`), and the bench's progress file says which nice value it got, or that
the machine refused. In the clean-clone CI run of 5197e74 every corner got nice -5, under a load
average of 8.7 to 23 (read once a minute) while the runs in lock ran. They took 24.6, 23.1 and
27.2 minutes wall at tt, ss and ff (progress-file times) for 23.4, 21.9 and 26.3 CPU minutes, and
the loop bench 34.4, 32.2 and 43.7 minutes wall in all, against 78.0, 72.5 and 86.0 in the
clean-clone run of a63e462. At tt and ff every frequency, lock, TIE, sign and power figure above
came out as on f38c1a1 (extracted core, RTL co-simulated; settling on the model); at ss the run
started at 800.094 MHz and gave a TIE of 36.67 ps, a split point of -17.79 ps, 29 late and 31 early signs and no count, sign or
correction error, and the settling run locked 67.51 cycles after the step. At ff the bench's tables
took 14.6 minutes wall for 7.4 CPU minutes, the longest part before the run in lock; the whole CI
run took 63.1 minutes wall.
