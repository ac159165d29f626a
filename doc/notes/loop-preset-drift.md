# Transistor loop does not lock from its preset codes at tt

## What failed

The closed loop on transistors at tt (`signoff run signoff/hasten.toml`, bench loop, schematic, in a
clean clone) did not lock. The bench picked band 6 and fine code 158 for 800 MHz from its band
table, stepped the reference so that the divided clock started 299.5 ps late, and ran 3.57 us.
The first correction went the right way (the phase error fell from 300 ps to 15 ps in four cycles
at Kp = 8), and the first sign change halved Kp to 4. From then on the divided clock ran early by
about 25 ps a cycle, the sign stayed 1 for about 90 cycles, and the integrator crept up at 1/16 LSB
a cycle from 158 to 166.5 without turning the phase back in time. The bench printed locked = 0,
tie_pp_ps = 403 over the 60-cycle window, power_mw = 8.17, in 33.6 CPU minutes.

## Cause

The preset code was about 7 LSB (1.9 MHz) fast against the loop's own conditions. The band table
gave 807.8 MHz at code 128 and 791.3 MHz at code 192, so code 158 for 800 MHz. In the loop deck's
first pass, with the codes held at 158 through BIAS_SETTLE, the DCO ran at 812.9 MHz between 0.3
and 0.5 us and at 801.9 MHz between 0.5 and 0.74 us, so vtune was still settling when ACQUIRE began
at 0.77 us. The band-table deck holds the bias enabled from its operating point, while in the loop
the logic enables the bias at the start of BIAS_SETTLE. The fine path (bias start-up and the DAC's
mirror bus) takes longer than the 32 cycles (0.64 us) of BIAS_SETTLE to settle within one LSB,
although it settles within 1 % in 0.35 us on the bias bench. A residual error of several LSB is
more than the preset gains can pull in quickly: with I frozen until the first sign change, Kp
halved to 4 LSB and Ki at 1/16 LSB a cycle, a 7 LSB error takes over 100 cycles.

## Fix

Not made yet. Two changes are needed and neither has been run: the fine path must settle within one
LSB inside BIAS_SETTLE (a faster charge of the DAC's mirror bus, or a longer BIAS_SETTLE taken
from a register), and the loop bench should measure its preset code under the loop's own conditions
(from the first pass, once the fine path has settled) rather than from a separate table deck. The
rows lock_typical, lock_all_corners and limit_cycle_tie stand in signoff/pending with these
figures until then.

Since then the logic takes the length of BIAS_SETTLE from CTRL[13:8] (80 cycles from reset, up to 504), and a preset start pulls in codes up to 24 LSB off on the cold ladder from Kp = 32 (doc/notes/logic-preset-hang.md). The loop bench still writes 32 cycles of BIAS_SETTLE, which its pre-roll assumes, and neither change has been run on transistors.

Later the fine path was made to settle within one LSB well inside 32 cycles, and the bank's bottom
plates were tied so that the frequency no longer creeps. On the settle bench the DCO is within one
fine LSB of its final frequency 0.24, 0.30 and 0.20 us after bias enable at tt, ss and ff, against
0.56 and 0.78 us (still creeping) at tt and ss before (doc/dac_bias.md, doc/notes/fine-path-startup.md,
doc/notes/dco-bank-drift.md). The transistor loop has not been run again with these changes.

With both changes and the single-pass loop bench (doc/notes/loop-bench-single-pass.md), the clean-clone
sign-off run named in the README locked on transistors at tt, ss and ff, from preset codes 6/129,
1/172 and 15/144, in 63.5, 58.5 and 100.5 cycles after the 300 ps step. The final integrator was
129.9, 170.9 and 129.9, so the table's code was within 1.1 LSB of the locked one at tt and ss. At ff
it was 14 LSB off, which the preset ladder pulled in, and that corner took the most cycles.
