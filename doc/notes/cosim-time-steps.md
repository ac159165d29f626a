# Time steps in the loop decks

## A finer step for the jitter window

A transient in ngspice keeps the max step it started with, but the loop run wants 50 steps a DCO cycle while it settles and 200 in the window where the TIE is measured. We tried two markers that hold the step down from t_window without touching the circuit, and the decks of model/loopdeck.py use the first by default.

The sine marker is an isolated 1 pF capacitor driven by a sine whose period is six window steps, starting at t_window. Its truncation error keeps trap's step near the window step and never cuts the integration order. The breakpoint marker is a pulse source with a corner every two window steps. After each breakpoint ngspice restarts with a backward-Euler step a tenth of the spacing long and doubles up to the next one, so it takes about four steps for each corner.

Both were measured on the behavioural loop deck at tt (band 6, fine 156, N = 16, window step 6.25 ps, settling step 25 ps), 1.2 us long with the window from 0.8 us, against the same run at 6.25 ps throughout.

| Run | Steps a ns in the window | Largest step | CPU a us in the window, relative to the fixed 6.25 ps |
|---|---|---|---|
| fixed 6.25 ps | 170 | 6.25 ps | 1 |
| sine marker | 204 (median 4.95 ps) | 8.2 ps (99 % of steps at most 6.25 ps) | 1.8 |
| breakpoint marker | 362 (median 2.0 ps) | 6.7 ps | 2.4 |
| fixed 25 ps | 51 | 25 ps | 0.26 |

A quarter of the sine marker's steps are rejected (17600 of 71200 in a shorter run of the same deck), which is why it costs nearly twice the fixed step inside the window for 20 % more accepted points. It pays through the settling part, which runs at a quarter of the fixed-step cost. For 168 settling cycles and a 64-cycle window (the transistor loop's plan) the sine marker needs about 30 % less CPU than a fixed 6.25 ps step and the breakpoint marker about 15 % less. The shorter run put the sine marker's saving at 22 %, so these figures hold to about 10 %. The deck checks the largest step from 1 ns after t_window and fails above 1.5 times the window step.

The sine marker's step scales with reltol and trtol. It was set at ngspice's defaults (reltol 1e-3, trtol 7). A tighter reltol only shortens the step.

## trtol with XSPICE devices

ngspice cuts trtol from 7 to 1 as soon as an XSPICE device is present. In the behavioural deck that made 0.5 us of loop cost 35 s of CPU instead of 24 s, and in a transistor deck it would hold the analog top to a tighter truncation error than its own block benches. The decks set `xtrtol=7` before the circuit is read, which restores the value.

## The behavioural detector's resolution

The behavioural divider reads the Verilog-A oscillator through adc_bridge, which places each edge at the first time point after the crossing. At 25 ps steps the divided clock's period spread over 30 to 43 ps peak to peak with the codes held (about 6 to 8 ps rms), more than the 10 ps by which one fine LSB moves the phase in a reference cycle. A capacitive node inside the Verilog-A model, meant to make the truncation error follow the oscillator's edges, did not shorten the steps there. The behavioural deck now carries a detector marker, a PWL source with a breakpoint every 4 ps for 160 ps from each reference edge, so that the steps are 0.2 to 2 ps while the detector decides. It cost no CPU in the same 0.5 us run (22.4 s against 24.3 s), because the steps it adds are cheap ones at a breakpoint.
