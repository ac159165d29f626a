* fine_dac: 8-bit current-steering DAC, 15 unary cells of 16 LSB and four binary bits
.subckt fine_dac vdd vss d0 d1 d2 d3 d4 d5 d6 d7 ibias vtune

* Every current that sets a ratio comes from the unit p device, W 1.28 L 3.66, and a group of
* units is one instance with equal m and mult, which the kit's mismatch model treats as that
* many independent units. No ratio is made by width, because this kit's threshold moves with it.

* reference diode
* 42 units share the bias block's 41 uA: 0.98 uA, one LSB into the load. While the bias is
* disabled its hold device draws a few uA through them, which keeps the bus near threshold.
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=42 mult=42 ad=0.3712 as=0.3712 pd=3.14 ps=3.14

* pedestal
* Two resistors from vdd put 0.32 of the supply (0.58 V) on vtune at code 0, and the bleed adds
* the rest of the 0.6 V. With the load they leave 3.2 kOhm on vtune, which the DCO's tail gates
* need for the specification's time constant at the slow corner.
* W 1.41 L 20.6: the two make 2.1 times the load
xpedestal1 vdd pedestal vss sky130_fd_pr__res_high_po w=1.41 l=20.6
* W 1.41 L 20.6: the two make 2.1 times the load
xpedestal2 pedestal vtune vss sky130_fd_pr__res_high_po w=1.41 l=20.6
* 8 units: 8 LSB, which keep the cascode conducting at code 0
xbleed sum ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=8 mult=8 ad=0.3712 as=0.3712 pd=3.14 ps=3.14

* cascode bias
* vcas sits one replica gate drop below a 0.5 V step from vdd, which holds the summing node about
* 0.45 V below vdd at mid-scale and leaves the rest of the headroom to the cascode. At enable vcas
* must fall about 0.7 V once the mirror bus conducts, and it has to arrive before the bus settles,
* or the summing node and the cell drains drag the bus down as they follow and vtune overshoots.
* 8 units, 7.8 uA: twice the earlier tap, so that vcas settles before the bus does
xtap tap ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=8 mult=8 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 2 L 4: long, so the copies follow it within 1 %
xtap_diode tap tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two copies of the tap diode: 15.6 uA down the replica
xbias_mirror vcas tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 1.41 L 135 (32 kOhm): 0.5 V at 15.6 uA, a drop that tracks the load as the LSB does
xbias_resistor vdd vcas_top vss sky130_fd_pr__res_high_po w=1.41 l=135
* a tenth of the cascode, near its current density at mid-scale
xreplica vcas vcas vcas_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W 3 L 3, about 75 fF beside the cascode gates' 0.25 pF, enough to hold vcas through code steps.
* At W 10 L 10 vcas came late at enable and vtune overshot by 24 mV at ss.
xbias_bypass vdd vcas vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cascodes
* Every unit drains into sum (on) or dump (off), and the cascodes hold both near the same level,
* so the unit array's junctions stay off vtune and a cell that switches near mid-scale moves its
* drain by a few tens of mV.
* Above about code 220 the output cascode runs out of headroom and the top codes compress a little.
* W 80 L 0.2: Vds(sat) near 0.11 V at mid-scale, and the only drain junction on vtune
xcascode vtune vcas sum vdd sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=23.2 as=23.2 pd=160.58 ps=160.58
* W 56 L 0.2: with its drain at vss, it puts dump at the level of sum at mid-scale
xdump_cascode vss vcas dump vdd sky130_fd_pr__pfet_01v8 w=56 l=0.2 ad=16.24 as=16.24 pd=112.58 ps=112.58

* row and column thermometers
* minimum
xrow1_gate_na row1b d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xrow1_gate_nb row1b d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xrow1_gate_pa row1_gate_x d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xrow1_gate_pb row1b d6 row1_gate_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xrow2_gate_n row2b d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xrow2_gate_p row2b d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xrow3_gate_na row3b d7 row3_gate_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xrow3_gate_nb row3_gate_x d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xrow3_gate_pa row3b d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xrow3_gate_pb row3b d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* doubled for a fan-out of seven
xrow1_driver_n row1 row1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the n width
xrow1_driver_p row1 row1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* doubled for a fan-out of seven
xrow2_driver_n row2 row2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the n width
xrow2_driver_p row2 row2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* doubled for a fan-out of seven
xrow3_driver_n row3 row3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the n width
xrow3_driver_p row3 row3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* minimum
xcolumn1_gate_na column1b d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcolumn1_gate_nb column1b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcolumn1_gate_pa column1_gate_x d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcolumn1_gate_pb column1b d4 column1_gate_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcolumn2_gate_n column2b d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcolumn2_gate_p column2b d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcolumn3_gate_na column3b d5 column3_gate_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcolumn3_gate_nb column3_gate_x d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcolumn3_gate_pa column3b d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcolumn3_gate_pb column3b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* doubled for a fan-out of four
xcolumn1_driver_n column1 column1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the n width
xcolumn1_driver_p column1 column1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* doubled for a fan-out of four
xcolumn2_driver_n column2 column2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the n width
xcolumn2_driver_p column2 column2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* doubled for a fan-out of four
xcolumn3_driver_n column3 column3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the n width
xcolumn3_driver_p column3 column3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* binary bits
* The first two inverters are long, so each bit switches 45 to 75 ps after the unary cells. At a
* major carry the new cell then comes on before the bits let go, and the output overshoots briefly
* instead of dipping below both codes.
* bit 0
* L 0.3 for the carry delay
xbit0_a_n bit0_1 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.3 for the carry delay
xbit0_a_p bit0_1 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* L 0.4 for the carry delay
xbit0_b_n bit0_2 bit0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.4 for the carry delay
xbit0_b_p bit0_2 bit0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xbit0_c_n bit0_onb bit0_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xbit0_c_p bit0_onb bit0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xbit0_d_n bit0_on bit0_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xbit0_d_p bit0_on bit0_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 1 unit
xbit0_source bit0_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* minimum
xbit0_out sum bit0_onb bit0_drain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xbit0_dump dump bit0_on bit0_drain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1
* L 0.3 for the carry delay
xbit1_a_n bit1_1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.3 for the carry delay
xbit1_a_p bit1_1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* L 0.4 for the carry delay
xbit1_b_n bit1_2 bit1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.4 for the carry delay
xbit1_b_p bit1_2 bit1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xbit1_c_n bit1_onb bit1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xbit1_c_p bit1_onb bit1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xbit1_d_n bit1_on bit1_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xbit1_d_p bit1_on bit1_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2 units
xbit1_source bit1_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=2 mult=2 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* minimum, 0.21 um a LSB like the wider switches
xbit1_out sum bit1_onb bit1_drain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 0.21 um a LSB like the wider switches
xbit1_dump dump bit1_on bit1_drain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2
* L 0.3 for the carry delay
xbit2_a_n bit2_1 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.3 for the carry delay
xbit2_a_p bit2_1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* L 0.4 for the carry delay
xbit2_b_n bit2_2 bit2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.4 for the carry delay
xbit2_b_p bit2_2 bit2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xbit2_c_n bit2_onb bit2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xbit2_c_p bit2_onb bit2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xbit2_d_n bit2_on bit2_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xbit2_d_p bit2_on bit2_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 4 units
xbit2_source bit2_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=4 mult=4 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 0.84, 0.21 um a LSB so every switch drops the same
xbit2_out sum bit2_onb bit2_drain vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W 0.84, 0.21 um a LSB so every switch drops the same
xbit2_dump dump bit2_on bit2_drain vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 3
* L 0.3 for the carry delay
xbit3_a_n bit3_1 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.3 for the carry delay
xbit3_a_p bit3_1 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* L 0.4 for the carry delay
xbit3_b_n bit3_2 bit3_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.4 for the carry delay
xbit3_b_p bit3_2 bit3_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xbit3_c_n bit3_onb bit3_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xbit3_c_p bit3_onb bit3_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xbit3_d_n bit3_on bit3_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xbit3_d_p bit3_on bit3_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 8 units
xbit3_source bit3_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=8 mult=8 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 1.68, 0.21 um a LSB so every switch drops the same
xbit3_out sum bit3_onb bit3_drain vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* W 1.68, 0.21 um a LSB so every switch drops the same
xbit3_dump dump bit3_on bit3_drain vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* unary cells
* Cell k = 4 row + column is on when row + 1 is set, or row and column both are (row 0 and
* column 0 are always set, row 4 never).
* cell 1
* minimum
xcell1_gate_na cell1_onb row1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell1_gate_nb cell1_onb column1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell1_gate_pa cell1_gate_x row1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell1_gate_pb cell1_onb column1 cell1_gate_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell1_inverter_n cell1_on cell1_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell1_inverter_p cell1_on cell1_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 16 units
xcell1_source cell1_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=16 mult=16 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 3.36, 0.21 um a LSB like bits 1 to 3
xcell1_out sum cell1_onb cell1_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* equal to the out switch
xcell1_dump dump cell1_on cell1_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* cell 2
* minimum
xcell2_gate_na cell2_onb row1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell2_gate_nb cell2_onb column2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell2_gate_pa cell2_gate_x row1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell2_gate_pb cell2_onb column2 cell2_gate_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell2_inverter_n cell2_on cell2_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell2_inverter_p cell2_on cell2_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 16 units
xcell2_source cell2_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=16 mult=16 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 3.36, 0.21 um a LSB like bits 1 to 3
xcell2_out sum cell2_onb cell2_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* equal to the out switch
xcell2_dump dump cell2_on cell2_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* cell 3
* minimum
xcell3_gate_na cell3_onb row1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell3_gate_nb cell3_onb column3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell3_gate_pa cell3_gate_x row1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell3_gate_pb cell3_onb column3 cell3_gate_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell3_inverter_n cell3_on cell3_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell3_inverter_p cell3_on cell3_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 16 units
xcell3_source cell3_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=16 mult=16 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 3.36, 0.21 um a LSB like bits 1 to 3
xcell3_out sum cell3_onb cell3_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* equal to the out switch
xcell3_dump dump cell3_on cell3_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* cell 4
* minimum
xcell4_gate_n cell4_onb row1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell4_gate_p cell4_onb row1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell4_inverter_n cell4_on cell4_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell4_inverter_p cell4_on cell4_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 16 units
xcell4_source cell4_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=16 mult=16 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 3.36, 0.21 um a LSB like bits 1 to 3
xcell4_out sum cell4_onb cell4_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* equal to the out switch
xcell4_dump dump cell4_on cell4_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* cell 5
* minimum
xcell5_gate_na1 cell5_onb row1 cell5_gate_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell5_gate_na2 cell5_gate_x column1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell5_gate_nb cell5_onb row2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell5_gate_pb cell5_gate_y row2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell5_gate_pa1 cell5_onb row1 cell5_gate_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell5_gate_pa2 cell5_onb column1 cell5_gate_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell5_inverter_n cell5_on cell5_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell5_inverter_p cell5_on cell5_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 16 units
xcell5_source cell5_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=16 mult=16 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 3.36, 0.21 um a LSB like bits 1 to 3
xcell5_out sum cell5_onb cell5_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* equal to the out switch
xcell5_dump dump cell5_on cell5_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* cell 6
* minimum
xcell6_gate_na1 cell6_onb row1 cell6_gate_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell6_gate_na2 cell6_gate_x column2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell6_gate_nb cell6_onb row2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell6_gate_pb cell6_gate_y row2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell6_gate_pa1 cell6_onb row1 cell6_gate_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell6_gate_pa2 cell6_onb column2 cell6_gate_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell6_inverter_n cell6_on cell6_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell6_inverter_p cell6_on cell6_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 16 units
xcell6_source cell6_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=16 mult=16 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 3.36, 0.21 um a LSB like bits 1 to 3
xcell6_out sum cell6_onb cell6_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* equal to the out switch
xcell6_dump dump cell6_on cell6_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* cell 7
* minimum
xcell7_gate_na1 cell7_onb row1 cell7_gate_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell7_gate_na2 cell7_gate_x column3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell7_gate_nb cell7_onb row2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell7_gate_pb cell7_gate_y row2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell7_gate_pa1 cell7_onb row1 cell7_gate_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell7_gate_pa2 cell7_onb column3 cell7_gate_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell7_inverter_n cell7_on cell7_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell7_inverter_p cell7_on cell7_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 16 units
xcell7_source cell7_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=16 mult=16 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 3.36, 0.21 um a LSB like bits 1 to 3
xcell7_out sum cell7_onb cell7_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* equal to the out switch
xcell7_dump dump cell7_on cell7_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* cell 8
* minimum
xcell8_gate_n cell8_onb row2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell8_gate_p cell8_onb row2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell8_inverter_n cell8_on cell8_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell8_inverter_p cell8_on cell8_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 16 units
xcell8_source cell8_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=16 mult=16 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 3.36, 0.21 um a LSB like bits 1 to 3
xcell8_out sum cell8_onb cell8_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* equal to the out switch
xcell8_dump dump cell8_on cell8_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* cell 9
* minimum
xcell9_gate_na1 cell9_onb row2 cell9_gate_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell9_gate_na2 cell9_gate_x column1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell9_gate_nb cell9_onb row3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell9_gate_pb cell9_gate_y row3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell9_gate_pa1 cell9_onb row2 cell9_gate_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell9_gate_pa2 cell9_onb column1 cell9_gate_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell9_inverter_n cell9_on cell9_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell9_inverter_p cell9_on cell9_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 16 units
xcell9_source cell9_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=16 mult=16 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 3.36, 0.21 um a LSB like bits 1 to 3
xcell9_out sum cell9_onb cell9_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* equal to the out switch
xcell9_dump dump cell9_on cell9_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* cell 10
* minimum
xcell10_gate_na1 cell10_onb row2 cell10_gate_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell10_gate_na2 cell10_gate_x column2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell10_gate_nb cell10_onb row3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell10_gate_pb cell10_gate_y row3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell10_gate_pa1 cell10_onb row2 cell10_gate_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell10_gate_pa2 cell10_onb column2 cell10_gate_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell10_inverter_n cell10_on cell10_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell10_inverter_p cell10_on cell10_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 16 units
xcell10_source cell10_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=16 mult=16 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 3.36, 0.21 um a LSB like bits 1 to 3
xcell10_out sum cell10_onb cell10_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* equal to the out switch
xcell10_dump dump cell10_on cell10_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* cell 11
* minimum
xcell11_gate_na1 cell11_onb row2 cell11_gate_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell11_gate_na2 cell11_gate_x column3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell11_gate_nb cell11_onb row3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell11_gate_pb cell11_gate_y row3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell11_gate_pa1 cell11_onb row2 cell11_gate_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell11_gate_pa2 cell11_onb column3 cell11_gate_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell11_inverter_n cell11_on cell11_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell11_inverter_p cell11_on cell11_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 16 units
xcell11_source cell11_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=16 mult=16 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 3.36, 0.21 um a LSB like bits 1 to 3
xcell11_out sum cell11_onb cell11_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* equal to the out switch
xcell11_dump dump cell11_on cell11_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* cell 12
* minimum
xcell12_gate_n cell12_onb row3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell12_gate_p cell12_onb row3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell12_inverter_n cell12_on cell12_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell12_inverter_p cell12_on cell12_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 16 units
xcell12_source cell12_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=16 mult=16 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 3.36, 0.21 um a LSB like bits 1 to 3
xcell12_out sum cell12_onb cell12_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* equal to the out switch
xcell12_dump dump cell12_on cell12_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* cell 13
* minimum
xcell13_gate_na cell13_onb row3 cell13_gate_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell13_gate_nb cell13_gate_x column1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell13_gate_pa cell13_onb row3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell13_gate_pb cell13_onb column1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell13_inverter_n cell13_on cell13_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell13_inverter_p cell13_on cell13_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 16 units
xcell13_source cell13_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=16 mult=16 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 3.36, 0.21 um a LSB like bits 1 to 3
xcell13_out sum cell13_onb cell13_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* equal to the out switch
xcell13_dump dump cell13_on cell13_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* cell 14
* minimum
xcell14_gate_na cell14_onb row3 cell14_gate_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell14_gate_nb cell14_gate_x column2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell14_gate_pa cell14_onb row3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell14_gate_pb cell14_onb column2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell14_inverter_n cell14_on cell14_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell14_inverter_p cell14_on cell14_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 16 units
xcell14_source cell14_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=16 mult=16 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 3.36, 0.21 um a LSB like bits 1 to 3
xcell14_out sum cell14_onb cell14_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* equal to the out switch
xcell14_dump dump cell14_on cell14_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* cell 15
* minimum
xcell15_gate_na cell15_onb row3 cell15_gate_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell15_gate_nb cell15_gate_x column3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xcell15_gate_pa cell15_onb row3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell15_gate_pb cell15_onb column3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xcell15_inverter_n cell15_on cell15_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xcell15_inverter_p cell15_on cell15_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 16 units
xcell15_source cell15_drain ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=3.66 m=16 mult=16 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* W 3.36, 0.21 um a LSB like bits 1 to 3
xcell15_out sum cell15_onb cell15_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* equal to the out switch
xcell15_dump dump cell15_on cell15_drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* load
* W 1.41 L 19.6, about 4.7 kOhm, in the material of the bias block's resistors, so the LSB tracks
xload vtune vss vss sky130_fd_pr__res_high_po w=1.41 l=19.6
* cascode drain to the output pin, 20 um of met2
cw_vtune vtune vss 3f
* summing node across the array, 60 um of met2
cw_sum sum vss 9f
.ends fine_dac
