# Coarse bank step at the major carry

## What failed

A scratch band sweep at ss with switches of 0.42 um a unit (minimum width, one device a bit) showed the step from band 7 to band 8 at 7.2 %, against 6.1 % from band 6 to 7 and 5.5 % from band 8 to 9. That pair set the least overlap at ss (38.9 %) and would have set it lower with a smaller fine range.

## Cause

In this kit a narrow NMOS has a higher threshold, so a 0.42 um switch has 2.4 kOhm at tt where a quarter of a 3.36 um one has 0.94 kOhm. The low bits, built from the narrowest switches, therefore charged their units through more resistance and added less effective capacitance than the wide switch of bit 3. With 4 kOhm at ss against a 15.6 fF unit at the high MIM corner (62 ps), the lost share was large enough to show.

## Fix

The switch of each bit is now 0.84 um for each of its units (0.84 um for bit 0 up to 13.44 um for bit 4). At 0.84 um a unit's switch is within 10 % of the wide-device value (1.04 kOhm at tt, 1.67 kOhm at ss), and Ron*C is under 30 ps at ss. The wider switches' off-state junctions (0.5 to 0.8 fF a unit) lowered the top band by about 13 %, which the range had room for.

Some of the carry remains. In the final DCO bench the 7 to 8 step is 5.69 % at ss, against 5.52 % and 4.93 % on either side (5.11 % against 5.03 % and 4.53 % at tt). We take the rest to come from junction perimeter: a narrow switch has more of it for each unit, so bits 0 to 2 add more off-state capacitance than bit 3 does, and the step where they all turn off grows. One identical switch for every unit would remove that too, for 248 switches in place of 40 and a little more off-state capacitance. The overlap at that carry is 44 % at tt, no lower than its neighbours, and the carry lies outside 600 to 800 MHz at ss and ff.
