# tie_cycles could not fail on its own

## What failed

The loop bench printed tie_cycles as the constant 60 (the window's length) whenever the run lasted
past the TIE window's end, whether or not lock stayed high through it. The row tie_window (at least
60 cycles) therefore passed on any run long enough, and only the locked row caught a window that
lock left.

## Fix

tie_cycles now counts the rising reference edges at the detector inside the window, from the first
rise of lock for 60 cycles, at which the co-simulated logic's lock output was high
(`loop_figures.tie_cycles`). The sequencer moves lock on the falling reference edge, so each rising
edge reads it settled. A window cut short by the end of the run counts only the edges it holds, and
a run without a recorded lock output fails the bench.

The tests in tests/test_loop_bench.py give 60 for a trace high throughout, 55 for one that falls
for five edges, 29 for a window that the run ends after 29 edges, 0 without lock, and a failure
for a missing or short lock trace.

## What it gave

`signoff sim signoff/hasten.toml loop --corner tt --out build/sim-loop-tt` on commit c45a946 (schematic) printed tie_cycles = 60 from the recorded lock output, with locked = 1
and tie_pp_ps = 19.6. No run yet has lock falling inside its window, so the row has still been seen
to pass only.
