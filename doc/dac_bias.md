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

The core is a beta multiplier with K = 4. Its NMOS pair (W 32, L 1, the wide side four copies of
the diode) runs in weak inversion at about 6 uA, set by two res_high_po unit segments (8 kOhm), and
its PMOS mirror is W 8, L 2. A plain constant-gm current was not used as the output, because its
current goes as 1/(mu R^2): times the DAC's poly load it rises 24 % from tt to ss at 125 C, which
would put the top code above the 1.71 V supply (doc/notes/bias-span-temperature.md).

Instead a low-Vt level shift sits on the core's NMOS gate, and a low-Vt follower at about seven times its
current density copies that gate, less a small PTAT step, onto ten unit segments (40 kOhm). The
follower's 10 uA passes a low-Vt PMOS mirror (W 32, L 2) to an NMOS mirror of four copies (W 4, L 2),
so ibias sinks 41 uA at tt. The unit segment is W 1.41, L 16 (4 kOhm). The DAC's load is
res_high_po of the same width, so vtune does not follow the resistor's corner, and it falls 6 to 7 %
from tt to ss at 125 C, where the DAC has the least headroom. The four copies charge the DAC's
mirror bus quickly.

| Device | Size (W/L, um) | Reason |
|---|---|---|
| core NMOS | 32/1, one diode and four copies | weak inversion, K = 4, sets the output's slope with temperature, and L 1 halves the gate on ngate, so the core settles sooner after start-up |
| core PMOS | 8/2, diode and copy | long, so the mirror ignores the supply |
| level shift, follower (low Vt) | 8/2 and 2/2 | the follower's sevenfold density adds the PTAT step |
| output mirrors | PMOS low Vt 32/2, NMOS 4/2 times four | close mirrors with 0.7 V left to the follower |
| start-up sense (low Vt) | 4/0.5 | releases the injector once ngate passes about 0.4 V |
| start-up pull-up | 0.42/16 | under 1 uA while the core runs |
| bus hold | 0.42/16 | holds the DAC's mirror bus near its threshold while disabled, 1.9 to 5.4 uA |

en low pulls every bias node to its off rail through minimum switches and clears the start-up node.
A weak NMOS then sinks 1.9 to 5.4 uA from ibias, so the DAC's reference diode holds its mirror bus
0.2 to 0.3 V above its working level rather than at vdd. At enable the bus has only that much left to
fall, and the units and the cascode bias start conducting with the bias block itself
(doc/notes/fine-path-startup.md). When en rises, a weak pull-up lifts the start node, and an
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

The cascodes' gate vcas sits one replica gate drop below a 0.5 V step from vdd. A tap of 8 units
on the mirror bus feeds an NMOS mirror that draws 15.6 uA through the 32 kOhm step resistor and the
replica, so vcas follows the bus within a few tens of ns at enable. It has to arrive before the bus
settles, because while the cascodes are off the summing node, the dump node and the unit drains
charge towards vdd, and when vcas then falls they dump that charge into vtune and drag the bus below
its working level through the units' gate-drain capacitance. With the earlier 3.9 uA tap and a
1 pF bypass on vcas this gave a 20 LSB overshoot of vtune at enable.

| Device | Size (W/L, um) | Reason |
|---|---|---|
| unit source | 1.28/3.66, in groups of m = mult | one LSB of 0.98 uA, matched for the DNL |
| reference diode | 42 units | 0.98 uA a unit from the bias block's 41 uA |
| tap | 8 units, 7.8 uA | cascode bias current, twice the earlier tap so that vcas arrives before the bus settles |
| tap diode and its two copies | 2/4 | long, so that the copies follow within 1 % |
| step resistor | res_high_po 1.41/135, 32 kOhm | 0.5 V at 15.6 uA, tracking the load as the LSB does |
| replica | 8/0.2 | a tenth of the cascode, near its current density at mid-scale |
| vcas bypass | 3/3, about 75 fF | holds vcas through code steps without slowing it at enable |
| cascode, dump cascode | 80/0.2, 56/0.2 | Vds(sat) near 0.11 V at mid-scale, one drain junction on vtune |
| load | res_high_po 1.41/19.6, 4.7 kOhm | the bias block's material, so the LSB tracks |

An earlier cut with 63 unary cells of 4 LSB held about 1060 transistors and made the closed-loop
transistor run impossibly slow (doc/notes/dac-device-count.md and doc/notes/loop-run-time.md). The
start-up changes kept the count at 226 transistors, and the bias block gained one device.

## Start-up

The transistor loop starts from preset codes once BIAS_SETTLE ends, and BIAS_SETTLE is at least 32
reference cycles (0.64 us), so the fine path must bring vtune, and the DCO with it, within one LSB
of their final values before then at every corner. The settle bench (benches/settle.sp) runs the
bias block, the fine DAC and dco_core (its extracted layout since c7beb48) with the analog top's
wire loads, the taps loaded by 8 fF
MIMs (the charge that the divider, prescaler and output buffer draw at 800 MHz), and bias_en and the
codes through kit buffers. bias_en rises at 20 ns with the band and fine codes held at the setting
nearest 800 MHz with a fine code near mid-range, read from the DCO bench at each corner (band 6 and
fine 140 at tt, band 1 and 182 at ss, band 15 and 153 at ff). Those settings were read on the schematic core; on the extracted core they run at 768, 777.3 and
711.6 MHz at tt, ss and ff (final_mhz in the clean-clone CI run of c7beb48), so the bench no longer
sits nearest 800 MHz at ff, and signoff/pending lists it (settle_codes_extracted). At 1.1 us the fine code steps up by
8, which gives the bench its own LSB in volts and in MHz.

benches/settle_post.py takes the final values from the 0.3 us before the step. vtune is averaged
over one ring period, and vtune_settle_us is the last time it is more than one LSB from its final
value. The frequency is counted over windows of at least 50 ns, and dco_settle_us is the end of the
last window more than one LSB from the final frequency. drift_lsb is the change of the mean
frequency between the 0.3 us before the final window and the final window, in LSB, which shows
whether the final value was final. Both times are counted from the bias_en edge at the logic's side.

| Row | Figure | Limit |
|---|---|---|
| fine_path_settle | settle.vtune_settle_us | at most 0.64 us |
| dco_settle | settle.dco_settle_us | at most 0.64 us |
| dco_final_drift | settle.drift_lsb | at most 0.5 LSB |

Schematic with wire loads. The runs after are `signoff sim signoff/hasten.toml settle --corner
tt,ss,ff -j 3 --out build/final/settle`. The runs before are the same bench, without the bank
plates' .ic that the old bank does not need, in a copy of commit a463417, as `signoff sim
signoff/hasten.toml settle --corner C --at band=B --at fine=F` with the codes that the loop bench
used there (band 6 and fine 158 at tt, band 1 and 209 at ss, band 15 and 156 at ff).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| vtune_settle_us | 0.398 | 0.212 | 0.530 | 0.274 | 0.316 | 0.170 |
| dco_settle_us | 0.562 | 0.240 | 0.783 | 0.300 | 0.370 | 0.199 |
| drift_lsb | 0.73 | 0.003 | 2.57 | 0.006 | 0.23 | 0.011 |
| lsb_mv | 3.202 | 3.132 | 2.835 | 2.838 | 3.439 | 3.371 |
| lsb_mhz | 0.266 | 0.273 | 0.279 | 0.313 | 0.220 | 0.220 |
| final_mhz | 800.8 | 797.1 | 802.9 | 796.5 | 799.3 | 797.8 |
| largest overshoot of the period-averaged vtune (mV), read from the same runs' waveforms | 63.6 | 0.04 | 58.4 | 0.04 | 67.3 | 0.05 |

Before, the frequency was still creeping through the final window (drift_lsb up to 2.6), so its
dco_settle_us understates the real time, and vtune overshot at enable. After, both times are under
0.31 us at every corner, vtune rises without overshoot, and the frequency does not move by more than
0.011 LSB between the two windows. A run takes about 6 CPU minutes a corner (three corners at once
in 17.9 CPU minutes).

The settle bench was also run once at three corner crossings, outside CI, with `make -j 3
crossings-settle` (folders under build/crossings), each with the codes nearest 800 MHz there, found
from scratch runs of dco_core alone at a band sweep. The third crossing, ff at -40 C and 1.89 V, is
the ff corner itself and repeats its figures.

| Crossing | Codes | vtune_settle_us | dco_settle_us | drift_lsb | lsb_mv | lsb_mhz | final_mhz |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | band 1, fine 175 | 0.306 | 0.334 | 0.004 | 3.333 | 0.353 | 795.8 |
| ff, 125 C, 1.71 V | band 8, fine 133 | 0.220 | 0.247 | 0.001 | 2.739 | 0.253 | 800.3 |
| ff, -40 C, 1.89 V | band 15, fine 153 | 0.170 | 0.199 | 0.011 | 3.371 | 0.220 | 797.8 |

The slowest is ss at -40 C, where the bias core takes longest to reach its working point after the
start-up injector lets go. The three runs took 17.9 CPU minutes together.

## Figures

Schematic, with the DAC and the bias of this section. The runs before the start-up changes were
made on commit a463417 (`signoff sim signoff/hasten.toml bias --corner tt`, `... bias --corner
ss`, `... bias --corner ff --out build/before/bias`, and `... dac --corner tt,ss,ff -j 1 --out
build/before/dac`, which also ran the eight mismatch samples). The runs after are `signoff sim
signoff/hasten.toml bias --corner tt,ss,ff -j 3 --out build/final/bias`, `... dac --corner tt,ss,ff
--samples 0 -j 3 --out build/final/dac` and `... dac --corner tt --samples 8 -j 3 --out
build/final/dac_samples`.

Bias bench: en rises at 1 us through a kit buffer, with the fine DAC at code 128 as the load. The
settling time runs from the enable edge to the last time that ibias, or vtune, is more than 1 % from
its final value. ibias is read as the mean of each pair of time steps, because trap integration
leaves the ammeter's current ringing at half the step rate (doc/notes/bias-bench-ammeter-ringing.md).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ibias_ua | 42.1 | 41.2 | 32.4 | 31.5 | 54.0 | 52.9 |
| bias_settle_us (bias_settle, at most 0.5) | 0.159 | 0.104 | 0.170 | 0.122 | 0.233 | 0.094 |
| vtune_settle_us, within 1 % | 0.351 | 0.176 | 0.454 | 0.222 | 0.277 | 0.138 |
| ibias_off_before_ua (the hold's current after) | 8e-6 | 3.26 | 3e-4 | 1.91 | 7e-6 | 5.42 |
| bias_power_mw | 0.062 | 0.060 | 0.051 | 0.050 | 0.076 | 0.075 |

Scratch runs of the old bias bench at the crossings, before these changes, gave settling times of
0.37 us at ss, -40 C and 1.71 V, 0.16 us at ss, -40 C and 1.89 V, and 0.14 and 0.12 us at ff and
125 C with 1.71 and 1.89 V.

DAC bench, with the DCO core as the load and its ring running. The transfer comes from a DC sweep
of the 256 codes. tau_ns is the largest of three fitted time constants, (t90 - t50)/ln 5 on vtune
averaged over one ring period, for the steps 127 to 128, 128 to 0 and 0 to 255. It leaves out the
decode delay, which t63_ns, the 63 % time of the full-scale rise from the MSB's edge at the DAC pin,
includes.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| vtune_lo_v | 0.607 | 0.607 | 0.576 | 0.575 | 0.638 | 0.638 |
| vtune_hi_v | 1.416 | 1.399 | 1.317 | 1.300 | 1.508 | 1.492 |
| lsb_mv | 3.17 | 3.11 | 2.91 | 2.84 | 3.41 | 3.35 |
| tau_ns (tail_rc, at most 1.6) | 1.09 | 1.07 | 1.44 | 1.28 | 0.98 | 0.94 |
| t63_ns | 1.36 | 1.41 | 1.73 | 1.80 | 1.10 | 1.15 |
| dnl_lsb, nominal | 0.14 | 0.10 | 0.14 | 0.11 | 0.13 | 0.10 |
| dnl_lsb, worst of 8 samples at tt (fine_dac_dnl, at most 0.5) | 0.247 | 0.230 | | | | |
| inl_lsb, nominal | 2.4 | 1.8 | 2.8 | 2.1 | 2.2 | 1.7 |
| dac_power_mw | 0.707 | 0.716 | 0.521 | 0.527 | 0.945 | 0.959 |

The DNL meets the specification's 0.5 LSB, and the worst of the eight samples sits inside the
0.25 LSB design target. At a major carry a 16 LSB cell replaces 15 LSB of binary cells, so the step
spreads by the square root of 31 unit sigmas. The power is 0.2 mW above the 0.5 mW planned, the
price of the lower output resistance, and the doubled cascode bias added 0.01 mW. The bias draws
0.06 mW of the 0.15 mW planned. The smaller bypass on vcas made the slow corner's time constant
shorter. A mismatch sample runs the DC sweep alone, so it takes about half a minute to a minute.
