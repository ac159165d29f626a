# Detector offset and window under mismatch

## Bench

The bbpd_mismatch bench (benches/bbpd_mismatch.sp) measures one mismatch sample a run at tt. The
detector is driven and loaded as in the bbpd bench: ref and div each through a kit buffer with
100 ps source edges, sign into the logic's input buffer, 10 ns reference period. Skews are taken at
the detector's pins (div minus ref, at half the supply), so the buffers' own mismatch is left out.

A run makes three transients, and keeps its mismatch sample across them:

| Pass | Skews at the pins | Maximum step |
|---|---|---|
| 0 | one edge with no skew at the sources, for the skew that the buffers add | 10 ps |
| 1 | -50 to +50 ps in 5 ps steps, alternately early and late | 100 ps |
| 2 | 5 ps either way of the point where pass 1 flipped, in 0.5 ps steps, alternately | 50 ps |

Each cycle is read as early (sign high 3 ns after the ref edge and just before the next one, with
the sampler at a rail at the retiming edge), late (the same at the low rail) or undecided. Since
every cycle follows one on the other side of the decision point, the sampler's memory of the
previous decision is in the readings. A marker source with no load adds time points every 10 ps
from 100 ps before to 350 ps after each reference edge at the source, where the buffers switch and
the sampler decides.

benches/bbpd_mismatch_post.py takes the pass 2 readings and those of pass 1 beyond their span. The
window runs from the last skew below which every reading is early to the first skew above which
every reading is late, and the decision point (offset_ps) is its middle. A clean detector therefore
reads one step, 0.5 ps. The script fails when the readings do not reach a clean early and late run
on both sides, or when an edge of the window is not resolved to 0.6 ps.

The rows are detector_mismatch_window (every sample at most 10 ps, the bar of detector_window) and
detector_mismatch_offset (mean and 3 sigma within -10 to +10 ps). The model takes the detector's
decision point from the nominal schematic, so a part's decision point should stay within one
resolution window of it. The nominal bbpd bench reads every skew of 1 ps or more right at tt, so
the nominal decision point lies within 1 ps of zero.

## Results

From the schematic, `signoff sim signoff/hasten.toml bbpd_mismatch --corner tt --samples 12 -j 2
--out build/mm-bbpd` at commit ebe789e (the files of 7386474). The command took 126.8 CPU seconds (user time, 66 s wall
at -j 2), about 10.6 s a sample. The clean-clone CI run of d2cc9f4 (`signoff run
signoff/hasten.toml` inside `.ci/run`) gave the same extremes, 0.47 to 1.01 ps of window and mean and 3 sigma
of -21.0 and 16.97 ps of offset.

| Figure | Min | Max | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|---|
| offset_ps | -12.77 | 8.25 | -2.01 | 6.33 | -21.0 | 16.97 |
| window_ps | 0.47 | 1.01 | 0.67 | 0.24 | | |

Samples 1 to 12 gave offsets of -4.02, 0.99, 4.01, 0.84, -8.83, 8.25, -12.77, 2.23, -3.30, -1.52,
-11.25 and 1.20 ps. The window is met in every sample with a wide margin, and the sampler never
read a wrong sign more than 0.5 ps from its own decision point. The offset row is missed: two of
the twelve samples alone lie more than 10 ps from zero.

Sample 1 was run again with a 5 ps maximum step in passes 1 and 2 (the step of the bbpd bench).
It flipped between -3.99 and -3.50 ps, so offset -3.75 ps and window 0.49 ps, against -4.02 and
1.01 ps from the bench. The longer step moves the decision point by about 0.3 ps and can add one
undecided reading next to it, which only widens the window.

The nominal bbpd bench at tt (`signoff sim signoff/hasten.toml bbpd --corner tt --samples 0 --out
build/nom-bbpd`, same commit) still gives a window of 1 ps, no wrong sign, a valid sign after
1.74 ns and 0.022 mW.

## What would fix the offset

A 3 sigma of 19 ps is about twice the 10 ps allowed, so the offset sigma must come down to about
3 ps. The sampler races a two-device evaluate stack (XSN2, XSN3, 1 um each) against the data
pull-down XSN1, and the decision is read by the third stage through 0.65 um devices (XSN4, XSN5).
Both input inverters (XRN1, XDN1) and the replica's inverter (XDN3) are 0.42 um nfets. Those
small devices set thresholds on edges of tens of ps, so a few mV of mismatch moves the decision by
ps. Halving the sigma needs about four times the gate area in the devices that dominate. The next
step is to find them (one device's mismatch at a time, or a sensitivity run), then to scale their
width and length together and retune the replica stack so that the nominal decision point stays
within 3 ps of zero at every corner. No design change has been tried yet.
