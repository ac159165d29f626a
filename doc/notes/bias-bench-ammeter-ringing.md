# Bias bench: trap ringing in the ammeter

## What failed

After the hold device was added to the bias block, the bias bench (`signoff sim
signoff/hasten.toml bias --corner tt,ss,ff`) printed bias_settle_us = 2.90 at every corner, the
whole window after enable, against 0.16 to 0.23 us before.

## Cause

The current through the bench's 0 V ammeter between the bias block and the DAC's mirror bus rang
at half the step rate, between 35 and 47 uA around 41.2 uA, for the rest of the run, while ibias's
node voltage moved by under 2 uV. Trap integration does this to the current into a large capacitance
once an edge has excited it, and the hold device's gate edge at enable couples onto the bus. With
method=gear the same deck gave bias_settle_us = 0.098 at tt.

## Fix

benches/bias.sp reads the current as the mean of each pair of adjacent steps before the 1 % check,
which removes the alternation and leaves a smooth waveform alone (the bias block without its hold
device gives 0.158 us at tt either way). The bias bench now gives 0.09 to 0.12 us (doc/dac_bias.md).
