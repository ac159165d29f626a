# Phase-noise estimate: the half-charge kick does not give half the phase

The ISF estimate at tt and ss gave -98.6 and -95.8 dBc/Hz at 1 MHz, but the check kick of half charge moved the phase by 32 % (tt) and 68 % (ss) more or less than half of the full kick's shift. A first run before that had placed its kicks from the nominal 800 MHz period instead of the measured one and fitted across the start-up, which gave outliers of 10^13 rad/C.

Cause: not found yet. Candidates are kicks of 4 fC that are too large for the ring node, a phase fit window that still sees the previous kick, or the vtune step at the end of the run.

Fix: none yet. The estimate's figures are not used, and phase_noise_estimate stays in signoff/pending.
