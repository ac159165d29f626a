# Loop model at ff: lock not held through the phase modulation

The model bench at ff (`signoff sim signoff/hasten.toml model --corner ff`) stopped with "the loop did not hold lock through the modulation", so it gives no bandwidth_mhz there, while tt and ss gave 2.67 and 3.95 MHz at 20 ps peak.

Cause: not looked at yet. Lock may come after edge 160, where the modulation starts, since the ff preset code is 14 LSB off the locked integrator and the transistor loop took 100 cycles to lock at ff, or the 20 ps modulation may drop lock at the ff gain of 0.23 MHz per LSB.

Fix: none yet. tracking_bandwidth stays in signoff/pending.
