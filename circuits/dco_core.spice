* dco_core: four-stage differential dual-loop ring with a switched MIM bank on every node
.subckt dco_core vdd vss vtune b0 b1 b2 b3 b4 outp outn

* ring
* Each stage drives its next stage's primary inputs and, as the secondary input, the stage after
* that. Stage 0 takes stage 3's outputs crossed, which makes the loop inverting.
xstage0 vdd vss ring3n ring3p ring2n ring2p ring0p ring0n vtune dco_stage
xstage1 vdd vss ring0p ring0n ring3n ring3p ring1p ring1n vtune dco_stage
xstage2 vdd vss ring1p ring1n ring0p ring0n ring2p ring2n vtune dco_stage
xstage3 vdd vss ring2p ring2n ring1p ring1n ring3p ring3n vtune dco_stage

* coarse bands, one bank on every ring node
xbank_ring0p ring0p vss b0 b1 b2 b3 b4 cap_bank
xbank_ring0n ring0n vss b0 b1 b2 b3 b4 cap_bank
xbank_ring1p ring1p vss b0 b1 b2 b3 b4 cap_bank
xbank_ring1n ring1n vss b0 b1 b2 b3 b4 cap_bank
xbank_ring2p ring2p vss b0 b1 b2 b3 b4 cap_bank
xbank_ring2n ring2n vss b0 b1 b2 b3 b4 cap_bank
xbank_ring3p ring3p vss b0 b1 b2 b3 b4 cap_bank
xbank_ring3n ring3n vss b0 b1 b2 b3 b4 cap_bank

* taps
* Inverters on stage 3 give outp in phase with ring3p and outn with ring3n.
* n 2 um: drives the divider or prescaler, the output buffer and 60 um of wire with 20 to 80 %
* edges of 55 to 70 ps at tt
xtapp_n outp ring3n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p 4 um, twice the n for a centred threshold
xtapp_p outp ring3n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* equal to the outp tap
xtapn_n outn ring3p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equal to the outp tap
xtapn_p outn ring3p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummy taps
* The same inverter on the six other ring nodes gives every node the same load and every stage
* the same delay. Their outputs are left open.
* equal to a tap
xdummy_ring0p_n dummy_ring0p ring0p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equal to a tap
xdummy_ring0p_p dummy_ring0p ring0p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* equal to a tap
xdummy_ring0n_n dummy_ring0n ring0n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equal to a tap
xdummy_ring0n_p dummy_ring0n ring0n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* equal to a tap
xdummy_ring1p_n dummy_ring1p ring1p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equal to a tap
xdummy_ring1p_p dummy_ring1p ring1p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* equal to a tap
xdummy_ring1n_n dummy_ring1n ring1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equal to a tap
xdummy_ring1n_p dummy_ring1n ring1n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* equal to a tap
xdummy_ring2p_n dummy_ring2p ring2p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equal to a tap
xdummy_ring2p_p dummy_ring2p ring2p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* equal to a tap
xdummy_ring2n_n dummy_ring2n ring2n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equal to a tap
xdummy_ring2n_p dummy_ring2n ring2n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends dco_core
