# The loop bench's transistor CPU figure counted the tables and fits too

## What failed

The loop bench printed transistor_cpu_minutes as the CPU time of its own process and of every
finished child run so far. By then the children were the band and fine tables and the three block
fits, so the figure was the whole bench up to the model comparison. In the clean-clone CI run of
e889cfa it read 39.5, 34.1 and 55.2 minutes at tt, ss and ff, against table_cpu_minutes of 10.3, 8.5
and 13.3 in the same runs. signoff/pending took the sum of the three bench totals of the run of
2271b8c (183 CPU minutes) as the time of the three transistor runs alone, which overstated them.

## Cause

`loop.cpu_seconds` added RUSAGE_SELF, which holds the transistor run (ngspice runs in the bench's
own process as a library), and RUSAGE_CHILDREN, which holds every ngspice deck run as a child. The
figure took that sum under the transistor run's name.

## Fix

`loop.own_cpu_seconds` gives the process's own time. The bench reads it and the children's time on
both sides of the transistor run, and prints transistor_cpu_minutes (own time across the run) and
fits_cpu_minutes (the child runs that ended during it, which are the three block fits).
cpu_minutes is still the whole bench. tests/test_loop_bench.py spins a child and then the test's
own process for 0.4 s each and checks that each lands on its own side.

In the clean-clone CI run of 3ee2760 the parts read 35.3, 32.2 and 57.0 CPU minutes for the
transistor run at tt, ss and ff, 2.5, 2.5 and 4.4 for the fits, 11.1, 9.5 and 14.4 for the tables
and 3.3, 3.1 and 3.5 for the model passes, and they add up to the bench's cpu_minutes (52.2, 47.3
and 79.3) within 0.01.
