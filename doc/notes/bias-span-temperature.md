# Bias: a constant-gm current lifts the DAC's top above the supply when hot

A plain beta multiplier was the first output of the bias block. Its current goes as 1/(mu R^2), so the
DAC's vtune, that current times a poly load, goes as 1/(mu R) and climbs with temperature. A scratch
operating point of the core at the three corners put the voltage across the core resistor at 89 mV
at tt, 110 mV at ss and 125 C and 77 mV at ff and -40 C. A top code of 1.4 V at tt would then sit at
about 1.73 V at ss, above the 1.71 V supply.

The output is now the core's gate voltage, copied by a level shift and follower onto ten unit
segments of res_high_po of the DAC's load width. The product with the load is free of the resistor
corners.
The core diode runs in weak inversion and the follower at about seven times the level shift's current
density, so the copied voltage falls with temperature and the DAC's top comes out 6 to 7 % lower at ss
and 125 C than at tt, where the supply and the headroom are smallest.
