# DCO phase noise

ngspice has no periodic noise analysis, so the DCO's phase noise is an estimate from the schematic in the manner of Hajimiri's time-variant model. `model/phase_noise.py` runs the transistor core (dco_core with its stages and banks, the bias block and fine DAC driving vtune, the taps loaded as in the settle bench) at one band and fine code. A transient with 24 charge kicks of 4 fC, one every seven cycles and walking through one cycle, gives the impulse sensitivity function of ring0n in rad/C. One more kick at half charge checks that the response is linear. A small current step into vtune at the end of the run gives the oscillator gain.

The noise currents come from .noise on the devices that drive ring0n, each held at 12 bias points over one clean cycle of the same run with its drain current sensed. The groups are the input device NM1, the secondary input PM1, the fixed latch PM5, and the tuned latch PM3 with NM3 in series. Flicker noise upconverts through the ISF's mean weighted by the root of its spectrum over the cycle, and thermal noise through the ISF's rms weighted by its spectrum. The eight ring nodes are alike and shifted in time, so one node's sum is multiplied by eight. The vtune noise of the bias block and DAC, from .noise with the tail gates as a 230 fF MIM, enters through the measured gain. `integrate_rj_ps` integrates L(f) under |1 - H|^2 of the loop over both sidebands.

## Results

No figure from the fixed method is available yet. A first run at tt (band 6, fine 140, 798 MHz) placed its kicks from the nominal period and its fits reached across the start-up and the vtune step, which spoiled the ISF, so its phase-noise values are not used. Its oscillator gain of -87 MHz/V agrees with the DCO bench's 0.27 MHz per LSB. The command `SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... SIGNOFF_CORNER=ss SIGNOFF_VDD=1.71 python3 model/phase_noise.py` has not been run at tt or ss with the corrected kick placement, and the plot of phase noise by source at ss (doc/plots/plot_phase_noise.py) has not been drawn.

## What the estimate leaves out

The bank switches, the taps, the supply and the substrate are not counted as sources. The stack of PM3 and NM3 is held with its middle node free, while the other devices are held at all terminals. Correlation between the noise of different devices is ignored.
