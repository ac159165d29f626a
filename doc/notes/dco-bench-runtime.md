# DCO bench run time

## What failed

In CI, `signoff run signoff/hasten.toml` on a host about three times slower a thread than the one
of the recorded runs, with eight benches at a time on eight cores, the DCO bench ran past its bound
of 30 minutes at tt and ff and took 21.5 CPU minutes at ss. On the same host beside other work,
`signoff sim signoff/hasten.toml dco --corner C --out build/sim-dcohelper-C-base` on 8dafeb6 took
21.3, 17.0 and 21.0 CPU minutes at tt, ss and ff, for about 48400 to 49400 time points.

## Cause

The bench spent most of its time on time points it did not need. In the ss run above, the two band
0 runs took 60 ns each at a 12 ps step (5000 points and an operating point each, 101 and 121 s of
wall time), and the two band decks 19193 and 19197 points (382 and 432 s). Every point costs 20 to
30 ms, about 3.8 Newton iterations over some 570 devices, of which the fine DAC holds 232.

- The step was a fiftieth of the fastest period at ff in each of three groups of bands, so at ss a
  band ran at 95 to 161 steps a period and at ff at 60 to 86.
- Each setting was held for 3.6 periods of one slow estimate (780 MHz at band 0, 9.5 % slower a
  band) for every corner. At ff it is half band 0's frequency, so a band ran for 5 to 7 of its own
  periods where the post script needs one to settle and two and a half to measure.
- The window marker was a PWL source, and each of its four corners cut the step short for a few
  points in every band's run.
- The band 0 runs started at 0.9 V on plates whose mean is about 0.95 V. In a scratch run of the ss
  deck at code 0, kept outside the project, that held band 0 for 60 ns from the operating point,
  band 0 read its final frequency over four periods (927.69 to 927.72 MHz) from 16 ns on, and the
  plates came within 25 mV of their mean by 25 ns. The 60 ns had been set for a plate that starts at
  ground after a band change, which the bench's uic start avoids.

Each band 0 run still starts from its own operating point, which took 16 s of gmin stepping in the
scratch run. A second scratch run that started code 255 from the settled state at code 0 showed
vtune still moving by 1 mV after 45 ns, as the DAC's bias bus settles.

## Fix

Each band 0 run now holds for 25 ns, at 12 ps at code 0 and at a fiftieth of code 0's band 0
period at code 255, and band 0 is read over its last 5 ns. Every other band runs at a fiftieth of
the period of a fast estimate of its frequency, for one period of a slow estimate and then a window
of 2.6. At code 0 the estimates come from band 0 for bands 1 to 15 and from band 15 for the others,
and at code 255 from the same band at code 0, which is always faster. Each reading is checked
against its estimates, so a band that runs outside them fails the bench. The window marker is
computed after each run from its own time points, so benches/dco.sp holds no marker source.

At 50 steps a period the kit's trapezoidal method reads the ring slow. A scratch run of ss band 20
at code 0 from the bench's settled state read 330.892 MHz at 50 steps a period and 331.234 MHz at
100, over eight periods, so about 0.14 % slow at 50 against 0.03 % at 100, and the old bench ran ss
at 95 to 161 steps a period. Each window also counts two periods of a pattern of four that the
divider and the prescaler lay on the ring (at ss band 0 and code 0 its periods read 928.3, 929.5,
927.1 and 925.9 MHz), so a reading moves by up to 0.13 % with the phase at which its window starts.
Against the runs before, band frequencies moved by -0.17 to +0.08 % at the three corners, most of
it the 0.1 % that the longer steps read slow and the rest the pattern's phase.

`signoff sim signoff/hasten.toml dco --corner C --out build/sim-dcohelper-C-final` on 8dafeb6 with
this change ran 18200 to 19200 time points, against the runs before on the same host. Each point
now costs about 15 % more, since a longer step needs more Newton iterations (4.6 against 3.9 a point
in the band 20 runs above). Other work kept the load average at 6 to 10 on the eight cores through
these runs, so their CPU minutes compare only roughly. Two more ss runs started three minutes apart
and ran side by side, `--out build/sim-dcohelper-ss-base2` on 8dafeb6 and `--out
build/sim-dcohelper-ss-final2` with this change. They took 18.6 and 8.94 CPU minutes with the same
figures as the ss runs in the table.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_low_mhz (range_low, at most 600) | 339.8 | 339.2 | 239.4 | 239.1 | 467.8 | 467.1 |
| f_high_mhz (range_high, at least 800) | 1194 | 1195 | 927.7 | 927.5 | 1482 | 1482 |
| overlap_pct (band_overlap, at least 30) | 43.07 | 43.62 | 33.3 | 33.41 | 55.01 | 55.09 |
| dco_power_mw | 6.52 | 6.518 | 4.604 | 4.604 | 8.601 | 8.601 |
| CPU minutes | 21.3 | 9.34 | 17.0 | 10.2 | 21.0 | 11.0 |
