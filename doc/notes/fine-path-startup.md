# Fine path slower than BIAS_SETTLE after bias enable

## What failed

The transistor loop starts from preset codes once BIAS_SETTLE ends, and the shortest BIAS_SETTLE is
32 reference cycles (0.64 us). In the two scratch runs of the analog top described in
doc/notes/dco-bank-drift.md, vtune rose at about 0.25 us (tt) and 0.35 us (ss), overshot by 63 and
57 mV (about 20 LSB) and came within one LSB only from about 0.5 and 0.6 us. The settle bench on the
old circuits gives the times in doc/dac_bias.md.

## Cause

Scratch runs of the bias block and the fine DAC alone (code 158, vtune loaded by a 290 fF MIM)
showed three delays in a row.

- While disabled the bias sinks nothing, so the DAC's reference diode lets its mirror bus rise to
  vdd. At enable the bus has to fall about 1.1 V to its working level of 0.53 V, and the bias
  block's 41 uA take about 0.15 us to slew the bus's gates. No unit conducts until the bus is within
  about 0.3 V of that level.
- The cascode bias vcas comes from a tap of the same bus, so it waits for the bus and then falls
  from 1.55 to 0.31 V with 7.8 uA into about 1.25 pF. Until it has fallen, the cascodes are off and
  the summing node, the dump node and the unit drains charge towards vdd. When vcas comes down they
  discharge into vtune, which gives the overshoot, and through the units' gate-drain capacitance
  they drag the bus below its working level, so vtune then settles from above with the bus's own
  time constant of 30 to 50 ns.
- The bias core itself approaches its working point slowly after the start-up injector lets go,
  most at ss and -40 C, where ngate was still 45 mV (7 %) below its final 0.63 V 0.24 us after
  enable.

## Fix

- A weak device in the bias block (W 0.42, L 16) holds the bus near its threshold while en is low.
  It draws 1.9 to 5.4 uA through the DAC's reference diode, so at enable the bus has only 0.2 to
  0.3 V left to fall.
- The DAC's tap and replica run at twice their current (7.8 and 15.6 uA, the resistor halved to
  keep its 0.5 V drop) and the bypass on vcas shrank from W 10 L 10 to W 3 L 3, so vcas arrives
  before the bus settles. The DAC's power grows by about 0.01 mW.
- The bias core's NMOS devices are L 1 rather than L 2 at the same width, which halves the gate on
  ngate. ibias falls by 2 to 3 % at every corner, and vtune at code 255 by about 1 %.

In the same scratch decks vtune came within one LSB for good at 0.213, 0.268 and 0.170 us at tt, ss
and ff, and 0.304 us at ss and -40 C, with no overshoot. Before, with only the hold device added,
the ss corner took 0.38 us with a 24 mV overshoot. The settle bench's figures are in
doc/dac_bias.md.

The hold device's edge at enable excites trap ringing in the bias bench's ammeter, which the bench
now reads as a mean over pairs of steps (doc/notes/bias-bench-ammeter-ringing.md).
