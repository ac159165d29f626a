# DCO common-mode oscillation

## What failed

The first rings, built from the dual-loop cell alone (primary NMOS inputs, secondary PMOS inputs and the latch gated by NM3/NM4), oscillated with outp and outn in phase. A scratch ring at tt, band 0, started from its operating point with a 0.2 V differential offset on one stage, settled into this mode within 20 ns at vtune 0.6, 1.0 and 1.4 V. Only at vtune 1.8 V, outside the DAC's span, did the differential mode win. A low-Vt tail device, and secondary inputs halved with the primary inputs widened, did not change this.

## Cause

In common mode the ring's crossing does nothing, and each secondary PMOS pulls its node up when the node two stages back is low. Stages 0 and 2 (and 1 and 3) then form a PMOS latch in common mode, whose regeneration sustains a common-mode wave with 90 degrees a stage. The latch that should hold the ring differential is the one gated by vtune, and NM3/NM4 conduct only while an output is below vtune less a threshold, so at the bottom of the DAC's span it is nearly off.

## Fix

Each stage got a fixed cross-coupled PMOS pair (PM5/PM6) directly on its outputs. It is a diode load in common mode and a negative resistance in differential mode. How wide it must be was found on the core by starting it from its symmetric operating point with no offset, where the common mode grows first and the differential mode can only take over from the circuit's own small asymmetry (the taps and dummies). At tt, band 0, vtune 1.0 V:

| Secondary inputs PM1/PM2 | PM5/PM6 | Mode after 50 ns |
|---|---|---|
| 8 um | 5 um | common mode, and a 10 fC kick on one node at 15 ns did not bring the ring out of it |
| 8 um | 6 um | differential |
| 10 um | 5 um | common mode |
| 10 um | 6 um | common mode |
| 10 um | 8 um | differential |
| 10 um | 10 um | differential (kept) |

Wider secondary inputs strengthen the common-mode latch, so the fixed pair grows with them. Started the same way, the final core ended differential at tt, ss and ff, bands 0, 7 and 31 and vtune 0.6, 1.0 and 1.4 V (27 scratch runs of 50 ns, 150 ns at ss band 31 and 300 ns there at vtune 0.6 V, where a noiseless run held the operating point for 250 ns before the differential mode grew). The benches still start the ring with a small differential offset, which saves that time.
