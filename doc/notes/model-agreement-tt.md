# Model settles one lock window later than the transistors at tt

## What failed

The first comparison at tt (`signoff sim signoff/hasten.toml loop --corner tt --out /tmp/agree_loop_tt`
at commit 79d66dc, schematic, then the loop model from the same codes and step) missed
model_agreement with settle_error_pct = 61.4. The transistor run locked 63.5 cycles after the
300 ps step, and the model 102.5 cycles after it. The locked integrators matched on the model's
first pass (129.906 on transistors, 129.952 in the model, offset -1.71e-4), so the search for the
offset was not the cause. A second model run from the same inputs gave the same figures.

## Cause

Up to TRACK the two runs follow each other closely. The first nine cycles after the step give the
same integrator and fine codes, and TRACK comes 26.5 cycles after the step on transistors and 29.5
in the model. The difference comes from the lock detector, which judges windows of 32 cycles in
TRACK and reports lock a few cycles after a window passes, once its fmon count is back. The
transistor run locked 37 cycles into TRACK, at the end of its first window. The model locked 73
cycles into TRACK, after its second. Read from the recorded signs at each falling edge, the model's
first window began with a run of five equal signs, then five of the other sign, and then the
pattern 1010, four runs of one in a row, which voids a window. The transistor run's first window
held no such pattern. Because lock comes at the end of a window, lock_cycles moves in steps of
about 36 cycles, more than 20 % of a 63-cycle figure, and a small difference in the first cycles
of TRACK decides which window passes.

The model's detector was wrong by about 20 ps. In the 60 locked cycles the transistor loop held
the divided clock 21.2 ps early on average at the detector's pins (-26.6 to -14.7 ps), and the
model 2.2 ps late, because its decision point of -0.8 ps came from a deck that drove div through a
kit buffer with no wire load, as the bbpd block bench does. The analog top has 12 fF of wire on
div, which slows the edge that the sampler races against. We checked the sensitivity by hand with
one model-only run from the same inputs and a decision point of -27 ps (a coarse reading with the
wire load, taken before): the model then locked 65.5 cycles after the step (3.1 %) and held the
divided clock 17.0 ps early on average. That run was a check and is not a figure of the row.

## Fix

The detector deck now carries the analog top's 12 fF on div, with the skews centred where the
loaded div arrives, and puts the decision point at -22.8 ps at tt (window 2 ps, latency 1.70 ns),
near the transistor loop's own -21.2 ps. The divided clock in the analog top is still driven by
div678 rather than a kit buffer. The start phase error also differs (286.8 ps in the model against
298.9 ps on transistors, with the same shift plan), and that is not explained yet. With the loaded detector, the same bench
command at commit 58e066c met the row at tt: the model locked 65.5 cycles after the step against
63.5 on transistors, settle_error_pct 3.1.
