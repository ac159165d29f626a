# Loop model at ff: lock not held through the phase modulation

The model bench at ff (`signoff sim signoff/hasten.toml model --corner ff`) stopped with "the loop did not hold lock through the modulation", so it gave no bandwidth_mhz there, while tt and ss gave 2.67 and 3.95 MHz at 20 ps peak.

Cause: lock came after the modulation had started. The modulation started at reference edge 160 (3.21 us), and at ff the preset start locked at 3.56 us in the model with the oscillator giving its own divided clock (from ACQUIRE at 0.76 us, 140 cycles), against 3.10 us at tt and 3.04 us at ss. The check takes every sample from one cycle before the first tone, so a late lock reads as a lost one. Once locked, the ff loop held lock through all four tones.

Fix: the modulation starts at edge 260 (5.21 us), since the logic bench allows a preset start up to 200 cycles from ACQUIRE to LOCK. The bench also prints when lock first rose in the transfer run, beside the start of the modulation.
