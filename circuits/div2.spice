* div2: TSPC divide-by-2 on the DCO tap

.subckt div2 vdd vss clk q qb

* stage 1, p-C2MOS latch transparent while clk is low
* 1.5 um keeps the stacked pull-up of x fast at ss and 1.6 GHz
XP1 p1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* clocked pull-up, same width as its stack partner
XP2 x clk p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* single pull-down, 0.75 um is enough against the stacked pull-up
XN1 x fb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* stage 2, precharged while clk is low
* precharge device, one stack only
XP3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* evaluate stack, 1 um each discharges y within a quarter period at ss
XN2 y x n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clocked foot of the evaluate stack
XN3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 3, n-C2MOS latch transparent while clk is high
* pull-up of fb, 1.5 um against the feedback and output loads
XP4 fb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* clocked device of the pull-down stack
XN4 fb clk n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* data device of the pull-down stack
XN5 n3 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
* small first inverter keeps the dynamic node fb lightly loaded
XP5 qi fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet half of the first inverter
XN6 qi fb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* q drives the counter's clock inverter and 40 um of wire, about 12 fF
XP6 q qi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nfet half of the q driver
XN7 q qi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* qb is lightly loaded
XP7 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet half of the qb inverter
XN8 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends div2
