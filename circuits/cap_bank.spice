* cap_bank: 5-bit binary bank of switched MIM units on one ring node
.subckt cap_bank node vss b0 b1 b2 b3 b4

* Every bit is built from one unit, a 2.45 x 2.45 um MIM of 13.5 fF, repeated, so the bit ratios
* hold at every corner. One unit moves the ring by its share of the node capacitance (Gao et al.,
* A low-phase-noise ring oscillator with coarse and fine tuning in a standard CMOS process, Eq. 8),
* and 2.45 um gives the range that ss and ff need with the switches' off-state junctions in series.
* The top plate faces the ring node and the bottom plate the switch, so the bottom plate's own
* substrate capacitance is shorted while the bit is on.

* The switch of each bit is 0.84 um of width for each of its units. At 0.84 um a unit's Ron is
* 1.0 kOhm at tt and 1.7 kOhm at ss, so Ron*C stays under 30 ps, a fifth of the stage delay at
* 800 MHz, and its off-state drain junction is 0.5 to 0.8 fF, a twentieth of the unit. A minimum
* 0.42 um switch has 2.3 times the resistance from its narrow width.

* A res_xhigh_po tie from each bottom plate to the ring node holds an off plate's DC at the node's
* mean, so the MIM carries no DC and the plate swings about 0.1 to 1.65 V at ss, clear of the
* switch's junction and gate oxide. Left floating, the plate's level was set by junction leakage
* against rectification at the drain and crept for microseconds, and the frequency with it.
* Each tie is about 600 kOhm for each unit of its bit (607k/n at tt, 700k/n at ss, 516k/n at ff),
* so every bit has the same time constant and the same loss per unit. The bounds, per unit:
* - at least 200 kOhm, ten times the unit's 20 kOhm at 600 MHz, so that an on bit's tie draws under
*   a tenth of the MIM's current and the off bank's plates follow their nodes through the MIM
*   (at 600 kOhm the step of every unit is about 2.5 % smaller).
* - at most about 800 kOhm at tt, a time constant of 16 ns at ss with resistance and MIM high, so
*   that a plate that starts 0.9 V off when its bit turns off is within 2 mV (0.1 LSB of bit 4)
*   100 ns later. At 600 kOhm (12 ns at ss) it takes 60 ns.
* Half of a tie's substrate capacitance sits on its bottom plate, 1.3 fF on bit 0 and a few tenths
* of a fF a unit on the others, which weakens the small bits in the off state, so bits 0, 1 and 2
* take slightly larger MIMs.

* bit 0
* 1 x 0.84 um, one unit's width for each unit of the bit
xsw0 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* tie, W 0.35 L 82.43, 607 kOhm, one unit; drawn as a snake of 8 x 10.04 um
xtie0 bot0 node vss sky130_fd_pr__res_xhigh_po w=0.35 l=82.43
* unit MIM, 2.575 x 2.93 um to make up for its plate's wiring and the tie's substrate capacitance
xcap0_0 node bot0 sky130_fd_pr__cap_mim_m3_1 w=2.575 l=2.93

* bit 1
* 2 x 0.84 um, one unit's width for each unit of the bit
xsw1 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* tie, W 0.35 L 41.19, 304 kOhm for two units; drawn as a snake of 4 x 9.90 um
xtie1 bot1 node vss sky130_fd_pr__res_xhigh_po w=0.35 l=41.19
* unit MIM, 2.48 x 2.615 um to make up for its plate's wiring and the tie's substrate capacitance
xcap1_0 node bot1 sky130_fd_pr__cap_mim_m3_1 w=2.48 l=2.615
* unit MIM, 2.48 x 2.615 um to make up for its plate's wiring and the tie's substrate capacitance
xcap1_1 node bot1 sky130_fd_pr__cap_mim_m3_1 w=2.48 l=2.615

* bit 2
* 4 x 0.84 um, one unit's width for each unit of the bit
xsw2 bot2 b2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* tie, W 0.35 L 20.61, 152 kOhm for four units; drawn as a snake of 2 x 9.64 um
xtie2 bot2 node vss sky130_fd_pr__res_xhigh_po w=0.35 l=20.61
* unit MIM, 2.46 x 2.49 um to make up for its plate's wiring and the tie's substrate capacitance
xcap2_0 node bot2 sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.49
* unit MIM, 2.46 x 2.49 um to make up for its plate's wiring and the tie's substrate capacitance
xcap2_1 node bot2 sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.49
* unit MIM, 2.46 x 2.49 um to make up for its plate's wiring and the tie's substrate capacitance
xcap2_2 node bot2 sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.49
* unit MIM, 2.46 x 2.49 um to make up for its plate's wiring and the tie's substrate capacitance
xcap2_3 node bot2 sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.49

* bit 3
* 8 x 0.84 um, one unit's width for each unit of the bit
xsw3 bot3 b3 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
* tie, W 0.35 L 10.29, 76 kOhm for eight units; drawn as a snake of 2 x 4.48 um
xtie3 bot3 node vss sky130_fd_pr__res_xhigh_po w=0.35 l=10.29
* unit MIM
xcap3_0 node bot3 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap3_1 node bot3 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap3_2 node bot3 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap3_3 node bot3 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap3_4 node bot3 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap3_5 node bot3 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap3_6 node bot3 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap3_7 node bot3 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45

* bit 4
* 16 x 0.84 um, one unit's width for each unit of the bit
xsw4 bot4 b4 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
* tie, W 0.69 L 11.99, 38 kOhm for sixteen units, wider so that it is not shorter than the others;
* drawn as a snake of 2 x 5.50 um
xtie4 bot4 node vss sky130_fd_pr__res_xhigh_po w=0.69 l=11.99
* unit MIM
xcap4_0 node bot4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap4_1 node bot4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap4_2 node bot4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap4_3 node bot4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap4_4 node bot4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap4_5 node bot4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap4_6 node bot4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap4_7 node bot4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap4_8 node bot4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap4_9 node bot4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap4_10 node bot4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap4_11 node bot4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap4_12 node bot4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap4_13 node bot4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap4_14 node bot4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* unit MIM
xcap4_15 node bot4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
.ends cap_bank
