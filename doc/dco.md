# DCO

The DCO is a four-stage differential ring of dual-loop delay cells (Gao et al., A low-phase-noise ring oscillator with coarse and fine tuning in a standard CMOS process, Section 2.1). Each stage's NMOS primary inputs take the previous stage, and its PMOS secondary inputs take the stage before that, so they start pulling a node up about 45 degrees before its primary input lets go. Stage 0 takes stage 3's outputs crossed, which makes the loop inverting. A 5-bit binary bank of switched MIM units on each of the eight ring nodes sets the coarse band, and the gate voltage vtune of the latch's NMOS devices sets the frequency within a band. Both codes are delay codes: a higher band or a higher vtune gives a lower frequency.

| Block | Ports |
|---|---|
| dco_stage | vdd vss inp inn auxp auxn outp outn vtune |
| cap_bank | node vss b0 b1 b2 b3 b4 |
| dco_core | vdd vss vtune b0 b1 b2 b3 b4 outp outn |

## Delay cell

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| NM1, NM2 | nfet_01v8 | 4 / 0.15 | primary inputs |
| PM1, PM2 | pfet_01v8 | 10 / 0.15 | secondary inputs, from the stage before last |
| PM3, PM4 | pfet_01v8 | 2 / 0.3 | tuned latch |
| NM3, NM4 | nfet_03v3_nvt | 16 / 0.9 | in series with PM3/PM4, gates on vtune |
| PM5, PM6 | pfet_01v8 | 10 / 0.3 | fixed latch |

Eq. 2 of Gao et al. puts the frequency at (I_in/sqrt 2 + I_aux)/(I_in/sqrt 2 + I_latch) over R0 C_L. The secondary inputs carry the rising edges and set the top band, which must clear 880 MHz at ss with the wire loads, so PM1/PM2 are 2.5 times as wide as NM1/NM2 and both are at minimum length. At 0.3 um the input pair cost a fifth of the top band's speed. The latch devices run at 0.3 um and the tail devices at 0.9 um, since flicker noise sets the ring's close-in phase noise.

NM3/NM4 sit between each latch PMOS and its output, so they conduct only while that output is below vtune less a threshold (Eq. 3 of Gao et al.). Raising vtune widens that window and the latch holds each output longer against its input, which lowers the frequency (Eq. 6). With ordinary 1.8 V devices the turn-on fell inside the DAC's span and left a step in the tuning curve (see the note on a step in the DCO's tuning curve). The kit's native device has a threshold near zero, which moves turn-on below 0.6 V, so the curve is straight from 0.6 to 1.4 V. Its width of 16 um sets the fine range, and it is bounded by the capacitance that the DAC can drive.

The fixed latch PM5/PM6 keeps the ring differential. Without it the secondary inputs form a latch between stages two apart in common mode, and the ring oscillated with outp and outn in phase whenever the tuned latch was weak (see the note on DCO common-mode oscillation). It must grow with the secondary inputs, and at 10 um it holds the differential mode at every corner, band and vtune tried.

## Band bank

Each bank is built from one unit, a 2.45 x 2.45 um cap_mim_m3_1 of 13.5 fF (16.2 fF at the high MIM corner, 11.2 fF at the low one), repeated 1, 2, 4, 8 and 16 times for bits 0 to 4. The top plate faces the ring node and the bottom plate the bit's NMOS switch, whose gate is the bit, so a set bit adds its units and slows the ring.

Eq. 8 of Gao et al. gives the step between adjacent bands as ΔC = R0 C_L² (I_in/sqrt 2 + I_latch)/(I_in/sqrt 2 + I_aux) Δω. With Eq. 2 this is ΔC/C_L = Δω/ω, so one unit moves the frequency by its share of the node capacitance: 7.0 % at band 0 and 2.3 % at band 31 at tt. The unit was sized from the range that the corners need. The top band must clear 880 MHz at ss and the bottom band must reach 540 MHz at ff, 10 % beyond 800 and 600 MHz. The bank is smallest at ff, where the unit is 17 % smaller and each unit's switch adds its off-state junction in series, so the unit grew until ff's bottom band fell below 540 MHz. A larger unit widens the range and a smaller one narrows the steps, and 2.45 um leaves the least overlap at ss at 37 %.

The switch of each bit is 0.84 um wide for each of its units (0.84 to 13.44 um, L 0.15). A unit's switch then has 1.0 kOhm at tt and 1.7 kOhm at ss, so Ron*C is under 30 ps, a fifth of the stage delay at 800 MHz. Its off-state drain junction is 0.5 to 0.8 fF, a twentieth of the unit. Minimum switches, at 0.42 um, have 2.4 kOhm from their narrow width and made the step at the 7 to 8 carry stand out (see the note on the coarse bank step at the major carry).

An off bit's bottom plate carries the ring swing through its MIM, so it needs a DC level of its own. Each plate is tied to its ring node by a res_xhigh_po resistor, and the plate then sits at the node's mean, about 0.93 V, and swings from about 0.1 to 1.65 V at ss. No junction is forward-biased and no gate oxide sees more than the supply. Before the ties the plate floated. Its level was set by leakage against rectification at the switch's drain, which was forward-biased by 0.4 V at each low peak, and it crept for microseconds with the frequency following it (doc/notes/dco-bank-drift.md).

Every tie has about 600 kOhm for each unit of its bit, so each bit has the same time constant and loses the same share of its step through its tie while on. The tie must be large against a unit's 20 kOhm at 600 MHz, or an on bit's tie loads the node, and small enough that a plate that a band change turns off, starting at ground, reaches the node's mean within 100 ns. The two bounds are about 200 and 800 kOhm a unit, and cap_bank.spice gives the reasoning. At 600 kOhm the time constant is 6 to 12 ns over the corners, and a scratch run of dco_core at ss (bit 4 turned off at 400 MHz) had the plate within 2 mV of its final mean 60 ns after the change. For the first few cycles after a turn-off the plate still dips below ground at the low peaks, until the tie has lifted it. Half of each tie's substrate capacitance sits on its bottom plate, 1.3 fF for bit 0's 82 um tie and a few tenths of a fF a unit for the others, and each plate's drawn track, tab and switch drop add about the same wiring whatever the bit's unit count. Both sit in series with the MIM while the bit is off and weaken the small bits, so bits 0, 1 and 2 have larger units. Their sizes come from the DCO bench on the extracted core, which at first gave bits 0 and 1 only 0.88 and 0.95 of a unit's step and the least overlap 27.9 % at tt (doc/notes/extracted-band-weights.md).

| Device | Type | Size (um) | Reason |
|---|---|---|---|
| unit MIM, bits 3 and 4 | cap_mim_m3_1 | 2.45 x 2.45 | sets the range at ss and ff |
| unit MIM, bits 0, 1, 2 | cap_mim_m3_1 | 2.575 x 2.93, 2.48 x 2.615, 2.46 x 2.49 | makes up for the plate's wiring and the tie's substrate capacitance; taller, since the plate spacings hold each sheet's width |
| switch, bit b | nfet_01v8 | 0.84 x 2^b / 0.15 | Ron*C under 30 ps, junction a twentieth of the unit |
| tie, bits 0 to 3 | res_xhigh_po | W 0.35, L 82.43, 41.19, 20.61, 10.29 | 607, 304, 152, 76 kOhm at tt, about 600 kOhm a unit |
| tie, bit 4 | res_xhigh_po | W 0.69, L 11.99 | 38 kOhm, wider so that it is no shorter than bit 3's, since a short tie reaches the model's negative region at a lower voltage |

The kit's res_xhigh_po model has a voltage coefficient that turns the resistance negative far outside the rails, about 90 V across bit 4's tie. A transient's operating point found such a point in three of the first runs, with a plate at 150 V and a ring node held below ground, so every deck that runs the core starts the 40 plates at 0.9 V with .ic (doc/notes/xhigh-po-operating-point.md).

## Core

dco_core holds the four stages, the eight banks and the taps. outp comes from an inverter on ring3n and outn from one on ring3p (n 2 um, p 4 um, L 0.15). Each drives the divider or the prescaler, the output buffer and 60 um of wire with 20 to 80 % edges of 55 to 70 ps at tt. The same inverter sits on the six other ring nodes with its output open, so every node carries the same load. The band bits reach the eight banks unbuffered, since they change only during the band search.

Before the core was drawn, every ring node carried an estimated wire load of 68 fF (450 um of met1 and met2) in the schematic; the drawn core gives 85.5 to 85.9 fF (see Layout), and the schematic no longer carries the estimate. It slowed the ring to 0.60 of its bare speed at band 0 (1210 MHz against 2016 MHz at tt, vtune 0.6 V, in a scratch run of the core alone), the middle of the 0.45 to 0.8 that an extracted ring shows. vtune carries 6 fF (40 um) inside the core and each band line 15 fF (100 um).

## vtune load

The fine DAC drives the eight NM3/NM4 gates. Their effective capacitance, the charge that a 20 mV step of vtune draws over whole cycles of the running ring, is 197 fF at 0.6 V, 219 fF at 1.0 V and 227 fF at 1.38 V at tt, and 231 fF at ss and 199 to 228 fF at ff (band 7, scratch runs of the core alone). The same gates with channel and junctions at ground hold 360 fF, an upper bound. With the DAC's 5.6 kOhm load and no smoothing capacitor, 230 fF and about 30 fF of wire make 1.46 ns.

## Results

Schematic with wire loads, DCO bench, with vtune from the real bias block and fine DAC. The runs
before the bank's ties are `signoff sim signoff/hasten.toml dco --corner tt` and `... dco --corner
ss,ff -j 2 --out build/before/dco` on commit a463417. The runs after are `signoff sim
signoff/hasten.toml dco --corner tt,ss,ff -j 3 --out build/final/dco` with the ties, the trimmed
MIMs, the plates' .ic and the changed bias block and DAC of doc/dac_bias.md.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_high_mhz, band 0 at code 0 (range_high, at least 800) | 1206 | 1191 | 940.7 | 927.9 | 1601 | 1584 |
| f_low_mhz, band 31 at code 255 (range_low, at most 600) | 357.6 | 360.6 | 253.3 | 256.2 | 526.2 | 530.3 |
| overlap_pct over 600 to 800 MHz (band_overlap, at least 30) | 43.29 | 45.5 | 32.25 | 32.71 | 55.08 | 57.82 |
| dco_power_mw at the setting nearest 800 MHz | 6.494 | 6.589 | 4.826 | 4.851 | 9.072 | 9.315 |
| that setting, after | | band 7, code 0, 799 MHz | | band 2, code 0, 801 MHz | | band 14, code 255, 801 MHz |
| a band holding 800 MHz mid-range, after | | band 6, 838 to 769 MHz | | band 1, 862 to 775 MHz | | band 15, 835 to 777 MHz |
| its fine range, after | | 8.9 %, 0.27 MHz/LSB | | 11.2 %, 0.34 MHz/LSB | | 7.5 %, 0.23 MHz/LSB |

Every row is met at every corner. The ties and the tie capacitance on the top plates lower the top
band by about 1 %, which takes 13 MHz off range_high's margin at ss, and the bottom band rises by
about 1 %, which takes 4 MHz off range_low's margin at ff. The least overlap at ss rose by half a
point. An on bit's tie adds up to 3 % to the core's power at the setting nearest 800 MHz. The ratio
of band 0 at code 0 to band 31 at code 255 is 3.30 at tt and 2.99 at ff. doc/dco_tuning_tt.png
shows the 32 ranges at tt before the ties. `python3 doc/plots/plot_tuning.py RUN_FOLDER
doc/dco_tuning_tt.png` draws it from a run's folder and prints the band table.

At tt, 800 MHz now lies in band 6 near code 140 and just above the top of band 7 (799 MHz at code
0). Before the ties it lay in band 7 near code 26 and in band 6 near code 171.

A run of the DCO bench took 3.2 CPU minutes at tt before the ties (run alone) and 3.6 a corner at ss
and ff (two at once), and about 6.7 a corner after (three at once, 20.2 CPU minutes). A scratch run of dco_core alone (440 ns at ss) took 58 s with the ties
and 22 s without, since each res_xhigh_po tie carries a voltage-dependent body resistance that
ngspice evaluates at every iteration. The transistor loop has not been run with the ties, and it
should slow by a similar share of the time it spends in the oscillator.

Since then the bench reads every band from the settled state of the bank (see Bench below and
doc/notes/band-table-settling.md). `signoff sim signoff/hasten.toml dco --corner C --out
build/sim_dco_C` on commit f624a02 gave, against the same command on a74204b:

| Figure | tt before | tt settled | ss before | ss settled | ff before | ff settled |
|---|---|---|---|---|---|---|
| f_high_mhz (range_high, at least 800) | 1191 | 1189 | 927.9 | 927.5 | 1584 | 1582 |
| f_low_mhz (range_low, at most 600) | 360.6 | 360.5 | 256.2 | 256.0 | 530.3 | 530.0 |
| overlap_pct (band_overlap, at least 30) | 45.5 | 46.01 | 32.71 | 31.76 | 57.82 | 58.33 |
| dco_power_mw | 6.589 | 6.59 | 4.851 | 4.852 | 9.315 | 9.314 |

Every row is still met. The least overlap at ss fell by about a point, which is the optimism of
reading bands while a plate turned off by the band change still settled.

## On the extracted core

Every bench of the analog top now simulates the extracted core (signoff's netlist with capacitance,
its parallel fingers folded by benches/fold.py for the Python benches). `signoff sim
signoff/hasten.toml dco --corner C --out build/sim-dco3-C` on the extracted branch after the bank's
last resize (commit 0ebe515) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| f_high_mhz (range_high, at least 800) | 1194 | 927.7 | 1482 |
| f_low_mhz (range_low, at most 600) | 339.8 | 239.4 | 467.8 |
| overlap_pct (band_overlap, at least 30) | 43.07 | 33.3 | 55.01 |
| dco_power_mw | 6.52 | 4.604 | 8.601 |
| CPU minutes (three corners at once beside other runs) | 7.8 | 7.26 | 8.79 |

Every row is met. The bench as it stands since a1baf3e, which runs fewer time points a band
(doc/notes/dco-bench-runtime.md), gave 1195, 927.5 and 1482 MHz at the top, 339.2, 239.1 and 467.1
MHz at the bottom, a least overlap of 43.62, 33.41 and 55.09 % and the same power at tt, ss and ff
in the clean-clone CI run of 5197e74 (extracted core), in 6.2, 6.0 and 7.0 CPU minutes. Against
the schematic with its estimated loads, the bottom band is 6 to 12 % lower
and the top band at ff 6 % lower; the top band at ss, which binds, is unchanged within 0.2 MHz. The
least overlap at ss is 1.5 points above the schematic's, since the small bits now carry their
measured plate wiring (doc/notes/extracted-band-weights.md). The clean-clone CI run of c7beb48 gave the
same figures (README).

## Tuning curve

Scratch runs of dco_core alone, with vtune from an ideal source in 0.1 V steps and 20 fF on each tap, gave these frequencies (MHz). Every curve falls monotonically, and from 0.6 to 1.4 V the steepest 0.1 V step is at most 1.14 times the mean slope, so the gain of one LSB varies little across the span.

| Corner, band | 0.6 V | 0.8 V | 1.0 V | 1.2 V | 1.4 V | steepest / mean slope |
|---|---|---|---|---|---|---|
| tt, band 0 | 1210 | 1172 | 1137 | 1103 | 1073 | 1.13 |
| tt, band 7 | 806 | 789 | 773 | 757 | 742 | 1.07 |
| tt, band 31 | 372 | 368 | 365 | 361 | 358 | 1.06 |
| ss, band 2 | 810 | 787 | 766 | 746 | 727 | 1.14 |
| ss, band 31 | 261 | 259 | 257 | 254 | 252 | 1.05 |
| ff, band 0 | 1614 | 1564 | 1516 | 1471 | 1429 | 1.10 |
| ff, band 16 | 812 | 799 | 786 | 773 | 762 | 1.06 |

## Bench

benches/dco.sp holds the bench's circuit. Each band code reaches the core through a kit buffer from a PWL source, and outp and outn load the divider, prescaler and output buffer as in the analog top. The bias block and the fine DAC drive vtune, with all eight code bits switched together between codes 0 and 255 through kit buffers. benches/dco_bench.py, a command bench, adds the header and runs it.

A bottom plate that a band change turns off starts at ground and needs about 60 ns at ss to reach the node's mean within 0.1 LSB, so the bench reads no band after another in one transient (doc/notes/band-table-settling.md). At each fine end it first holds band 0, with every plate off, for 25 ns from the operating point, and reads band 0 over the last 5 ns. The ring is started there by a small differential offset in .ic, because a noiseless simulation can hold its symmetric operating point for up to 250 ns, and the 40 bottom plates start at 0.9 V, which keeps the operating point clear of the ties' model trouble. Every other band then runs in a transient of its own from that run's last time point (uic), with its code from t = 0. The plates that it turns on reach ground through their switches within tens of ps, and the others start settled. It runs for one period of a slow estimate of its frequency and is measured over the next 2.6, with the time step of a fiftieth of a fast estimate's period. At code 0 the estimates come from band 0 for bands 1 to 15 and from band 15 for the others, and at code 255 from the same band at code 0. A band that reads outside its estimates fails the bench (doc/notes/dco-bench-runtime.md). benches/dco_post.py reads the 64 waveform files, takes the rising and falling crossings of outp - outn in each window (at least 5, or it fails), and the bench prints f_low_mhz, f_high_mhz, overlap_pct (benches/measure.py's band_overlap_pct, the least overlap of adjacent bands that both reach into 600 to 800 MHz, as a share of the smaller of the two bands' fine ranges, with a gap inside that range counted as a negative overlap) and dco_power_mw. `make crossings` reruns it with the kit's res and cap set against the process through benches/rescap_crossing.py --command. A run took 9.34, 10.2 and 11.0 CPU minutes at tt, ss and ff beside other work, against 21.3, 17.0 and 21.0 for the bench before (doc/notes/dco-bench-runtime.md).

## Layout

layout/dco_core.tcl draws dco_core in Magic, with the kit's device generators for the native tail
devices and the plate ties, and `make layout` builds build/layout/dco_core.gds from it.
doc/dco_core_layout.png shows the result (`make layout-png` draws it from the GDS).

The four stages sit in one row at a pitch of 33.3 um, each with the two inverters that serve as its
taps or dummies. An m2 bus of eight ring tracks runs the whole length of the row between the nmos
and pmos devices. The tracks carry ring0p to ring3p and then ring0n to ring3n, so neighbouring
tracks are 45 degrees apart. A vss shield beside each outer track gives it a second neighbour, and
vtune runs under the lower shield, so that every ring node couples onto vtune alike. Every device
terminal on a ring node reaches the bus through an m1 column that crosses all the tracks and drops a
via on its node's track, so every node sees the same wiring.
The banks of the p nodes lie below the row and those of the n nodes above it, each fed by an m4 stub
from its track to a bar that joins the top plates.

Each bank has one m3 bottom plate a bit, with its MIM units in columns of up to four. The switches
and the bottom ends of the plate ties sit under the plates' m3 tracks, and the ties run up under the
MIMs. Each tie is one res_xhigh_po, drawn by the kit's generator as a snake with an even count of
fingers, so both heads are at the bottom and the tie has no inner node (bit 0's 82.43 um is eight
fingers of 10.04 um, corners included as Magic extracts them). An earlier drawing of straight
segments in series left 104 inner nodes that no deck's .ic reached (doc/notes/dco-core-layout.md).
Every bank
row starts at the same height and each plate's edge steps out by 0.06 um on every other row, which
keeps Magic's full DRC from crashing (doc/notes/dco-core-layout.md).

LVS holds the layout to circuits/dco_core.spice with dco_stage and cap_bank. The schematic no
longer carries estimated wire loads, since every bench of the analog top now simulates the
extracted core, whose wiring Magic gives.

The core bench (benches/core.sp) runs dco_core alone in band 0, every bit low through a kit buffer,
with vtune held at 0.6 V through 3.2 kOhm of res_high_po. outp and outn are loaded as in the analog
top, by div2 with div678 at N = 16, the prescaler, the output buffer into its 200 fF spine and 9 fF
of wire each. The bench reads f_high_mhz from 16 periods of outp - outn after 15 ns, at 12 ps steps.

The figures below are from the extracted layout, from `signoff run signoff/dco_core.toml` on the
extracted branch with the bank's last resize (commit 0ebe515): DRC in the kit's KLayout deck and
Magic's full rules, LVS, the core bench at every corner and the planted layout fault all passed. The
split of each ring node's wiring is read from build/extracted/dco_core.spice, which `signoff extract
signoff/dco_core.toml dco_core` wrote on the same tree.

| Figure | Value |
|---|---|
| Area (dco_core.area_um2) | 9807.0 um2, 140.2 x 69.9 um |
| Wiring capacitance of every net (dco_core.wiring_fF) | 1134.9 fF |
| Wiring on each ring node | 85.5 to 85.9 fF, of which 31.2 fF to its own bank's bottom plates, 19.8 to 27.7 fF to the other ring nodes, 15.0 to 23.4 fF to vss and 1.4 to 1.6 fF to vtune |
| Wiring on vtune, outp and outn | 46.6, 7.2 and 3.7 fF |
| Wiring on each band line | 54 to 74 fF |
| f_high_mhz at tt, ss and ff (core_range_high, at least 800 MHz) | 1196.8, 922.7 and 1492.2 MHz |

The estimated 68 fF a node stood for 0.6 of the bare speed. The drawn core's top band at ss
(922.7 MHz on the core bench, 927.7 MHz on the DCO bench with the bias block and DAC) lies close to
the 927.5 MHz that the DCO bench gave the schematic with those loads, although each node carries
86 fF of wiring. A third of it couples the node to its own bottom plates, which sit in series with
the off switches in band 0, and the drawn drain junctions are smaller than the schematic's
single-finger ones. Note that Magic counts the m4 strap over each column of MIMs against the m3
plate under it, about 1 fF a unit in parallel with the unit's own 13.5 fF. The wiring total fell
from 1223.8 fF when the ties became single snakes, which need no m1 links or heads between segments.

## Open points

- The fine range at 800 MHz is 7.5 to 11.2 % depending on the corner, against the 13 % of the frequency plan, so one LSB is 0.22 to 0.34 MHz rather than 0.41 MHz. A wider NM3/NM4 would add vtune capacitance, which the DAC's time constant cannot take.
- The least overlap at ss is 33.4 % on the extracted core in the clean-clone CI run of 5197e74 (33.3 % on 9390b61, before the DCO bench was halved, doc/notes/dco-bench-runtime.md), under the 40 % aimed for, and above the specification's 30 %. Taken as a share of the larger of the two fine ranges instead, the band table of 9390b61 gives 28.4 % (bands 3 and 4 span 658.5 to 733.0 and 616.0 to 679.7 MHz, so 21.2 MHz of overlap over 74.5 MHz, against 63.7 MHz for the smaller range) and 29.4 % (bands 1 and 2 span 754.1 to 853.2 and 699.4 to 783.3 MHz, 29.1 MHz over 99.1 MHz), under 30 % (`signoff sim signoff/hasten.toml dco --corner ss` on 9390b61 with the extracted core, band table read with benches/dco_post.py).
- vtune carries 46.6 fF of wiring in the drawn core against the 6 fF estimate; tail_rc on the extracted core is 1.16 ns at tt and 1.30 ns at ss (`signoff sim signoff/hasten.toml dac --corner C` on 0ebe515), within the 1.6 ns limit.
- The ties doubled the DCO bench's run time (2.7 times for the core alone), which the transistor loop will feel (R13).
