# Co-simulation of the loop

The closed-loop decks run hasten_ctrl inside ngspice through XSPICE's d_cosim. Verilator compiles the RTL into a shared library with ngspice's vlnggen script. Because vlnggen orders a module's ports its own way, rtl/hasten_ctrl_cosim.sv presents hasten_ctrl as one 24-bit input vector and one 54-bit output vector, and reads the state, the integrator, the registered sign and the frequency monitor's last count, valid bit and window toggle through the hierarchy for recording. The logic sees the buffered reference, the detector's sign and fmon through adc_bridge at mid-supply. Its outputs leave through dac_bridge and one sky130_fd_sc_hd__buf_2 each, the way the logic's own output cells will drive the analog top.

## Build

```
python3 benches/loopdeck.py build build/cosim
```

This runs `ngspice vlnggen -- -Wno-fatal --top-module hasten_ctrl_cosim` on the wrapper and the other rtl/*.sv files in build/cosim and renames its output to build/cosim/hasten_ctrl_cosim.so, then compiles model/dco_behavioural.va with OpenVAF into build/cosim/dco_behavioural.osdi. It takes about 15 s. vlnggen runs with a copy of its C++ shim ahead on the sourcepath, because the stock shim reads output bits above 31 wrongly (see the note on output bits above 31 in d_cosim). The decks load both files by absolute path, the library as the d_cosim model's `simulation` and the model with `pre_osdi`.

## Vectors

XSPICE lists each vector MSB first, so d_cosim's input j is din[23 - j] and its output k is dout[53 - k]. A one-bit test of every position of both vectors passes with the built shim (`tests/test_loopdeck.py::test_cosim_vector_order_bit_by_bit`, which sets each of the 54 output bits alone), and `test_vectors_follow_the_wrapper` checks that every range of the wrapper sits where the deck's names put it.

| din | Signal | dout | Signal |
|---|---|---|---|
| 0 | clk_ref | 4:0 | band |
| 1 | rst_n | 12:5 | fine |
| 2 | pd_sign | 14:13 | nsel |
| 3 | clk_mon | 15 | bias_en |
| 4 | reg_we | 16 | lock |
| 7:5 | reg_addr | 17 | freq_fault |
| 23:8 | reg_wdata | 18 | cal_fail |
| | | 19 | ref_lost |
| | | 22:20 | state |
| | | 38:23 | integrator (8.8) |
| | | 39 | sign registered on the falling edge |
| | | 51:40 | monitor count of the last judged window |
| | | 52 | that window was kept (no reference gap) |
| | | 53 | toggles at every judged window |

## Loop decks

`write_loop_deck(path, **options)` in benches/loopdeck.py writes a complete deck. The analog top is either hasten_analog on transistors or hasten_analog_behavioural (model/behavioural/hasten_analog_behavioural.sp), which has the same pins. The behavioural top holds the Verilog-A DCO, which also gives the divided clock and fmon from its own phase, and a sense flop in XSPICE on the rising reference edge with a retiming flop 2 ns later. Every XSPICE delay in it is set (flops 10 ps, bridges 1 ps), since the defaults are 1 ns.

model/dco_behavioural.va reads the band and fine bits at mid-supply and turns them into a frequency, either f0 / (1 + cstep band) (1 - kfine fine) or, for a band with a table row, a line between its frequencies at fine 0 and fine 255. It integrates the frequency into a phase φ in DCO cycles and drives outp and outn as vdd/2 (1 ± tanh(4 sin 2πφ)). Four optional terminals follow outn. s0 and s1 select N as nsel does, div is the divided clock, high for the share (M - 4)/M of each period after its rising edge as the divide-by-2 and the counter's top bit give it (M = N/2), and fmon is the prescaled clock at φ/8. With `full_rate=0` outp and outn stay still, so a run takes its time steps from the 50 and 100 MHz clocks alone. `fine_stuck`, when not negative, replaces the fine code and stands for a tune node stuck at that code. An offset parameter moves the whole law, so that the model's locked integrator can be matched to a transistor run. The defaults follow the guide figures of the frequency plan (hasten-lock architecture, Frequency plan and Analog blocks): 1.35 GHz at band 0 and fine 0, 0.35 GHz at band 31 and a fine range of 13 %. They hold until the model is fitted to the DCO bench.

The reference is a 50 MHz PWL source with 100 ps edges through a kit buffer. Rising edge k crosses mid-supply at the source at 10 ns + 20 ns k, and from edge ref_step_at on every edge is moved by ref_step_ps. rst_n is released at the falling edge after edge 1. CODES is written at edge 4 and CTRL (enable, preset, nsel for N and the BIAS_SETTLE count, 32 cycles unless settle_cycles says otherwise) at edge 5, each held from one falling edge to the next. The analog top has its own supply `vdd`, so i(vdd) is its current with the 200 fF spine (a kit MIM capacitor on clk_out), and the drivers and loads sit on `vdd_drv`. The deck runs single-threaded with trap and writes these columns with wrdata. It stops with exit code 1 if the transient ends early, or if the logic never leaves RESET, which is what a library that d_cosim can't load looks like (d_cosim only prints a message and runs on with every output low).

| Column | Contents |
|---|---|
| time | time |
| v(ref) | buffered reference |
| v(clk_out) | output clock (the DCO's output in the behavioural top) |
| v(sign) | detector sign |
| v(xana.div) | divided clock at the detector |
| i(vdd) | current of the analog top's supply (negative when it sources) |
| state, lock, integrator, fine | the logic's state code, lock, I in LSBs and fine code, read back through dac_bridge for recording only |

With `record_monitor` the deck also records the monitor's flag, count, valid bit and window toggle and the band, as the columns freq_fault, mon_count, mon_valid, window_toggle and band.

Three options serve the loop model's long runs. `drivers=False` leaves out the kit buffers on the reference, on the logic's outputs and on sign and fmon, so the sources and dac_bridge drive the behavioural top directly. The buffers' transistors cost about 20 times the rest of a behavioural deck at every time step. `reference_edges` lists the rising reference edges, each falling half a period later, for dropouts and modulation. `detector_offsets` sets the detector marker's breakpoints around each edge (below).

Settling runs at max_step_settle. From t_window a sine marker holds the step near max_step_window (see the note on time steps in the loop decks for how and at what cost). The behavioural deck also places breakpoints every 4 ps over the 160 ps after each reference edge at the source (where the buffered edge crosses), or at the listed `detector_offsets` from it, so that adc_bridge resolves the detector's decision to a few picoseconds. Breakpoint times are written with ten significant digits, because six put neighbouring breakpoints on the same time after 10 us.

## Mixed tops

Between the two tops, `analog` can name the block groups to put on transistors, for example `analog={"dividers", "detector"}`, and the others run on behavioural stand-ins.

| Group | On transistors | Stand-in |
|---|---|---|
| dividers | div2 and div678 | divide by 2 and the divide-by-6, 7 or 8 counter |
| detector | bbpd | sense flop on the rising reference edge, retimed 2 ns later |
| prescaler | prescaler | divide by 8 |
| outbuf | outbuf | clk_out follows outp |
| oscillator | bias, fine_dac and dco_core (dco_stage, cap_bank) | model/dco_behavioural.va |

The deck builds hasten_analog_mixed from circuits/hasten_analog.spice when it is written, so the kit buffer on every logic input, the wire loads and the node names are those of the analog top, and `v(xana.div)` is recorded in every mix. Each group left out is replaced by its stand-in from model/behavioural/hasten_blocks_behavioural.sp, connected to the nodes of the ports it replaces. A wire load on a node that only the replaced blocks used (cw_vtune, cw_q) is dropped with them. The stand-ins read their inputs through adc_bridge at mid-supply and drive their outputs through dac_bridge with 50 ps edges, so a transistor block beside them sees a real edge. The oscillator model comes with the behavioural oscillator, and the detector marker whenever the dividers or the detector are behavioural. A set naming every group gives exactly the transistor deck.

The netlist must hold sky130_fd_sc_hd__buf_2 and the leaf cells of the groups on transistors (`loopdeck.leaf_cells(analog)`), and the deck includes dco_core from root/circuits when the oscillator is on transistors.

## Behavioural run

`python3 model/loop_behavioural.py` builds what is missing, picks the preset codes from the model's tuning law, and runs the deck twice at tt, 1.8 V and 27 C with N = 16. The first run finds where the divided clock sits at the first reference edge sampled in ACQUIRE, and the second steps the reference there so that the divided clock starts 300 ps late. It prints whether the loop locked, the lock time from the step and the cycles simulated, and exits non-zero if it did not reach TRACK and LOCK.

The table below was made with the earlier behavioural top, whose divide-by-2 flop and counter ran in XSPICE from the 800 MHz output. It has not been run again since the oscillator gives the divided clock itself.

| Quantity | Result |
|---|---|
| Preset codes | band 6, fine 156 (800.02 MHz in the model) |
| Phase error at the step (edge 38) | divided clock 301 ps late |
| TRACK | 0.19 us after the step |
| LOCK | 0.83 us after the step, held to the end of the run |
| Reference cycles simulated | 138 |
| CPU, both runs | 3.6 min |

## Swap runs

```
python3 benches/loop_swap.py --transistors dividers,detector
```

This runs the two passes of the behavioural run on a mixed top, with the named groups on transistors (`none` and `all` are accepted too), and prints the same lines. The header is the kit's tt section at 1.8 V and 27 C, as signoff writes it, and the netlist holds the kit buffer and the leaf cells. The schematics the run reads (the leaf cells of the mix, hasten_analog and, with the oscillator, dco_core) are copied into the run folder first, so that every pass reads the same ones while the blocks are still being edited, and are printed with the start of their SHA-1. The preset codes come from the model's tuning law while the oscillator is behavioural. With the oscillator on transistors they come from the band table of benches/band_table.py, run on the transistor analog top (every band at fine 128, then five fine codes in the chosen band), and `--codes BAND FINE` skips the table. The ring then starts from the small differential offset that benches/band_table.py sets on ring0p and ring0n (`RING_START`). The runs go to build/loop_swap/ unless `--folder` is given. The results, one group at a time, are in the note on the swap runs.

## Transistor loop bench

The bench loop (`python3 benches/loop.py`, run by `signoff sim signoff/hasten.toml loop --corner C` or `make loop` at tt) puts every leaf block on transistors around the co-simulated RTL. It first measures a band table on the analog top through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the bands at fine 128 that a bisection needs to find the band nearest 800 MHz, band 0 and that band's neighbours, then five fine codes in that band) and interpolates the preset fine code for 800 MHz. Each band runs in a transient of its own from the last time point of a 60 ns run of band 0, so that no bottom plate of the bank is read while it settles from a band change (doc/notes/band-table-settling.md), and the bench prints the table's CPU minutes as table_cpu_minutes. benches/band_table.py holds the table decks, benches/loop.py the runs, and benches/loop_figures.py the figures read from their waveforms.

The whole loop on transistors, from the preset codes and the 300 ps step through lock and the 60-cycle TIE window, takes about 160 reference cycles, which ran past 80 CPU minutes a corner on the hosts of late 2026 (doc/notes/loop-two-runs.md). The bench therefore makes the two runs that the specification allows in its place, and each figure it prints says which run made it.

* The run started in lock is on transistors. Its logic is benches/hasten_ctrl_cosim_locked.sv, the RTL under a wrapper that runs it on fast clocks of the deck (a 420 ps reference and fmon at N/8 of it) until 105 ns. On them it is reset, gets the same CODES and CTRL writes as in the other decks and walks the preset ladder to LOCK on a sign pattern in runs of two, which leaves the integrator on the preset fine code. Until then the analog top sees the preset codes and bias_en high, and the bias block's enable buffer is driven from the supply, so that the bias is on at the operating point as it is in a loop that has been locked for a while. At 105 ns, in a low phase of the deck's reference, the logic takes the deck's reference and fmon and stays in LOCK on the sign pattern. The run pauses two and a half cycles before reference edge 9 and moves the reference in two halves as the whole run does (below), so that at edge 9 the divided clock sits at the detector's decision point that the detector fit gives (detector_offset_ps). From edge 9 on the detector's sign drives the logic for the 60-cycle window. The run starts at the preset fine code of the table, and at that pause it prints the DCO's frequency there from the divided clock's last four periods (start_frequency_mhz). The block fits start before the tables and run beside them and the run in lock, which waits at its first pause for the detector fit alone.
* The settling run is the loop model from the preset codes and the 300 ps step (model/agreement.py), on the behavioural oscillator and dividers fitted at the corner to its own block simulations, with the model's frequency offset set so that its locked integrator matches the transistor run's. It gives the lock and the cycles to lock.

locked is 1 only if the settling run reaches and holds lock and the transistor run holds lock from the handover to the end of its window, with N output edges in every divided period of the window, every clear sign of the detector right, every sign corrected the right way, and signs of both kinds in the first ten cycles. A sign is clear where the phase error at the detector's inputs lies more than 10 ps from the point at which the run's own signs split over the window (the split that misreads the fewest, in_lock_decision_ps), and it is right where it calls the divided clock early exactly when the error lies below that point. That point lay within 5 ps of the detector bench's at tt and ss in the clean-clone run of a63e462 but 15.7 ps from it at ff (3.9 against -11.8 ps), so the bench's point is used only to aim the closing edge. A sign is corrected the right way where the fine code that the logic sets on the next falling edge lies above the integrator after an early sign and not above it after a late one, since in the tracking gear (Kp of 1) the logic sets floor(I) + 1 after an early sign (a slower DCO) and floor(I) after a late one. tie_pp_ps, tie_cycles and power_mw are read over the window of the transistor run, the 60 cycles about the reference edges from the one where the loop closed. The bench prints these with the counts of signs and errors (in_lock_*), the phase error at the closing edge, the frequency at the first pause, the preset codes, the settling run's lock cycles (settling_lock_cycles), the simulated time and the CPU minutes. It does not print settle_error_pct, because the settling after the step is not run on transistors, so model_agreement is judged only by the whole run (`make loop-whole`).

The whole run stays a make target (`make loop-whole`, `python3 benches/loop.py --whole` with signoff's environment). It is one transistor pass from the preset codes at N = 16, and it runs ngspice as a shared library (benches/ngshared.py) so that it can pause, alter a source and resume. The reference is a PULSE source, and the logic starts as in the other decks: reset, CODES, then CTRL with preset and a BIAS_SETTLE of 32 cycles. The run first pauses two and a half cycles before the first reference edge that ACQUIRE samples. There it checks from the recorded state when BIAS_SETTLE began, measures the delay of the kit buffer that drives the detector's reference input from the last reference edge, predicts the divided clock's edge nearest the buffered reference edge from its last four periods, and works out the shift of the reference (within half a period) that leaves the divided clock 300 ps late at the detector's inputs. The buffer takes about 130 ps at tt and 200 ps at ss, which a step set at the source would lose. The shift is made in two halves, one in each of the two low phases before the edge, by altering the PULSE delay while the run is paused, so no reference edge is cut short. The second half is corrected with a fresh prediction at its own pause, because the DCO can still be drifting slightly.

In the whole run a breakpoint on the recorded lock then pauses the run where lock first rises. The TIE window starts there and lasts 60 reference cycles, and the run ends with it. locked is 1 only if lock stays high through the whole window. tie_cycles counts the rising reference edges at the detector inside the window at which the logic's lock output was high (`loop_figures.tie_cycles`). The sequencer moves lock on the falling edge, so each rising edge reads it settled. A window that lock leaves for five edges gives 55, and one cut short by the end of the run counts only the edges it holds. The whole run prints the figures of the rows (locked, tie_pp_ps, tie_cycles, power_mw) and lock_cycles, the start phase error at the detector's inputs (start_phase_error_ps, and the run fails if it is more than 10 ps from 300 ps), the preset codes, the final integrator and the locked integrator (its time average over the window), the simulated time and the CPU minutes of the transistor part. Beside the transistor pass it measures the fine DAC's bit weights and the detector's decision point and latency, and after it runs the loop model from the same codes and step and prints settle_error_pct (the model page describes both). The model's passes record the band bus, and a pass that reads a band that was not measured fails the comparison. A run that never locks ends 250 cycles after the step, and its TIE is taken over the last 60 cycles, where one can be found. While either form runs, the bench writes the simulated time, the sequencer's state, lock and the fine code every 0.2 us of simulated time to progress.txt in its run folder, read from ngspice's status callback, and `make loop` shows that file until signoff prints the figures.

Both forms take 50 steps a DCO cycle. `make loop-steps` runs the whole run at tt and then the same run with a marker that holds 200 steps a DCO cycle from the first sample of ACQUIRE on, so the two are the same run up to that edge. The finer run takes its step from there rather than from lock, because the time step moves the ring's frequency by about 0.1 % (a few LSB), which a locked loop sees as a frequency step and loses lock over.
