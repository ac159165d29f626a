# DCO bench run time

## What failed

The first DCO bench drove vtune from the bias block and the fine DAC, with all 64 settings in one transient at an 11 ps step. At tt it took 10.5 CPU minutes for 200 ns, less than a third of the sweep it needed.

## Cause

The fine DAC holds about 1100 devices against about 350 in the ring, banks, taps and loads, and ngspice evaluates every one at every time point, so each point cost about 37 ms against 5 ms without the DAC. The single transient also had to keep the step that suits the fastest band at the fast corner through the slowest bands.

## Fix

For a while the bench drove vtune from the DAC's Thevenin equivalent (its end voltages behind its load resistor and smoothing MIM), which is an ideal source standing in for a block and was dropped once the DAC was rebuilt with about 230 devices (see the note on the DAC's device count). The bench now drives vtune from the real bias block and fine DAC, with all eight code bits switched together between codes 0 and 255. The sweep runs as three transients (bands 0 to 7, 8 to 17 and 18 to 31), each with a step of a fiftieth of its fastest period at ff, and each setting is held for 3.6 of its periods at ss, with 20 % to spare, and measured over the last 2.6. With the Thevenin drive a run took 1.5 to 2.1 CPU minutes at each corner. With the real DAC the tt run took 3.5 CPU minutes (`signoff sim signoff/hasten.toml dco --corner tt`).
