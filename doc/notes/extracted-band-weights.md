# Band overlap on the extracted core: the small bits' plate wiring

## Failure

With the drawn core in the DCO bench (`signoff sim signoff/hasten.toml dco --corner tt` on the
extracted branch, plate ties as snakes, MIM units as in the schematic), band_overlap fell to
27.88 % at tt against its 30 % floor; the schematic with its estimated wire loads had 46.0 %. The
worst pair was band 7 to 8, the carry into bit 3, then 15 to 16 (32.6 %) and 19 to 20 (34.2 %).

## Cause

A least-squares fit of 1/f over the 32 bands at each fine end (benches/bank_weights.py, with its
known-answer tests in tests/test_bank_weights.py; residual 0.4 %) gives each bit's
step per unit, relative to bit 3: 0.878, 0.945, 0.985, 1 and 1.004 for bits 0 to 4. Each bit's
bottom plate carries the same track, tab and switch drop whatever its unit count, so the plate's
wiring to ground, which sits in series with the MIM when the bit is off, takes the largest share
from the smallest bits. The schematic's larger units for bits 0 to 2 made up for the ties'
substrate capacitance alone. Weak small bits make every carry a larger step than the others, and
the largest step sets the least overlap.

## Attempts

1. Square units of 2.715, 2.545 and 2.475 um for bits 0, 1 and 2, sized from the fit. DRC failed
   before any simulation: the wider sheets of bits 0 and 1 broke the spacing of bottom plates
   (capm.2b, 1.2 um, in the KLayout deck) and of a MIM to an unrelated plate (capm.11, 1.34 um, in
   Magic), since each sheet's width is already held at those spacings by its neighbours.
2. Units that grow in height only: 2.575 x 2.86, 2.48 x 2.575 and 2.46 x 2.49 um. DRC and LVS clean.
   DCO bench at tt, ss and ff: overlap 39.94, 29.97 and 52.64 %, so ss still missed, by 0.03 points,
   at the carry into bit 2 (band 3 to 4). The fit gave 0.976 to 0.989 for bits 0 and 1.
3. Bits 0 and 1 taller again, 2.575 x 2.93 and 2.48 x 2.615 um. Bit 1's second unit then sits
   0.04 um higher than the other bits' second row, inside the same sheet rows, so the sheets' edge
   steps stay aligned. DRC (both decks), LVS and the core bench pass (`signoff run
   signoff/dco_core.toml`). DCO bench (`signoff sim signoff/hasten.toml dco --corner C`, extracted
   core): overlap 43.07, 33.3 and 55.01 % at tt, ss and ff; range 339.8 to 1194, 239.4 to 927.7 and
   467.8 to 1482 MHz. The fit gives 0.997 to 1.015 for bits 0 to 2 at every corner run. Met.

`python3 benches/bank_weights.py RUN_FOLDER 1.71` on the ss DCO bench folder of the clean-clone CI
run of c7beb48 gives 1.002, 0.999, 0.998, 1 and 1.004 at fine 0 and 1.008, 1.000, 0.999, 1 and
1.004 at fine 255 (residual 0.41 and 0.39 %). The figures of the attempts above came from the same
fit, run by hand before the script was committed.
