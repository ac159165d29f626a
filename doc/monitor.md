# Frequency monitor and reference watchdog

The monitor (rtl/hasten_monitor.sv) and the watchdog with the monitor's fmon counter
(rtl/hasten_mon_count.sv) follow the rules on this page. The sequencer and the lock output are built
against the same rules, and the tests named below check them.

## Monitor

The monitor counts fmon edges (the DCO divided by 8) over windows of 1024 reference cycles and
compares the count with 128N. It raises freq_fault when the count differs by more than 1.25N edges
(MON_THR = 0), which lies between a 0.8 % and a 1.2 % deviation with one edge to spare at every N.
The window level crosses into the fmon domain through one synchroniser, so both ends of a window see
the same latency and the count is within one edge of the true one, which with the DCO on its target
is 128N (one edge is 0.065 % at N = 12). A count that does not come back within 16 reference cycles
of the window's end is taken as zero edges, so a stopped fmon is a fault.

Windows run back to back through ACQUIRE, TRACK and LOCK. A window is discarded when it is cut short
by leaving those states (for BIAS_SETTLE, the band search or FAIL), or when the watchdog saw a
reference gap of more than 4 fmon cycles while it ran, as every ref_lost is. A gap too short for
ref_lost still stretches the window by the missing reference cycles, N/8 fmon edges each, and would
flag a loop that is on frequency (R17). Discarding every window that is not wholly in TRACK or LOCK
would hide a real fault: with the tune node stuck and the DCO 1.2 % off at N = 16, the divided clock
slips 240 ps a reference cycle, the detector gives runs of about 41 equal signs, the run of 16 drops
lock and returns to ACQUIRE, and every window would then be discarded, so freq_fault would never
rise.

A deviation present from a window's start is flagged at that window's verdict. One that starts
inside a window can leave that window under the threshold, and the flag then rises at the end of the
first whole window after the onset, within two windows of it. The logic bench's s1_stuck_fine case
and the model's flag_up and flag_down runs test this with the complete sequencer and a stuck tune
node, not with a bench that forces the state or feeds the counter alone. In s1_stuck_fine the fine
code sticks 1.2 % off in lock, part way into a window, and on the RTL of 9390b61 (`python3 -m pytest
tests/test_logic.py -k s1_stuck_fine -s`) the flag rose 1886 cycles after the onset with the DCO
1.2 % slow, at the second verdict after the onset, and 880 cycles after it with the DCO 1.2 % fast.
The model's runs have the deviation present from the first window.

## Reference watchdog

The watchdog runs on fmon and sets ref_lost after 32 fmon cycles without a reference edge. Because
the sequencer and lock detector run on clk_ref, which has stopped, lock can't be cleared from that
domain. Lock is therefore cleared asynchronously by the registered ref_lost and released again only
through the clk_ref synchroniser once the reference is back. The relock bench requires lock to be
low during the dropout and times its next rising edge from the returning reference edge, so a stale
lock = 1 can't pass as an immediate relock.
