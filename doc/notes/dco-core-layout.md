# A lost via cut and a crash in Magic's MIM check in the DCO core layout

The drawn core met core_range_high (at least 800 MHz) at every corner from its first extraction,
with 926.3 MHz at ss then and 923.3 MHz in the final layout of 8dae64b, so neither the ring wiring
nor the sizes needed mending. Two faults
of the drawing itself took longer to find, and both passed a check before they were caught.

## A rail via without a cut

### What failed

`signoff run signoff/dco_core.toml --only drc,lvs,pex` passed DRC, and netgen matched the layout,
but the lvs item failed with "the device at (106.235, 21.94) reaches the rest of its net only
through the well or substrate". The device was a bank switch in the upper row. Tracing the GDS with
KLayout gave three nets among the taps: the lower banks and the stage row on vss, the n-taps on vdd,
and the twenty p-taps of the upper banks on a net of their own.

### Cause

The via that joins the upper banks' vss rail to the vss strap had its centre at y = 20.5525 um, off
the 5 nm grid. The script rounded its edges onto the grid, and Magic wrote the contact into the GDS
with no cut in it. Neither DRC deck flags a contact without a cut, and Magic's own extraction joined
the taps through the substrate, so netgen matched.

### Fix

The script now stops on any coordinate off the 5 nm grid, and the rail vias sit on it. The upper
taps then traced to vss, and the lvs item passed.

## Magic's full DRC crashing on the banks

### What failed

In the first whole run the drc check ended with "magic exited with -11". Rerunning signoff's own
Magic script on the flattened layout crashed in 3 runs of 12, and the runs that finished reported
no violation. A debugger put the crash in drcTile, in the
capm.11 check (MIM spacing to unrelated metal3), always on the 13.2 um edge of a bit 4 plate beside
four rows of MIMs, with a search rectangle whose top was garbage.

### Cause

The capm.11 rule is a triggered rule, and Magic keeps the spans that the trigger finds in a list
that starts with room for eight. Its test for growing the list misses the step from eight to nine,
so a ninth span is written past the end of the list. The spans are the empty tiles on the MIM plane
beside a straight metal3 edge, one for each band between MIM edge heights along it. A plate beside
four rows gives nine bands even when every row is level, and the units of 2.45, 2.46, 2.48 and
2.575 um side by side gave more. On that layout a debugger breakpoint on a list of eight hit 164 times in one run.
The same crash in drcTile and areaCheck is an open Magic issue for MIM caps ("Crash when creating
a MiM cap in sky130", RTimothyEdwards/magic #398).

### Fix

Every bank row now starts at the same height (a row pitch of 3.415 um for every unit size), and each
plate's edge steps out by 0.06 um on every other row, so that no straight plate edge runs beside more
than one row. The step needed 0.06 um more between plates for capm.11's 1.34 um, which widened the
stage pitch from 33.2 to 33.3 um. After the change the breakpoint on a list of six never hit, and
40 runs of signoff's Magic script on the flattened layout all finished with no violation.

A first try that stepped the edge only halfway up still filled the list to eight (204 hits of the
breakpoint), since the rows of unequal units, not yet level, put that many bands beside a
half-height edge.

## Series nodes of the plate ties

Each plate tie is drawn as straight segments in series, so the extracted core has 104 inner tie
nodes that no deck's .ic reaches. On the core bench that is harmless: a probe of its ss run from the
clean-clone CI of 49020ac found every inner node between 0.16 and 1.68 V. A scratch run of the DAC
bench with the extracted core in place of the schematic, at ss, was not: its DC sweep left the
transient's operating point with one inner node at -267 V, where the kit's res_xhigh_po model has a
negative resistance (doc/notes/xhigh-po-operating-point.md), and the ring stopped. Each tie must be
drawn as one device, or every inner node started at its node's mean, before the benches of the
analog top take the extracted core.

Fix: each tie is now one device, the kit generator's res_xhigh_po in its snake form with 8, 4, 2, 2
and 2 fingers for bits 0 to 4. Magic extracts a snake as one resistor whose length counts the
corners, so the finger lengths (10.04, 9.90, 9.64, 4.48 and 5.50 um) were chosen by extracting a
sweep of them, and the schematic takes the extracted lengths (82.43, 41.19, 20.61, 10.29 and 11.99
um, within 0.1 % of the earlier 82.4, 41.2, 20.6, 10.3 and 12). The snake generator draws its heads
without mcon or m1, which the script adds. The extracted core then has 40 tie devices and no inner
tie node. `signoff run signoff/dco_core.toml` on the change: SIGNOFF PASS (DRC in both decks, LVS,
core_range_high 1198.1, 923.6 and 1493.9 MHz at tt, ss and ff on the extracted layout, the layout
fault caught), wiring 1133.4 fF, area unchanged at 9798.6 um2.

Bank units resized (doc/notes/extracted-band-weights.md): bits 0, 1 and 2 have taller units
(2.575 x 2.93, 2.48 x 2.615 and 2.46 x 2.49 um) and bit 1's second unit sits 0.04 um above the
other bits' second row. Magic's full DRC script that `signoff run signoff/dco_core.toml` wrote on
that layout, run again 20 times by hand, finished all 20 with no error and no crash.
