# Preset start that never left ACQUIRE

## What failed

A preset start whose code was about 8 LSB off frequency stayed in ACQUIRE for thousands of cycles, with the integrator frozen and nothing to end the state. The first transistor loop at tt started about 7 LSB off (doc/notes/loop-preset-drift.md) and had not locked after its 178 cycles. We repeated the case on the logic bench with the logic of commit 9d2391c. A copy of that commit's rtl/ and tests/logic/ got one extra testbench case, which starts from preset code 128 with the target 4.4 to 12 LSB away, sets the divided clock 300 ps early at the first cycle of ACQUIRE and counts cycles until LOCK. It was built with Verilator 5.046 as in tests/test_logic.py and run once. Nothing of that copy is kept in the project.

| Offset (LSB) | 6.8 ps per LSB: frozen, LOCK after (cycles) | 5.0 ps per LSB: frozen, LOCK after (cycles) |
|---|---|---|
| +4.4 | 15, 115 | 20, 120 |
| +7.3 | 75, 236 | 98, 259 |
| +8.3 | 4734, 5460 | 6447, 7282 |
| +8.4 | 3552, 4314 | 4837, 5680 |
| -8.4 | 3, 312 | 3, 316 |
| +12 | 367, 808 | 500, 992 |

## Cause

The old preset rule began at Kp = 8 with Ki = 1/16 and I frozen until the first sign change. With the code 8.4 LSB below the target, floor(I) + 8 is still 0.4 LSB short, so the DCO stays fast, the sign stays 1 and I never unfreezes. The phase then drifts by 0.4 LSB a cycle (2.7 ps at 6.8 ps per LSB), and the sign only changes once the divided clock has slipped half a reference period, which in the noiseless bench takes thousands of cycles. No rail is reached while I is frozen, so the rail rule never ended it, and ACQUIRE had no timeout. The preset codes of the transistor loop were off by this much because the fine path had not settled within the 32 cycles of BIAS_SETTLE (R12).

## Fix

Three changes in the logic remove the hang and bound every state.

- A preset start enters the cold acquisition ladder two gears down, at Kp = 32 and Ki = 2 LSB with I running from the first cycle, and halves both at each gear shift under the cold-start rule. On the logic bench (case r11_preset_lock, `python3 tests/test_logic.py bench`, behavioural loop) presets 2.3 to 24 LSB off of either sign at 5.0 and 7.75 ps per LSB lock in 61 to 121 cycles from a 300 ps phase error.
- ACQUIRE and TRACK share a timeout. A loop not in LOCK 2560 cycles after entering ACQUIRE restarts through BAND_SEARCH, and a second timeout (or rail) ends in FAIL with cal_fail. The frozen rule is still reachable as a relock with Kp = 8 set in GAIN_ACQ, and case r11_acquire_timeout shows it 8.4 LSB off at 6.8 ps per LSB restarting exactly 2560 cycles after the loss and locking 141 cycles later from the cold start.
- BIAS_SETTLE takes its length from CTRL[13:8], 80 cycles from reset and up to 504, so the fine path can be given the time it needs at each corner.

None of this has been run on transistors yet. The transistor loop bench still writes 32 cycles of BIAS_SETTLE, which its pre-roll assumes.
