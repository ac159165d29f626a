# Ring stuck after the operating point with the bank's ties

## What failed

With the res_xhigh_po ties in the bank, the DAC bench at tt and ss (`signoff sim
signoff/hasten.toml dac --corner tt,ss,ff --samples 0`) printed no time constant, because the ring
never oscillated in the transient, and the DCO bench at tt lost its second transient the same way
(0 edges in a window). The transient's operating point had put one bottom plate at 147 V (bit 4 of
ring3n) or 171 V (bit 3) and held ring3n at -1.1 to -1.25 V, and nothing moved from there. A plain
`op` of the same core gave every node near 0.87 V.

## Cause

The kit's res_xhigh_po model scales its body resistance by 1.12 - 0.12 sqrt(1 + (1.3 V Efac)^2),
a fit of the resistor's voltage coefficient. Far outside the rails it passes through zero and turns
negative, at about 90 V for bit 4's tie and 130 V for bit 3's. The bottom plate's DC level is set
only by its tie and the off switch, so the solver, started with two ring nodes forced by .ic, could
settle on such a point, with the tie's negative resistance and the switch's channel at 150 V
balancing each other. A .nodeset on the plates inside cap_bank did not help, and an .ic there was
ignored.

## Fix

Every deck that runs the core in a transient starts the 40 bottom plates at 0.9 V with .ic, next to
the ring's own start offset: benches/dco.sp, dac.sp and settle.sp, and RING_START in model/loop.py
for the loop and block-swap decks. With the plates held for the operating point the ties stay near
zero volts, and the DAC bench then gave tau_ns = 1.07 at tt, against 1.09 before the ties. A new
deck with the core must do the same. A deck that lands on the point anyway fails loudly, since the
ring gives no edges.
