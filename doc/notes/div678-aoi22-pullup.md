# Divide-by-6/7/8 feedback gate with a wrong pull-up

## What failed

The first cut of div678 divided by 12 at s1 s0 = 00 but never toggled at 01 (divide by 7). The div
bench at tt (`signoff sim signoff/hasten.toml div --corner tt`) reported every period of the /7 and
/8 cases wrong, and a trace showed the Johnson ring parked in 0000 with d0 low.

## Cause

The feedback gate d0 = !(q2 e2 + q3 e3) is an AOI22. Its pull-up had the two data devices (q2, q3)
in parallel in series with the two select devices (e2, e3) in parallel, which is the dual of
(q2 q3 + e2 e3), not of the AOI22's pull-down. With q2 = q3 = 0 and e2 = e3 = 1 no path pulled d0
up, while the pull-down was off as well, so d0 floated low and the ring stayed at 0000. The /6 case
passed by chance, because e3 = 0 there closes the pull-up through the select branch.

## Fix

The pull-up now pairs each data device with its own select device: (q2 || e2) in series with
(q3 || e3). The div bench then gave 0 wrong periods for /6, /7 and /8 at 300 MHz, 800 MHz and
1.6 GHz at tt, ss and ff.
