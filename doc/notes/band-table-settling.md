# Band tables read while a bottom plate settles

## What failed

The band tables were read a few ns after each band change. The DCO bench stepped through the bands
in three transients and read each band 1.4 to 6 ns after its code changed, and the loop's table
(benches/loop.py, which model/model.py uses too) stepped through the 32 bands at fine 128 in 22 ns
slots and read each from 6 ns on. A bottom plate that a band change turns off starts at ground and
reaches its ring node's mean through its tie with a time constant of 6 to 12 ns, so at ss it needs
about 60 ns to come within 0.1 LSB. Until then the switch's drain junction sits at a lower bias, its
capacitance in series with the MIM is larger, and the band reads slow.

A scratch run of the DCO bench's ss deck with band 15 and code 0 held for 150 ns shows the size.
With bit 4's plates started at ground, as just after the change from band 16, it read 417.97 MHz
over 2 to 8 ns, 418.61 MHz over 14 to 20 ns, 418.81 MHz over 26 to 32 ns and 418.91 MHz from 50 ns
on. With the plates started at 0.9 V it read 418.92 to 418.95 MHz throughout, since a plate that
starts above its settled level moves the junction's capacitance much less than one below it.

## Fix

No band is read after another in the same transient. A first run holds band 0, with every plate
off, for 60 ns from the operating point (ring offset and plates at 0.9 V by .ic, as before), and the
voltage of every node at its last time point starts each band's own transient (uic), with the band's
code from t = 0. The plates that the band turns on reach ground through their switches within tens
of ps, and the others start at the level they settled to. The transistors' internal body nodes
can't be named in .ic and start from zero, which costs little: band 0 run on from the last time
point at ss read 873.14 MHz over its first 8 ns, against 873.25 MHz in one continuous run. In the loop's table a band is read from
one period of a slow estimate (850 MHz at band 0, 9.5 % slower for each band) over the next five,
and the five fine codes of the chosen band follow each other in one transient from the same start,
8 ns apart, each read over six periods. The DCO bench (benches/dco_bench.py) does the same at both
fine ends, with the windows it had (2.6 periods of a slow estimate, here 780 MHz at band 0).

The divider and the prescaler load the ring differently from one DCO period to the next, in a
pattern of up to eight periods (at ss band 9, pairs of periods alternate between 518.83 and
519.01 MHz, and at tt band 4 every fourth pair reads 883.5 MHz against 884.1 MHz), so the loop's
table reads every window over a whole multiple of four periods. A first version read bands over
whole pairs and was 0.12 % low at tt band 4. The DCO bench already measured from an edge to the
last edge of the same direction over both edges of the differential output.

A scratch script that calls table_frequencies of benches/loop.py on the header and netlist of the
DCO bench's run at the corner, with a 40 ns window after each band's start, gave the settled
frequency to compare with (the mean of pairs of periods from 4 ns on). The same script ran the
table before (commit a74204b) and after this change on the same header and netlist (schematic, MHz
at fine 128):

| Corner, band | Settled | Before | After |
|---|---|---|---|
| ss, 4 | | 670.76 | 671.01 |
| ss, 8 | 543.48 | 543.06 | 543.52 |
| ss, 9 | 518.92 | 518.69 | 518.93 |
| ss, 12 | | 456.31 | 456.46 |
| ss, 16 | 393.65 | 393.40 | 393.67 |
| ss, 24 | | 308.80 | 308.96 |
| ss, 31 | 260.26 | 260.10 | 260.25 |
| tt, 4 | 883.97 | 883.54 | 883.46 |
| tt, 5 | 839.91 | 840.20 | 839.79 |
| tt, 7 | 764.02 | 764.21 | 763.76 |
| tt, 16 | 543.49 | 543.03 | 543.58 |

Before, the bands right after a turn-off (4, 8, 12, 16, 24 in the upward sweep) read 0.03 to
0.09 % slow at ss, about one to two fine LSB, and band 16 read 0.085 % slow at tt. After, the
bands with a settled figure lie within 0.01 % of it at ss and within 0.06 % at tt, where a window
of four periods still sees part of the prescaler's pattern of eight. The preset codes did not move
(band 6 and fine 129 at tt, band 1 and fine 172 at ss, before and after).

The table's cost, in the same scratch runs on a shared machine, went from 6.63 to 5.52 CPU minutes
at tt and from 6.64 to 4.39 at ss (band and fine tables together, the runs before and after at
different times, so the load differed). Of the simulated time, the 32 bands take 60 ns of band 0 and
about 560 ns of their own runs, against 704 ns before, and the fine table about 95 ns against
110 ns. The band 0 run is made once a process and serves both tables.

## Figures

The transistor loop at tt, `signoff sim signoff/hasten.toml loop --corner tt --out
build/sim_loop_tt`, ran on commit f624a02, whose band windows were two periods long. Its model
passes started later and took loop.py from commit 02bebcd, which only stops holding the model's
start error to 10 ps. Its tables
took 5.30 CPU minutes and gave the preset codes band 6 and fine 129, which the tables of this
commit give too (above), so the transistor run from them stands. It locked 65.5 reference cycles
after a start error of 299.4 ps at the detector's inputs, with a TIE of 19.6 ps over 60 cycles
and 8.33 mW, and settle_error_pct was 3.05 (schematic, RTL co-simulated).

DCO bench, `signoff sim signoff/hasten.toml dco --corner C --out build/before/sim_dco_C` on commit
a74204b (before) and `signoff sim signoff/hasten.toml dco --corner C --out build/sim_dco_C` on commit
f624a02 (after), schematic:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_high_mhz (range_high, at least 800) | 1191 | 1189 | 927.9 | 927.5 | 1584 | 1582 |
| f_low_mhz (range_low, at most 600) | 360.6 | 360.5 | 256.2 | 256.0 | 530.3 | 530.0 |
| overlap_pct (band_overlap, at least 30) | 45.5 | 46.01 | 32.71 | 31.76 | 57.82 | 58.33 |
| dco_power_mw | 6.589 | 6.59 | 4.851 | 4.852 | 9.315 | 9.314 |
| CPU minutes | | 7.13 | | 6.82 | 7.5 | 8.18 |

Every row is still met. The least overlap at ss fell by 0.95 points, to 1.76 points above the
specification's 30 %, as the ties' settling had predicted. The top band read high before, because
band 0 was read from 5.3 ns after the operating point, while the ring was still settling into its
oscillation. A scratch run of the loop's table deck at ss from the operating point read band 0 at
882 MHz over its first 8 ns and at 873 MHz from then on.
Both range rows lose 1 to 2 MHz of margin. The CPU minutes of the runs before were not printed; the
ff figure is the ngspice process's own time, read while it ran. The bench costs about 10 % more at
ff than before, since each fine end now spends 60 ns on band 0 before its bands.

