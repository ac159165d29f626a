# DCO phase noise

ngspice has no periodic noise analysis, so the DCO's phase noise is an estimate from the schematic in the manner of Hajimiri's time-variant model. `model/phase_noise.py` runs the transistor core (dco_core with its stages and banks, the bias block and fine DAC driving vtune, the taps loaded as in the settle bench) at one band and fine code. A transient with 24 charge kicks of 4 fC, one every seven cycles and walking through one cycle, gives the impulse sensitivity function of ring0n in rad/C. One more kick at half charge checks that the response is linear. A small current step into vtune at the end of the run gives the oscillator gain.

The noise currents come from .noise on the devices that drive ring0n, each held at 12 bias points over one clean cycle of the same run with its drain current sensed. The groups are the input device NM1, the secondary input PM1, the fixed latch PM5, and the tuned latch PM3 with NM3 in series. Flicker noise upconverts through the ISF's mean weighted by the root of its spectrum over the cycle, and thermal noise through the ISF's rms weighted by its spectrum. The eight ring nodes are alike and shifted in time, so one node's sum is multiplied by eight. The vtune noise of the bias block and DAC, from .noise with the tail gates as a 230 fF MIM, enters through the measured gain. `integrate_rj_ps` integrates L(f) under |1 - H|^2 of the loop over both sidebands.

## Results

No figure stands yet. After the kick placement was fixed, the command form was run once at tt and once at ss (`SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... SIGNOFF_CORNER=C SIGNOFF_VDD=V python3 model/phase_noise.py`, with the header and netlist of a `signoff sim signoff/hasten.toml settle --corner C` run, on 2026-12-22). It printed -98.6 dBc/Hz at 1 MHz at tt (band 6, fine 128, 801.5 MHz) and -95.8 dBc/Hz at ss (band 1, fine 128, 815.3 MHz), with the vtune noise of the bias block and DAC (-100.2 and -96.9 dBc/Hz) and the flicker noise of the input device NM1 (-104.1 and -102.8 dBc/Hz) as the largest sources. The half-charge kick, which should move the phase by half as much, was off by 32 % at tt and 68 % at ss, so the ISF is not linear at these kicks or is not read cleanly, and these figures are not used. The plot of phase noise by source at ss has not been drawn.

## What the estimate leaves out

The bank switches, the taps, the supply and the substrate are not counted as sources. The stack of PM3 and NM3 is held with its middle node free, while the other devices are held at all terminals. Correlation between the noise of different devices is ignored.
