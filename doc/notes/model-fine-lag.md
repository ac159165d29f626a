# The loop model parted from the transistor loop after the step

## What failed

In the clean-clone CI run of commit cc11d3f, model_agreement missed at tt: the transistor loop
locked 65.5 cycles after the 300 ps step and the model 101.5, settle_error_pct 54.96 (ss 5.0, ff
2.0, both met). The waveforms that run saved (loop.txt and model_0.txt of each corner's loop
folder) were read edge by edge afterwards, and model passes were rerun through model/agreement.py on
its transistor waveforms, which the model's changes leave as they were.

## Causes and fixes

Three differences between the model passes and the transistor run were found.

1. **The model took a new fine code at once.** From the stepped edge on, both runs set the same
   fine codes, yet the model's phase error after each large code step was off by 20 to 45 ps:
   after fine 129 to 95 the transistors moved by -97 ps in the next reference cycle and the model
   by -121 ps, and after fine 93 to 159 by -79 against -36 ps. In the following cycles both moved
   by the same amount (-244 and -245 ps), so the static gain agreed and the time at which a step
   took effect did not. The model's oscillator read the fine bits at the analog top's pins and
   took the new code at once, while on transistors the code goes through the input buffer and the
   DAC into vtune and the ring. Fix: the loop, model and cold-start benches measure the lag on the
   schematic analog top at their corner (`loop.fine_path_lag`): from the settled band 0 state at
   fine 128 the code steps to 64 and back, and each step's lag is where the straight lines of the
   output's phase before the step and after it has settled cross, less the step time. The model's
   oscillator follows the code with a first-order lag of the mean of the two. `loop.fine_path_lag`
   called from scratch scripts outside the repository (not committed) on the corner decks of the
   cc11d3f run, schematic: 1.64 and 1.73 ns at tt, 2.28 and 2.20 ns at ss, 1.34 and 1.38 ns at ff;
   at tt in band 6 with steps of 32 LSB, 1.64 and 1.61 ns. The model bench at tt with this code
   printed fine_lag_ns 1.671.

2. **The behavioural detector decided between coarse time steps.** The behavioural divider reads
   the oscillator through adc_bridge, which places an edge at the first time point after the
   crossing, so the deck puts breakpoints 4 ps apart over 160 ps from each reference edge. Since
   the step is set at the detector (R29), the loop bench moves the reference by altering a PULSE
   source in the paused run, by several ns, while the breakpoints stayed at the unmoved edges. From
   the step on, the model's detector decided between steps of up to 25 ps, and its locked decision
   point sat -5, +10 and -23 ps from its parameter at tt, ss and ff. Fix: a pulse reference's
   marker is ten pulse trains of the reference's period, each with four corners 4 ps apart, and the
   run alters them with the reference. The model's decision point then fell within 1 ps of its
   parameter at every corner.

3. **The detector bench's decision point is not the loop's.** In the locked transistor loop the
   sign changes at a phase error of -21.6, -17.2 and +2.3 ps at tt, ss and ff, against -22.8,
   -30.3 and -15.2 ps from the detector bench, which drives div from a kit buffer where the loop
   drives it from div678. Fix: the model passes of the agreement take the decision point that the
   transistor run's own signs give over its locked window (`agreement.locked_decision`), as they
   take its locked integrator. The model bench still uses the detector bench's figure.

## What it gave

Model passes (model/agreement.py on copies of the cc11d3f loop folders; model against schematic)
rerun on the cc11d3f transistor waveforms, with the transistor run's signs taken from
its decision point (the loop.txt files, which hold the signs, were gone by then; the bench reads
them from the run):

| Model passes with | tt | ss | ff |
|---|---|---|---|
| none of the fixes (the CI run) | 39 / 24 cycles, 62.5 %, rms 25.3 ps | 22 / 18, 22.2 %, 25.4 ps | 56 / 57, 1.8 %, 36.0 ps |
| fix 1 | 39 / 24, 62.5 %, 24.7 ps | 22 / 18, 22.2 %, 24.0 ps | 66 / 57, 15.8 %, 35.1 ps |
| fixes 1 and 2 | 26 / 24, 8.3 %, 21.9 ps | 22 / 18, 22.2 %, 25.7 ps | 57 / 57, 0 %, 22.5 ps |
| fixes 1, 2 and 3 | 38 / 24, 58.3 %, 20.7 ps | 22 / 18, 22.2 %, 23.9 ps | 57 / 57, 0 %, 17.8 ps |

Each cell gives the model's and the transistors' settle cycles (R25: from the stepped edge until
the phase error stays within the transistor run's TIE of the run's locked median), settle_error_pct
and the rms difference of the two error trajectories over the first 100 cycles. The rms difference
fell with the fixes at tt and ff (25.3 to 20.7 ps and 36.0 to 17.8 ps) and stayed between 23.9 and
25.7 ps at ss, and with all three the first nine cycles after the step agree within 5 ps at tt. The
settle cycles do not follow: after edge 9 the runs part by 9
to 14 ps, the two loops read opposite signs at edge 11 (-18.1 ps on transistors, -32.5 in the
model, around a decision point of -21.6), and from there they enter TRACK with different errors. At
tt the model then settles in 38 cycles, or in 26 or 27 with lags of 1.9 or 2.2 ns instead of the
measured 1.67 (the same passes with the lag edited in their inputs, not kept): one reading of the sign decides a 12-cycle difference, so
model_agreement is missed at tt and ss. The clean-clone CI run of commit 72e87e3 gave the same
figures (58.33, 22.22 and 0 % at tt, ss and ff; settle_rms_ps 20.71, 23.85 and 17.69). The row was
met in earlier runs, so it is not in signoff/pending and CI fails on it.

## Left open

In LOCK at tt the transistor loop's phase moves 5.5 ps a reference cycle for each LSB of fine code
(a fit of the phase step of every locked cycle against the mean code over it, on loop.txt of the
cc11d3f CI run at tt, schematic), and the model's 6.8 ps (the same fit on its model_0.txt, model).
Transients of the schematic analog top in band 6 at tt, built with loop.table_top and loop.code_pwl
by scratch scripts outside the repository (not committed), do not show the smaller figure: fine 126
to 134 held 40 ns each gives 6.6 to 7.2 ps, a step to 96 and back over 300 ns shows no
slow tail (809.35 MHz from 20 ns after the step on), and fine codes 129, 130 and 131 changed at
random every 20 ns read about 799.85, 799.6 and 799.3 MHz, 0.27 MHz (6.8 ps) an LSB. Whether the
loop's figure is a real difference or comes from the fit is not settled.

## A fourth look, and why the row stays open

`signoff sim signoff/hasten.toml loop --corner tt` and `--corner ss` on commit f68ab7d (schematic
against the model fitted to it) gave the same figures as the CI run of 72e87e3: 58.33 % at tt
(38 against 24 cycles) and 22.22 % at ss. Its loop.txt and model_0.txt at tt were read edge by
edge by scratch scripts outside the repository (not committed):

- In the ten cycles after the step, the cycles in which the half-cycle update makes a large code
  step differ most: -5.3, +5.7, -6.7 and -4.5 ps (model less transistors) for steps of -34, +66,
  -66 and -33 LSB, as if the transistors took each step 0.25 to 0.46 ns later than the model,
  beyond the measured 1.67 ns lag, while the cycles with a held code agree within 2 ps. These add
  to the 14 ps by which the runs differ at the edge where they read opposite signs.
- Over the 96 cycles of TRACK and LOCK, a least-squares fit of each cycle's phase change to the
  mean fine code of that cycle and the four before it leaves 1.22 ps rms unexplained on
  transistors and 0.19 ps in the model. The transistor residual's correlation from one cycle to
  the next is -0.66, as from an error of about 0.9 ps rms on each divided edge that the model
  does not have.

With the runs that close to the decision point, one sign read differently moves the settle count
by 12 cycles, more than the 20 % of 24 that the row allows, and a model without that edge-to-edge
residual can't follow one transistor run's signs past it. The row was met under the first rise of
lock, the measure that R25 replaced; under the settling measure it has been missed at tt in every
run since. After the three attempts above (the fine path's lag, the marker that moves with the
reference, the transistor run's decision point), it stands in signoff/pending with its figures.

