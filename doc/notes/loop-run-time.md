# Run time of the transistor loop

## What failed

The first transistor loop bench could not finish. Its band-table deck, the analog top stepped
through 32 bands at fine code 128 (512 ns of simulated time), ran for over 11 CPU minutes before it
was stopped. A 20 ns cut of the same deck (tt, band 0, fine 128) took 33 s of transient time for
875 time points, 38 ms a point.

## Cause

ngspice evaluates every device at every Newton iteration, and the fine DAC of that time held 1058
kit transistors, against about 435 in all the other blocks and the logic's input buffers. The same
20 ns cut with the DAC replaced by a resistor and a current source took 6.5 s, 7.5 ms a point.
Option bypass=1 halved the time but moved the measured frequency from 1188 MHz to 950 MHz, so it is
not used. KLU saved 8 % and is not used either.

## Fix

The fine DAC was rebuilt with 4 + 4 segmentation and parallel unit devices written as one kit
instance with m and mult (226 transistors, see doc/dac_bias.md). The loop bench keeps 50 time
steps a DCO cycle through the whole run, the TIE window included, and does not take the 200 steps a
cycle that the plan gives for the window. Scaled from the block-swap runs (doc/notes/loop-swap.md,
about 20 CPU minutes for 138 cycles with the oscillator still behavioural), 200 steps a cycle in a
60-cycle window would take the run to about two CPU hours a corner. The TIE figure is therefore
taken from edges interpolated between 25 ps steps, and this coarser step stands in signoff/pending
as loop_tie_window_steps until the run is fast enough to take the finer one.
