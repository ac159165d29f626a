# Frequency monitor and reference watchdog

Neither part is built yet. This page fixes the rules they will be built to, so that the logic around
them (sequencer, lock output) and their tests are written against the same description.

## Monitor

The monitor counts fmon edges (the DCO divided by 8) over windows of 1024 reference cycles and
compares the count with 128N. It raises freq_fault when the count differs by more than 1.25N edges
(MON_THR = 0), which lies between a 0.8 % and a 1.2 % deviation with one edge to spare at every N.
The window level crosses into the fmon domain through one synchroniser, so both ends of a window see
the same latency and the count error stays within one edge.

Windows run through ACQUIRE, TRACK and LOCK. A window is discarded only when it overlaps a band
search or sees ref_lost. Discarding every window that is not wholly in TRACK or LOCK would hide a
real fault: with the tune node stuck and the DCO 1.2 % off at N = 16, the divided clock slips
240 ps a reference cycle, the detector gives runs of about 41 equal signs, the run of 16 drops lock
and returns to ACQUIRE, and every window would then be discarded, so freq_fault would never rise.
The flag must rise within two windows of such a deviation, and its test runs the complete sequencer
with a stuck tune node, not a bench that forces the state or feeds the counter alone.

## Reference watchdog

The watchdog runs on fmon and sets ref_lost after 32 fmon cycles without a reference edge. Because
the sequencer and lock detector run on clk_ref, which has stopped, lock can't be cleared from that
domain. Lock is therefore cleared asynchronously by the registered ref_lost and released again only
through the clk_ref synchroniser once the reference is back. The relock bench requires lock to be
low during the dropout and times its next rising edge from the returning reference edge, so a stale
lock = 1 can't pass as an immediate relock.
