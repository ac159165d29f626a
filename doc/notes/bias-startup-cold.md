# Bias: start-up left on at ff and -40 C

The bias bench at ff (`signoff sim signoff/hasten.toml bias --corner ff`) gave a settling time of
2.1 us, against 0.18 us at tt. The start node stayed at 1.74 V: its sense device, an ordinary NMOS on
ngate, could not outweigh the weak pull-up with ngate at 0.6 V and a cold threshold, so the
injector stayed on between pgate and ngate and the output current wandered by 1.3 %. ngate had
dropped from 0.72 V to 0.58 V when the core diode was widened for the output's temperature slope.

Sensing the level-shifted node instead released the injector too early, while the core was still
creeping up, and left 0.5 to 0.9 us of settling. A low-Vt sense device of W 2 on ngate fixed the
three corners but left 0.62 us at ss, -40 C and 1.71 V, where the core rested for 0.4 us with pgate
and ngate tied through the injector. The sense device is now low-Vt with W 4. The bias bench gives
0.16, 0.17 and 0.23 us at tt, ss and ff, and scratch runs of it at the four crossings of ss and
-40 C, ff and 125 C, each at 1.71 and 1.89 V, give 0.12 to 0.37 us.
