# DCO frequency creeps for microseconds with the codes held

## What failed

Two scratch runs of the analog top, kept outside the project (band and fine codes held through kit
buffers, bias_en rising at 10 ns, 4 us at 50 steps a DCO cycle), showed the DCO creeping after the
fine path had settled. At tt with band 6 and fine 158 it ran at 800.56 MHz at 0.6 us and 801.40 MHz
at 4 us, about 3.4 LSB, and was still rising. At ss with band 1 and fine 209 it went from 802.1 to
804.7 MHz, about 8 LSB, and still moved about 1 LSB a microsecond at the end. ibias, vtune, the
DAC's summing node and vcas were constant after 0.6 us in both runs. Only the mean of an off bit's
bottom plate kept rising (xana.xdco.xbank_ring0p.bot4 went from 0.55 to 0.60 V at tt and from 0.57
to 0.66 V at ss).

## Cause

An off bit's bottom plate had no DC path. The MIM couples the rail-to-rail ring swing onto it, so
its level was set by junction leakage against rectification at the switch's drain, which is forward
biased at each low peak. That balance settles over microseconds, and the plate's level sets the
drain junction's capacitance in series with the MIM, so the frequency drifts with it. A scratch run
of dco_core alone at ss (band 0, vtune from an ideal source) showed the plate of bit 0 swinging from
-0.40 to 1.19 V around a mean of 0.45 V, so the junction was forward-biased by 0.4 V every cycle.

## Fix

Each bit's bottom plate is now tied to its ring node through a res_xhigh_po resistor of about
600 kOhm per unit (circuits/cap_bank.spice gives the bounds). The plate's DC follows the node's mean
and the MIM carries no DC, so at ss the plate swings from 0.16 to 1.62 V around 0.95 V, clear of
the junction and of the switch's gate oxide.

The first ties changed the band steps unevenly. In scratch runs of dco_core alone at ss (ideal
vtune at both ends of the DAC's span, bands 0 to 8), the least overlap of adjacent bands was:

| Ties | Overlaps of bands 0-1 to 7-8 (%) |
|---|---|
| none, as before | 36.2 34.5 35.5 32.8 34.8 33.5 34.2 31.1 |
| 100 kOhm on bits 0 to 3, 50 kOhm on bit 4 | 43.2 35.5 43.3 27.2 42.8 34.7 43.1 16.9 |
| 600 kOhm per unit on every bit | 43.8 33.0 43.2 26.5 42.5 32.4 42.1 22.6 |
| 600 kOhm per unit, bits 0 to 2 at 2.55, 2.48 and 2.46 um | 39.2 34.9 38.4 32.4 37.6 34.3 37.1 32.8 |

Equal resistors leave the small bits with far more loss per unit than the large ones, since an on
bit's tie loads its node. With 600 kOhm per unit the loss per unit is equal, but half of each
tie's substrate capacitance sits on its bottom plate, 1.3 fF on bit 0 and a few tenths of a fF a
unit on the others, which weakens bit 0 in series with its MIM. Slightly larger MIMs on bits 0, 1
and 2 make up for it, and bit 0 went from 2.55 to 2.575 um after the last row above. The DCO bench's
figures before and after are in doc/dco.md.

A plate that a band change turns off starts at ground and reaches the node's mean with the tie's
time constant of 6 to 12 ns. In a scratch run of dco_core at ss with bit 4 turned off, the plate was
within 2 mV of its final mean 60 ns after the change. The settle bench (doc/dac_bias.md) no longer
shows any drift, since the mean frequency over 0.5 to 0.8 us and over 0.8 to 1.1 us after bias
enable differ by 0.011 LSB or less at tt, ss and ff, against 0.73 and 2.6 LSB at tt and ss before.
