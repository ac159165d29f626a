* outbuf: differential to single-ended converter and spine driver

.subckt outbuf vdd vss inp inn clk_out

* input inverters, one on each tap
* small, sets the load that each DCO tap sees
XIP1 a inp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* nfet half of the inp inverter
XIN1 a inp vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* equal to the inp inverter, keeps the taps balanced
XIP2 b inn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* nfet half of the inn inverter
XIN2 b inn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* cross-coupled pair
* The weak latch pulls the crossings of a and b together, so the duty cycle
* follows the differential crossing and not the single-ended thresholds.
* about a third of the input inverter
XXP1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* nfet half of the a-side keeper
XXN1 a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about a third of the input inverter
XXP2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* nfet half of the b-side keeper
XXN2 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy on b, the same gate load as the first chain stage on a
XDP vdd b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* nfet half of the dummy, source and drain on the rail
XDN vss b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverter chain, taper of about 3
* first stage, pfet 2.4x for equal rise and fall
XCP1 c1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* nfet half of stage 1
XCN1 c1 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 2
XCP2 c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
* nfet half of stage 2
XCN2 c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* last stage, sized for 120 ps edges into 200 fF at ss
XCP3 clk_out c2 vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
* nfet half of the last stage
XCN3 clk_out c2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends outbuf
