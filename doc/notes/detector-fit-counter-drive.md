# The model's decision point came from the run it was judged against

## What failed

The detector bench of model/fit.py drove div from a kit buffer, while in the analog top div678
drives it through 12 fF of wire. Its decision point was 1 to 18 ps off the one that the locked
transistor loop showed (-22.8, -30.3 and -15.2 ps at tt, ss and ff against -21.6, -17.2 and
+2.3 ps in the run of cc11d3f). To make up for it, the loop bench's agreement passes took the
model's decision point from the transistor run's own signs over its locked window, so the
settling comparison was partly fitted to the run that it judges, where the model must take its
parameters from the corner's block benches.

## Fix

The detector bench now drives bbpd as the analog top does: div2 clocked from a kit buffer at
800 MHz, div678 at modulus 8 with its select bits through kit buffers, and the top's wire loads on
the tap, q and div, read from circuits/hasten_analog.spice. The reference comes through the kit
buffer of the loop deck's ref pin. The counter has no reset, so a first run of six cycles finds its
phase and the reference buffer's delay, and the second places each reference edge a set skew
before div at the pins (doc/model.md gives the skews and the time steps). The agreement passes take
the decision point, window and latency from this bench alone. The transistor run's own reading is
printed beside it as transistor_decision_ps, a diagnostic only, with the model's as
model_decision_ps.

Steps of 5 ps over the whole second run took 8 CPU minutes at tt with 80 skews, against well under
one for the earlier deck, so the run now takes 25 ps steps with breakpoints every 2.5 ps over the
400 ps after each reference edge, and 41 skews. At tt (a scratch script calling
`fit.detector_parameters` on the kit's tt section and the project's schematics, not committed):

| Deck | Decision point (ps) | Window (ps) | Latency (ns) | CPU minutes |
|---|---|---|---|---|
| 80 skews from -80 to +80 ps, 5 ps steps | -19.03 | 2.00 | 1.6956 | 8.2 |
| the same skews, 25 ps steps with breakpoints | -18.79 | 2.09 | 1.6969 | 4.2 |
| 41 skews from -60 to +20 ps, 25 ps steps with breakpoints | -16.70 | 2.09 | 1.6969 | 2.2 |

The last deck is the bench's. Besides the count, it differs from the second only in the skews that
come before each reading (the earlier sequences reached -18 ps straight after +18 ps, this one after
-22 ps), so the 2 ps between them may be memory of the previous cycle in the detector. That was not
checked further.

## What it gave

`signoff sim signoff/hasten.toml loop --corner tt --out build/sim-loop-tt` on commit c45a946 (schematic for the transistor run and the
detector bench, the model fitted to them) printed detector_offset_ps = -16.7 (window 2.09 ps,
latency 1.697 ns). The transistor run locked as before (band 6, fine 129, lock_cycles 65.5,
locked integrator 129.908), and its own reading was transistor_decision_ps = -21.57, 4.9 ps from
the bench's. The model matched the locked integrator on its first pass (129.944, offset -1.58e-4)
and settled in 25 cycles against the transistors' 24, so settle_error_pct = 4.17 (model_decision_ps
-16.22, settle_rms_ps 21.55). model_agreement is met at tt.

The same command at ss and ff on 153cff9 (`--corner ss --out build/sim-loop-ss` and `--corner ff
--out build/sim-loop-ff`) gave detector_offset_ps = -21.4 and -11.8, against transistor readings of
-17.22 and +2.345. At ss the model settled in 22 cycles against 18 (settle_error_pct 22.22,
settle_rms_ps 24.7), so model_agreement is still missed there and stays in signoff/pending. At ff
it settled in 59 against 57 (3.51 %, settle_rms_ps 22.86). The benches took 27.5 and 41.7 CPU
minutes, of which the transistor runs were 21.6 and 32.2.
