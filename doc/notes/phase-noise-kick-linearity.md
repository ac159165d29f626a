# Phase-noise estimate: the half-charge kick did not give half the phase

The ISF estimate at tt and ss gave -98.6 and -95.8 dBc/Hz at 1 MHz, but the check kick of half charge moved the phase by 32 % (tt) and 68 % (ss) more or less than half of the full kick's shift. A first run before that had placed its kicks from the nominal 800 MHz period instead of the measured one and fitted across the start-up, which gave outliers of 10^13 rad/C.

## Attempts

1. The tt run was repeated unchanged (`python3 model/phase_noise.py` in its command form, with the kit lines of a tt settle run's deck as the header and its cells as the netlist). It gave -32.5 % again, so the miss is not a stray result.
2. We read that run's crossings against each candidate cause. Between kicks the period of ring0n scatters by 0.009 ps rms, while a 4 fC kick moves the edges by 0.1 to 0.9 ps, so neither the time step (6.2 ps, 200 a cycle) nor the edge detection is the cause. Two cycles after a kick the edges sit within 0.03 ps of their final shift, so the fit, which starts three cycles after the kick, does not read the phase too soon. This left the kick itself and where it landed.
3. The half kick landed at phase 0.052 of the cycle, and the full kick it was compared with (the 13th) at 0.939. The kicks are placed from the period of the short 50-step search run, which is 0.13 % longer than that of the 200-step ISF run, and after 168 cycles the half kick had slipped by 0.2 of a cycle. There the ISF is 0.78e12 rad/C instead of 1.14e12. Read at its own phase from the full kicks' ISF, the half kick was within about 1 % of half the full kicks' shift. The check compared two different points of the ISF, and the kick size was never at fault.

4. Six half kicks were placed, each exactly six cycles after a full kick, so that they slip by less than 0.01 of a cycle from it, and each was compared with the full kicks' ISF interpolated at the half kick's own measured phase. At tt (command form, band 6, fine 128) the worst was -7.6 %. In the model bench at ss (`signoff sim signoff/hasten.toml model --corner ss`, band 1, fine 172) it was -12.9 %, beyond the 10 % tolerance, and the estimate stopped. Five of the six half kicks were within 1 % at ss. The sixth sat at phase 0.32, where the ISF falls steeply, and its neighbours in phase came from the two passes through the cycle (the kicks spread over about 1.2 cycles, see attempt 3). There the passes disagree by about 0.02 of a cycle, so the interpolated ISF missed the half kick's own full kick by 0.1e12 rad/C. Against its own full kick, moved along the local slope, the same half kick was within 4.2 %.

## Fix

Each half kick is compared with its own full kick, moved along the slope between the full kicks just before and after that one in time, to the half kick's measured phase. The figure is the worst share by which a half kick departs from that value, taken of half the ISF's peak where the ISF is smaller than that, so that a zero of the ISF can't blow the ratio up. A miss beyond 10 % stops the estimate before it prints pn_1mhz_dbc or rj_ps. L(f) goes with the square of the ISF, so 10 % is 0.8 dB of phase noise and 10 % of random jitter. With 20 full kicks and five half kicks, the model bench gave +6.4 % at ss and +1.6 % at tt. The disagreement between the two passes stays in the ISF itself, over a small part of the cycle.

The same change cut the run. The kicks are six cycles apart instead of seven (the edges settle within two cycles), the first kick comes at 20 ns instead of 40 ns (the period is steady within 0.1 ps from 5 ns on), and the oscillator gain is read from 8 cycles before and 15 ns after a step into vtune, 8 ns after it. vtune still creeps after the step, but the frequency and vtune are averaged over the same window, so the gain does not depend on it.
