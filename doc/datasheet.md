# hasten-lock datasheet

hasten-lock makes the 600, 700 or 800 MHz core clock of a many-core accelerator from a 50 MHz
reference. It is a bang-bang digital PLL on SKY130 at 1.8 V: a ring DCO tuned coarsely by a switched
MIM bank and finely by an 8-bit current DAC, a TSPC detector, a TSPC and counter divider, and
SystemVerilog control logic at 50 MHz. This page gives the interface and the measured figures.
Each block's own page explains its design (dco.md, dac_bias.md, clock_path.md, logic.md).

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.8 V +-5 % |
| Temperature | -40 to 125 C |
| Reference | 50 MHz |
| Output | 600, 700 or 800 MHz (N = 12, 14, 16) into a 200 fF clock spine |

## Analog top (hasten_analog)

| Pin | Dir | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V analog supply and ground |
| ref | in | 50 MHz reference |
| bias_en | in | bias enable from the logic |
| band0 to band4 | in | coarse code, a higher code is slower |
| fine0 to fine7 | in | fine code, a higher code is slower |
| nsel0, nsel1 | in | divider select, 00/01/10 give N = 12/14/16 |
| sign | out | detector sign, 1 when the divided clock is early |
| fmon | out | DCO divided by 8, for the monitor |
| clk_out | out | the core clock |

Every logic input enters through a sky130_fd_sc_hd__buf_2 inside the top. The control logic, its
ports and its registers are described in logic.md.

## Block budgets and measured figures

The figures are from the block benches at tt unless a corner is named, all from the clean-clone
sign-off run named in the README. The DCO core is its extracted layout in every bench; the other
blocks are schematics with the analog top's wire loads. Each block page names the
command that made its figures.

| Block | Budget | Measured |
|---|---|---|
| DCO core (extracted) | 7.5 mW | 6.5 mW near 800 MHz (4.6 at ss, 8.6 at ff), 339 MHz to 1.20 GHz at tt, least band overlap 43.6 % (33.4 % at ss) as a share of the smaller fine range of each pair, fine gain near 800 MHz 0.31 MHz per LSB (0.38 at ss, 0.25 at ff), within one fine LSB of its final frequency 0.24 us after bias enable (0.30 us at ss) |
| Fine DAC | 0.5 mW, DNL 0.25 LSB target | 0.72 mW, vtune 0.61 to 1.40 V, tau 1.16 ns into the extracted core (1.30 at ss), DNL 0.10 LSB nominal and 0.23 LSB worst of 8 mismatch samples, within one LSB 0.21 us after bias enable (0.27 us at ss) |
| Bias | 0.15 mW, settles within 0.5 us | 0.060 mW, ibias 41 uA, settles in 0.10 us (0.12 us at ss), 3.3 uA while disabled (the mirror bus hold) |
| Dividers (div2 and div678) | 0.8 mW | 0.117 mW at 800 MHz, no wrong period from 300 MHz to 1.6 GHz at tt, ss and ff |
| Prescaler | 0.6 mW | 0.047 mW at 800 MHz, no miscount from 300 MHz to 1.6 GHz at tt, ss and ff |
| Detector | 0.1 mW, window 10 ps | 0.022 mW, window 1 ps (3 ps at ff), sign valid 1.74 ns after ref (2.47 ns at ss); over 12 mismatch samples at tt a window of 0.47 to 1.01 ps about each sample's own decision point, which lies between -12.8 and +8.3 ps (sigma 6.3 ps, so mean and 3 sigma reach -21.0 ps against the project's 10 ps bar) |
| Output buffer | 1.5 mW, duty 45 to 55 %, edges 120 ps | 0.84 mW, duty 50.6 %, 68 ps edges (88 ps at ss) |

## DCO core layout

The DCO core (dco_core) is drawn in Magic, as dco.md describes under Layout. These figures are from
the extracted layout, from `signoff run signoff/dco_core.toml` inside the clean-clone CI run of
c7beb48 (area, wiring and top band; SIGNOFF PASS) and from `signoff extract signoff/dco_core.toml
dco_core` on the same layout (the split by net).

| Figure | Value |
|---|---|
| Area | 9807.0 um2 (140.2 x 69.9 um) |
| Wiring capacitance of every net | 1134.9 fF, of which 85.5 to 85.9 fF on each ring node and 46.6 fF on vtune |
| Top band, band 0 with vtune at 0.6 V, core alone | 1196.8 MHz at tt, 922.7 MHz at ss, 1492.2 MHz at ff |

## Closed loop

In the same run the whole loop on transistors, the DCO core extracted and the logic co-simulated,
locked at N = 16 from preset codes with a 300 ps phase error at tt, ss and ff, 62.5, 63.5 and 96.5
reference cycles after the step. Over the 60 cycles after lock the peak-to-peak TIE was 27.6, 35.4
and 24.4 ps and the analog supply drew 8.22 mW at tt (6.31 and 10.92 mW at ss and ff), the 200 fF
spine included.
These are noiseless runs, so the TIE is the limit cycle alone and no random jitter.

Since a1baf3e CI makes the specification's two runs in place of that whole run (doc/cosim.md). In
the clean-clone CI run of 5197e74 the transistor run started in lock (extracted core, the other
blocks' schematics, the RTL co-simulated) held lock through its 60-cycle window at tt, ss and ff with no count, sign or correction error, a peak-to-peak TIE of 27.3, 36.7
and 29.7 ps and 8.22 mW at tt (6.31 and 10.92 mW at ss and ff), and the settling run on the fitted
model locked 65.5, 67.5 and 64.5 cycles after the step; the loop bench printed locked = 1 at every
corner.

The power row (loop.power_mw) covers the analog top alone: every analog block, the output buffer
and its 200 fF spine. The control logic's supply is not in it. The logic's own figure comes from its
OpenROAD flow, in the next section.

## Control logic

The control logic (hasten_ctrl) goes through the kit's stock OpenROAD flow on sky130hd by
`python3 flow/run.py`, with clk_ref at 20 ns, clk_mon at 8 ns and a 5 % derate, timed at ss (100 C,
1.60 V) and ff (-40 C, 1.95 V) with the extracted parasitics of the routed block. The figures below
are from `signoff sim signoff/hasten.toml flow --out build/sim-flow2` on 153cff9 (RTL through the
flow), which took 9.4 minutes wall beside two loop benches and 31.7 CPU minutes by the flow's own
logs.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | 0.442 ns | 2.685 ns |
| Worst hold slack | 0.269 ns | 0.094 ns |
| Power | 3.72 mW | 5.37 mW |

The routed block has no DRC, antenna or unrouted-net violation. It holds 3483 cells (taps and
fillers left out) in 31,401 um2. Setup is met at both corners: the worst path at each ends at the
output band[4] with its output delay, and the worst hold path at the reset pin of a flop of the
register block's integer-part sample, so the three flow rows are met. Setup had missed at the slow
corner on the half-cycle paths from falling-edge flops to the read port until every live value that
a read shows was sampled on the rising edge (doc/notes/flow-slow-corner-setup.md, attempts 4 to 6).
The power is OpenSTA's vectorless estimate with its default switching activities, not a simulated
workload, and 27 % of it is the clock network at either corner. It lies well above the 0.5 mW that the plan
budgeted for the logic.

## Loop model

The loop model (model.md) co-simulates the same RTL with a Verilog-A oscillator fitted at each corner
to that corner's band and fine tables, fine DAC bit weights and detector decision point. The figures
below come from the clean-clone CI run of commit 657d992, with the model fitted to the schematic
blocks at each corner (model.md, Results). The README's table holds the model rows of the later run
on the extracted core.

| Figure | tt | ss | ff |
|---|---|---|---|
| Cold start to lock, worst of N = 12, 14, 16 | 11.7 us | 11.6 us | 12.3 us |
| Relock after a 2 us dropout, worst of 144 cases | 1.47 us | 1.99 us | 1.65 us |
| Jitter-transfer bandwidth at 20 ps peak | 2.5 MHz | 3.9 MHz | 2.7 MHz |
| Monitor count error, no trim, windows in lock on target | 0 % | 0 % | 0 % |
| Windows to flag a 1.2 % deviation present from a window's start | 1 | 1 | 1 |
| DCO phase noise at 1 MHz (estimate) | -98.5 dBc/Hz | -94.1 dBc/Hz | -100.1 dBc/Hz |
| Random jitter, 10 kHz to 25 MHz (estimate) | 2.0 ps | 3.4 ps | 1.7 ps |

The model's monitor windows ran in lock with the DCO on its target, where the count is exact, and in
its flag runs the deviation is present from the first window. Off target the count is within one
edge of 128N (0.065 % at N = 12), a bound of the design that no run measures, and a deviation that
starts inside a window is flagged within two windows, as the logic bench shows (monitor.md).

The phase noise and random jitter are estimates from .noise at the cycle's bias points and the
impulse sensitivity function, shaped by the model's measured jitter transfer (phase_noise.md). The
largest source is the noise of the bias block and fine DAC on vtune.

The specification's rows, with the run that made each figure, are in the README's results table.
