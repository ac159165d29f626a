# Clock path

The clock path takes the two DCO taps to the loop and the output. The outp tap clocks a TSPC
divide-by-2 (div2), whose q clocks a Johnson counter that divides by 6, 7 or 8 (div678). The
counter's output is the divided clock that the detector (bbpd) compares with the reference. The
outn tap clocks the prescaler, three TSPC divide-by-2 stages whose output fmon clocks the monitor.
Both taps also drive the output buffer, which turns the pair into one clock on the 200 fF spine.
Every block is drawn from 1.8 V kit transistors without standard cells.

| Block | Ports | Function |
|---|---|---|
| div2 | vdd vss clk q qb | TSPC toggle flop, 300 MHz to 1.6 GHz at clk |
| div678 | vdd vss clk s0 s1 out | divides clk by 6, 7 or 8 for s1 s0 = 00, 01, 10 (11 also gives 8) |
| prescaler | vdd vss clk fmon | divides clk by 8 |
| bbpd | vdd vss ref div sign | sign = 1 when the rising edge of div comes before that of ref |
| outbuf | vdd vss inp inn clk_out | differential to single-ended, drives the spine |

## Dividers

div2 is the nine-transistor TSPC flop with its third-stage output fed back to its input. Because a
toggle never holds a 1 at the third stage across an edge, the known TSPC output glitch can't occur
here. The clocked devices are 1 to 1.5 um wide, which divides 1.6 GHz at ss with margin. The
dynamic nodes hold for half a period at 300 MHz. Two inverters after the feedback node keep the
counter's load off it.

div678 uses static master-slave flops with clocked keepers. The counter runs at up to 800 MHz,
where static flops have slack, and they hold a state for any length of time. A TSPC flop that keeps
a 1 would glitch its output on every edge, which matters here because out feeds the detector. The
four flops form a Johnson ring whose feedback d0 = !(q2 e2 + q3 e3) sets the modulus, with
e2 = !s1 and e3 = s0 + s1. Dividing by 6 uses q2 alone, by 8 q3 alone, and by 7 both. The block has
no reset, and a plain Johnson ring can hold a second cycle (010/101 at 6, a second eight-state cycle
at 8). The gate d2 = q1 (q0 + q2) removes both. An enumeration of all 16 states for each modulus
and a one-off transient from forced states 0100, 1010, 0101, 1011 and 0110 at tt both showed the
ring reaching its main cycle within two output periods.

The output is q1 through two inverters. q1 loads nothing else, and its rising edge comes from the
slave gate of one flop on the rising clock at every modulus, so the delay to the detector does not
depend on the modulus (the div bench measures the spread as 0 to 0.01 ps).

The prescaler repeats div2's stage three times with smaller devices in the later stages (0.8 and
0.4 GHz at most), each stage clocked through one inverter from the previous feedback node.

## Detector

The sampler is a TSPC flop clocked by the buffered reference (rc) with the buffered divided clock
(dc) as data. It does not sample at the clock edge. A late div edge can still stop the evaluate
stack until sy has fallen to the trip point of the third stage, so the decision point lies about
40 ps after the edge at tt. The div path therefore repeats that discharge in a two-device stack of
its own, which moves the decision point to within 2.5 ps of zero skew at every corner and at both
crossings (see the note on the sampling offset). The first inverters on ref and div are equal, so
both pins present the same load.

The retiming flop is a static master-slave flop clocked by a delayed reference. Four long-channel
inverters (pfet 1.26/0.5 um, nfet 0.42/0.5 um) loaded with 1.5 x 1 um gate capacitors delay it by
1.55 ns at tt, 2.2 ns at ss and 1.1 ns at ff, so sign changes once a reference cycle, after the
sampler has settled, and is held until the next retiming edge. The logic takes it on the falling
reference edge.

## Output buffer

Each tap drives an inverter (0.75/1.5 um). A weak cross-coupled pair between the two inverter
outputs pulls their crossings together, so the duty cycle follows the differential crossing. One
side then drives three inverters tapered by about 3.5 (1/2.4, 3.5/8.4 and 10/26 um), and the other
side carries a dummy gate of the same size as the first. The last stage gives 88 ps edges into the
spine at ss, against the 120 ps target.

## Loads on the taps

The effective input capacitance is the charge drawn on a rising edge divided by the supply,
measured at tt and 800 MHz with the block running.

| Pin | Capacitance |
|---|---|
| div2 clk | 5.2 fF |
| prescaler clk | 5.2 fF |
| outbuf inp, inn | 2.9 fF each |

Each tap therefore sees 8.1 fF of block inputs plus the wire of the analog top.

## Testbenches

Every bench drives its block through real buffers. The clocks come from a pulse source through a
pre-driver and an inverter of the DCO's tap size (1.5/3 um) with 9 fF of tap wire, and ref, div,
s0 and s1 come through sky130_fd_sc_hd__buf_2 as in the analog top. div2 drives div678 and div678
drives a detector, with the analog top's wires on q and out. fmon and sign each drive a
sky130_fd_sc_hd__buf_2, and the buffer drives 200 fF of cap_mim_m3_1.

| Bench | Method |
|---|---|
| prescaler | One run per input frequency (300, 600, 800, 900, 1200 and 1600 MHz). After 16 periods, rising edges are counted over exactly 64 input periods whose ends lie midway between edges, and fmon edges over the same window moved by the prescaler delay modulo one period. Every window must hold 64 and 8 edges. Power over the 800 MHz window. |
| div | Each modulus at 300 MHz, 800 MHz and 1.6 GHz. After two output periods, three periods are checked against 2M input periods each, and a missing edge counts as wrong. The spread of the delay over the moduli comes from the 800 MHz cases. A last run at 800 MHz and divide by 8 with 75 steps a period gives the delay from the rising clk edge to the rising out edge (clk to q modulo one input period plus q to out modulo two) and the power of div2 and div678 together. |
| bbpd | 32 reference cycles, each with its own skew of div, alternately early and late: 0.5 to 20 ps at a 10 ns period with a 5 ps step, then 50 ps to 5 ns at 20 ns with a 10 ps step. A cycle is right when sign is at the right rail 3 ns after the ref edge and still there just before the next one, and the sampler sits at a rail at the retiming edge. The window is the smallest tested skew above every wrong one, the valid time the last moment sign was on the wrong side of 10 % or 90 % of the supply, over skews of 10 ps and more. |
| outbuf | 800 MHz, duty at half supply and 20-80 % edges measured on the tenth cycle. |

The counting and timing are done with ngspice's own vector commands in each deck, so no script
runs after them. On this machine, with other simulations running, the div bench took 88 to 131 CPU
seconds a corner, bbpd about 50, prescaler about 15 and outbuf 2. tests/test_clock_benches.py runs each deck at tt on a known case: a prescaler
that divides by 4 (48 miscounts), a prescaler with fmon tied low, crossed select pins on the
counter, no clock on the divider, an inverted detector output (20 wrong signs) and a known
waveform on the buffer output (42 % duty, 60 ps rise, 30 ps fall).

## Results

Schematic figures, from `signoff sim signoff/hasten.toml BENCH --corner CORNER`. The last two
columns are the crossings, run with `--corner ss --at temp=-40` and
`--corner ff --at temp=125 --at vdd=1.71`.

| Figure | Target | tt | ss | ff | ss, -40 C | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|---|
| prescaler.miscounts | 0 | 0 | 0 | 0 | 0 | 0 |
| prescaler.prescaler_power_mw | 0.6 | 0.047 | 0.044 | 0.049 | 0.041 | 0.045 |
| div.div_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| div.div_power_mw | 0.8 | 0.117 | 0.108 | 0.127 | 0.102 | 0.113 |
| div.div_delay_ps | | 518 | 676 | 410 | 674 | 492 |
| bbpd.bbpd_window_ps | 10 | 1 | 1 | 3 | 1 | 2 |
| bbpd.bbpd_valid_ns | 3 | 1.74 | 2.47 | 1.28 | 2.12 | 1.81 |
| bbpd.bbpd_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| bbpd.bbpd_power_mw | 0.1 | 0.022 | 0.021 | 0.024 | 0.019 | 0.023 |
| outbuf.outbuf_duty_pct | 45 to 55 | 50.6 | 51.4 | 50.0 | 49.9 | 51.0 |
| outbuf.outbuf_edge_ps | 120 | 68 | 88 | 51 | 98 | 60 |
| outbuf.outbuf_power_mw | 1.5 | 0.84 | 0.83 | 0.84 | 0.81 | 0.72 |

The window is resolved only to the tested skews (0.5, 1, 2, 3, 5, 7 and 10 ps). The detector's
decision point also moves by 1 to 2 ps with the previous cycle's decision, because the node between
the evaluate devices is recharged only through the data device, and the bench includes that effect.
These figures have no device mismatch. The bbpd_mismatch bench measures the decision point and
window of 12 mismatch samples at tt (doc/notes/detector-mismatch.md).
