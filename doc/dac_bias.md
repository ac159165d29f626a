# Bias and fine DAC

The fine path turns the 8-bit fine code into vtune, the gate voltage of the DCO's latch tail
devices. A constant-gm reference (bias) sinks the DAC's reference current, and the DAC steers unit
currents into a res_high_po load, so that vtune rises from about 0.6 V at code 0 to about 1.4 V at
code 255 at tt. A higher code gives a higher vtune and a slower DCO.

| Block | Ports |
|---|---|
| bias | vdd vss en ibias |
| fine_dac | vdd vss d0 d1 d2 d3 d4 d5 d6 d7 ibias vtune |

## Bias

The core is a beta multiplier with K = 4. Its NMOS pair (W 32, L 2, the wide side four copies of
the diode) runs in weak inversion at about 6 uA, set by two res_high_po unit segments (8 kOhm), and
its PMOS mirror is W 8, L 2. A plain constant-gm current was not used as the output, because its
current goes as 1/(mu R^2): times the DAC's poly load it rises 24 % from tt to ss at 125 C, which
would put the top code above the 1.71 V supply (doc/notes/bias-span-temperature.md).

Instead a low-Vt level shift sits on the core's NMOS gate, and a low-Vt follower at about seven times its
current density copies that gate, less a small PTAT step, onto ten unit segments (40 kOhm). The
follower's 10 uA passes a low-Vt PMOS mirror (W 32, L 2) to an NMOS mirror of four copies (W 4, L 2),
so ibias sinks 42 uA at tt. The unit segment is W 1.41, L 16 (4 kOhm). The DAC's load is
res_high_po of the same width, so vtune does not follow the resistor's corner, and it falls 6 to 7 %
from tt to ss at 125 C, where the DAC has the least headroom. The four copies charge the DAC's
mirror bus quickly.

| Device | Size (W/L, um) | Reason |
|---|---|---|
| core NMOS | 32/2, one diode and four copies | weak inversion, K = 4, sets the output's slope with temperature |
| core PMOS | 8/2, diode and copy | long, so the mirror ignores the supply |
| level shift, follower (low Vt) | 8/2 and 2/2 | the follower's sevenfold density adds the PTAT step |
| output mirrors | PMOS low Vt 32/2, NMOS 4/2 times four | close mirrors with 0.7 V left to the follower |
| start-up sense (low Vt) | 4/0.5 | releases the injector once ngate passes about 0.4 V |
| start-up pull-up | 0.42/16 | under 1 uA while the core runs |

en low pulls every bias node to its off rail through minimum switches, which holds ibias at a few
nA, and clears the start-up node. When en rises, a weak pull-up lifts the start node, and an
injector pulls the PMOS gate down and the NMOS gate up until the low-Vt sense device on the NMOS
gate drops the start node again. An ordinary sense device left the injector on at ff and -40 C
(doc/notes/bias-startup-cold.md).

## Fine DAC

The DAC is segmented 4 + 4. The top four bits drive 15 unary cells of 16 LSB through a row and
column thermometer of our own gates, and the bottom four drive binary cells of 1, 2, 4 and 8 LSB,
which switch 45 to 75 ps after the unary cells so that a major carry overshoots briefly rather than
dips. Every current ratio is made from one PMOS unit (W 1.28, L 3.66), and a group of parallel units
is written as one kit instance with equal m and mult. The kit's mismatch model then treats it as
that many independent units, so ratios and their random mismatch are those of repeated devices,
while ngspice evaluates one device. The units drain into a summing node held by a shared cascode,
or into a dump node held by a second cascode, so vtune carries a single drain junction. Two
res_high_po segments from vdd give most of the 0.6 V pedestal and bring the output resistance down
to 3.2 kOhm, which keeps the time constant with the DCO's 200 to 230 fF of tail gates within
1.6 ns without a smoothing capacitor.

An earlier cut with 63 unary cells of 4 LSB held about 1060 transistors and made the closed-loop
transistor run impossibly slow (doc/notes/dac-device-count.md and doc/notes/loop-run-time.md).

## Figures

Schematic, with the DAC and the bias of this section. Bias bench
(`signoff sim signoff/hasten.toml bias --corner CORNER`): en rises at 1 us through a kit buffer,
with the fine DAC at code 128 as the load. The settling time runs from the enable edge to the last
time that ibias, or vtune, is more than 1 % from its final value.

| Figure | tt | ss | ff |
|---|---|---|---|
| ibias_ua | 42.1 | 32.4 | 54.0 |
| bias_settle_us | 0.16 | 0.17 | 0.23 |
| vtune_settle_us | 0.35 | 0.45 | 0.28 |
| ibias_off_before_ua, ibias_off_after_ua | 8e-6, 8e-4 | 3e-4, 1.3e-3 | 7e-6, 6e-4 |
| bias_power_mw | 0.062 | 0.051 | 0.076 |

Scratch runs of the same bench at the crossings gave settling times of 0.37 us at ss, -40 C and
1.71 V, 0.16 us at ss, -40 C and 1.89 V, and 0.14 and 0.12 us at ff and 125 C with 1.71 and 1.89 V.

DAC bench (`signoff sim signoff/hasten.toml dac --corner CORNER`, and `--samples 8` at tt), with
the DCO core as the load and its ring running. The transfer comes from a DC sweep of the 256 codes.
tau_ns is the largest of three fitted time constants, (t90 - t50)/ln 5 on vtune averaged over one
ring period, for the steps 127 to 128, 128 to 0 and 0 to 255. It leaves out the decode delay,
which t63_ns, the 63 % time of the full-scale rise from the MSB's edge at the DAC pin, includes.

| Figure | tt | ss | ff |
|---|---|---|---|
| vtune_lo_v, vtune_hi_v | 0.607, 1.416 | 0.576, 1.317 | 0.638, 1.508 |
| lsb_mv | 3.17 | 2.91 | 3.41 |
| tau_ns | 1.09 | 1.44 | 0.98 |
| t63_ns | 1.36 | 1.73 | 1.10 |
| dnl_lsb, nominal | 0.14 | 0.14 | 0.13 |
| dnl_lsb, worst of 8 samples | 0.247 | | |
| inl_lsb, nominal | 2.4 | 2.8 | 2.2 |
| dac_power_mw | 0.71 | 0.52 | 0.95 |

The DNL meets the specification's 0.5 LSB, and the worst of the eight samples sits just inside the
0.25 LSB design target. At a major carry a 16 LSB cell replaces 15 LSB of binary cells, so the step
spreads by the square root of 31 unit sigmas. The power is 0.2 mW above the 0.5 mW planned, the
price of the lower output resistance. The bias draws 0.06 mW of the 0.15 mW planned. A mismatch
sample runs the DC sweep alone, so it takes about half a minute, and the nominal run about 20 s at
tt and 80 s at ff.
