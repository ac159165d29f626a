# Sampling offset of the detector

## What failed

With equal buffers on ref and div, the TSPC sampler read div as early until div was 41.5 ps late
at tt (54.8 ps at ss, 33.5 ps at ff), far outside the 10 ps resolution window. A bisection of the
skew on single reference edges showed it (short transients of the detector alone at each corner).

A first fix, two minimum inverters on the div path and a dummy gate on the reference's first node,
put the decision within 2 ps of zero skew at tt, ss and ff. At ss with -40 C, one of the crossings
that the specification's ranges allow, the offset was 7.5 ps, and the bbpd bench
(`signoff sim signoff/hasten.toml bbpd --corner ss --at temp=-40`) gave a window of 15 ps with one
wrong sign at 10 ps.

## Cause

The sampler decides on a race. After the clock edge the evaluate stack pulls sy down, and a div
edge that arrives late can still stop it by discharging sx, as long as sy has not yet crossed the
trip point of the third stage. The decision point therefore lies about one stack discharge after
the clock edge. Plain inverters track that delay over process but not over temperature at low
supply, where the two-device stack slows differently from a single device.

The sampler also remembers the previous cycle by about 1 to 2 ps, because the node between the two
evaluate devices is only recharged through the data device during the precharge.

## Fix

The div path now repeats the discharge in a two-device nfet stack of its own (2.5 um each) between
an inverter that loads db exactly as the sampler clock driver loads rb and a wide-pfet driver for
dc. Single-edge bisections then put the decision point at +1.6 ps (tt), +1.0 ps (ss), -0.1 ps
(ff), +1.3 ps (ss at -40 C) and +2.4 ps (ff at 125 C and 1.71 V). The bbpd bench gives a window of
3 ps or less and no wrong sign at all five conditions, as listed in the clock-path document.
