# Model settles one lock window later than the transistors at tt

## What failed

`signoff sim signoff/hasten.toml loop --corner tt --out /tmp/agree_loop_tt` (schematic at tt, then
the loop model from the same codes and step) missed model_agreement with settle_error_pct = 61.4.
The transistor run locked 63.5 cycles after the 300 ps step, and the model 102.5 cycles after it.
The locked integrators matched on the model's first pass (129.906 on transistors, 129.952 in the
model, offset -1.71e-4), so the search for the offset was not the cause.

## Cause

Up to TRACK the two runs follow each other closely. The first nine cycles after the step give the
same integrator and fine codes, and TRACK comes 26.5 cycles after the step on transistors and 29.5
in the model. The difference comes from the lock detector, which judges windows of 32 cycles in TRACK and
reports lock a few cycles after a window passes, once its fmon count is back. The transistor run
locked 37 cycles into TRACK, at the end of its first window. The model locked 73 cycles into TRACK,
after its second. Read from the recorded signs at each falling edge, the model's first window began
with a run of five equal signs, then five of the other sign, and then the pattern 1010, four runs
of one in a row, which voids a window. The transistor run's first window held no such pattern.

Because lock comes at the end of a window, lock_cycles moves in steps of about 36 cycles, more than
20 % of a 63-cycle figure. The model meets the row only where it passes the same window as the
transistors, and a small difference in the first cycles of TRACK decides that. One difference we
saw and have not removed is the start phase error: the model's divided clock started 286.8 ps late
against 298.9 ps on transistors, with the same shift plan.

## Fix

None yet. Two lines to follow are a start phase error matched to the transistor run's, and the
detector's decision point measured with the divided clock driven as in the analog top. The detector
deck follows the bbpd block bench, with a kit buffer and no wire load on div. With the 12 fF wire
load of the analog top on that buffer, a short trial run put the decision point near -27 ps instead
of -0.8 ps. No limit or gate is changed, and the row stays in signoff/pending until it is met.
