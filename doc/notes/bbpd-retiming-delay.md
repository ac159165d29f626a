# Retiming delay of the detector too long

## What failed

The first delay line of the detector (four inverters of 0.84/0.5 um pfet and 0.42/0.5 um nfet,
each loaded with a 2 x 2 um gate capacitor) delayed the retiming clock by 3.2 ns at tt, so the sign
could not be valid 3 ns after the reference edge at any corner. A transient of the detector alone
showed it, and the bbpd bench at tt reported the sign settling 3.4 ns after the edge.

## Cause

The pfets were only twice as wide as the nfets, so each rising stage took about 1.2 ns against
0.5 ns for a falling one, and the gate capacitors were larger than a 2 ns line needs.
A line built from inverters and gate capacitors also slows by about 1.4 times from tt to ss.

## Fix

The pfets are 1.26 um wide (equal edges) and the capacitors 1.5 x 1 um. The retiming clock then
follows the reference by 1.55 ns at tt, 2.2 ns at ss and 1.1 ns at ff, and the bbpd bench gives a
sign valid after 1.74 ns (tt), 2.47 ns (ss) and 1.28 ns (ff).
