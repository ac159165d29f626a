# Monitor: a fine code stuck 0.8 % off is flagged

Logic-bench case s1_stuck_fine forces the fine code 1.2 % and 0.8 % off, both signs, with the whole sequencer running. 1.2 % is flagged inside two windows (cycles 922 and 944), as it must be. 0.8 % is flagged too, after about 4000 cycles, with window counts of 2012 and 2086 against 2048 and a threshold of 20 edges.

Cause: not confirmed. With the code stuck the loop keeps relocking, and the relock's band steps while the proportional step clamps move the oscillator off the stuck frequency for part of a window, which would add or remove edges.

Fix: none yet. The case stays in the bench as a listed miss, and logic_case_s1_stuck_fine and review_case_monitor_windows stay in signoff/pending.
