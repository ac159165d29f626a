# A step in the DCO's tuning curve

## What failed

With NM3/NM4 as ordinary 1.8 V NMOS (W 12, L 0.3), a scratch ring at tt, band 6, swept vtune in 50 mV steps: the frequency fell 1 to 7 MHz for each 0.1 V up to 0.8 V, then 23 MHz between 0.80 and 0.85 V, then about 12 MHz for each 0.1 V above. The local gain at the step was three to four times the average over 0.6 to 1.4 V, and in a bang-bang loop the limit cycle grows with the gain of one LSB. A low-Vt device (nfet_01v8_lvt) moved the step down by about 0.15 V, still inside the DAC's span, and a latch PMOS of a third the width only softened it to 1.6 times the average.

## Cause

NM3 conducts only while its output is below vtune less its threshold (Gao et al., A low-phase-noise ring oscillator with coarse and fine tuning in a standard CMOS process, Eq. 3). The outputs dwell at the bottom of their swing, so the first bit of conduction, just above turn-on, switches the latch's internal node and the tail's channel onto the output for a long part of every cycle at once. Above that, the conduction window widens steadily with vtune and the curve is straight.

## Fix

NM3/NM4 are the kit's native device (sky130_fd_pr__nfet_03v3_nvt, W 16, L 0.9), whose threshold near zero puts turn-on below the DAC's span, so 0.6 to 1.4 V lies on the straight part. The long gate keeps its flicker noise low. On the final core the steepest 0.1 V step between 0.6 and 1.4 V is at most 1.14 times the mean slope at tt, ss and ff (the DCO document, section Tuning curve).
