# Fine DAC device count

## What failed

The closed-loop transistor bench could not finish. With the fine DAC in the netlist each time point cost about 37 ms, against about 8 ms without it.

## Cause

The DAC held about 1060 kit transistors: 63 unary cells of 4 LSB, each with four repeated unit sources, its own decode gate and its own switches. ngspice evaluates every device at every time point, so the DAC cost more than all the other blocks together.

## Fix

The DAC is now segmented 4 + 4. The top four bits drive 15 unary cells of 16 LSB through a row and column thermometer, and the bottom four drive binary bits of 1, 2, 4 and 8 LSB. A group of parallel unit sources is one kit instance with equal m and mult, which the kit's mismatch model treats as that many independent units, so the ratios and their random mismatch are those of repeated units. The netlist now holds 226 transistors. In the DAC bench at tt (DCO core as the load, 1877 time points) the transient took 8.4 s against 32.2 s before, 4.5 ms a point against 17 ms.

Larger cells put more junction on each switched node, so the output stage changed with them. The units drain into a summing node held by a shared cascode, and into a dump node held by a second cascode when off, so vtune carries a single drain junction. Two resistors from vdd give most of the 0.6 V pedestal and bring the output resistance down to 3.2 kOhm, which the DCO's tail gates need for the time constant.

| Figure (DAC bench, schematic) | tt | ss | ff |
|---|---|---|---|
| vtune at codes 0 and 255 (V) | 0.61, 1.40 | 0.58, 1.32 | 0.64, 1.48 |
| tau_ns | 1.07 | 1.44 | 0.93 |
| dac_power_mw | 0.70 | 0.52 | 0.93 |
| dnl_lsb, nominal | 0.11 | 0.15 | 0.09 |

Over the eight mismatch samples at tt the DNL is at most 0.32 LSB. At a major carry a 16 LSB cell replaces 15 LSB of bits, so the step spreads by the square root of 31 unit sigmas, and the 0.25 LSB design target would need finer segmentation and several hundred more devices. The power is 0.2 mW above the 0.5 mW planned for the DAC, the price of the lower output resistance.
