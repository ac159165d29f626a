* prescaler: three TSPC divide-by-2 stages for the frequency monitor

.subckt prescaler vdd vss clk fmon

* stage 1, toggles on the rising edge of clk
* data pull-up of the p-C2MOS latch, 1.5 um for 1.6 GHz at ss
XP11 p1 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* clocked pull-up, same width as its stack partner
XP12 x1 clk p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* single pull-down against the stacked pull-up
XN11 x1 fb1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* precharge of the evaluate node
XP13 y1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* evaluate stack, data device
XN12 y1 x1 e1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* evaluate stack, clocked foot
XN13 e1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up of the fed-back output
XP14 fb1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* clocked device of the output pull-down
XN14 fb1 clk f1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* data device of the output pull-down
XN15 f1 y1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter isolating fb1 from the next clock load
XP15 c2 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet half of the isolating inverter
XN16 c2 fb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* stage 2, toggles on the rising edge of c2
* data pull-up of the p-C2MOS latch, 1 um for 0.8 GHz at ss
XP21 p2 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clocked pull-up, same width as its stack partner
XP22 x2 c2 p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* single pull-down against the stacked pull-up
XN21 x2 fb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* precharge of the evaluate node
XP23 y2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* evaluate stack, data device
XN22 y2 x2 e2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* evaluate stack, clocked foot
XN23 e2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* pull-up of the fed-back output
XP24 fb2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clocked device of the output pull-down
XN24 fb2 c2 f2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* data device of the output pull-down
XN25 f2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* inverter isolating fb2 from the next clock load
XP25 c3 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nfet half of the isolating inverter
XN26 c3 fb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 3, toggles on the rising edge of c3
* data pull-up of the p-C2MOS latch, 0.84 um for 0.4 GHz at ss
XP31 p3 fb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clocked pull-up, same width as its stack partner
XP32 x3 c3 p3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* single pull-down against the stacked pull-up
XN31 x3 fb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge of the evaluate node
XP33 y3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* evaluate stack, data device
XN32 y3 x3 e3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* evaluate stack, clocked foot
XN33 e3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pull-up of the fed-back output
XP34 fb3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clocked device of the output pull-down
XN34 fb3 c3 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* data device of the output pull-down
XN35 f3 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* inverter isolating fb3 from the next clock load
XP35 fmb fb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nfet half of the isolating inverter
XN36 fmb fb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fmon driver
* second inverter for the monitor's standard-cell input and wire
XPO fmon fmb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* nfet half of the fmon driver
XNO fmon fmb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* wire to the logic's input buffer, about 50 um of met2
cw_fmon fmon vss 7.5f

.ends prescaler
