* div678: Johnson counter dividing by 6, 7 or 8 (s1 s0 = 00, 01, 10)

.subckt div678 vdd vss clk s0 s1 out

* local clock phases
* first clock inverter, its gate is the whole load on div2's q
XCP1 cb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nfet half of the first clock inverter
XCN1 cb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second clock inverter, drives half the gates of four flops
XCP2 c cb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nfet half of the second clock inverter
XCN2 c cb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clock spine across four flops, about 40 um of met1 each phase
cw_c c vss 6f
* clock spine, inverted phase
cw_cb cb vss 6f

* modulus select, e2 = !s1 and e3 = s0 | s1
* minimum inverter, static select
XSP1 e2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nfet half of the e2 inverter
XSN1 e2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pull-up of the select nor
XSP2 sn1 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pull-up of the select nor
XSP3 e3b s1 sn1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* parallel pull-down of the select nor
XSN2 e3b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* parallel pull-down of the select nor
XSN3 e3b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter for e3
XSP4 e3 e3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nfet half of the e3 inverter
XSN4 e3 e3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* feedback d0 = !(q2 e2 + q3 e3), the modulus of the ring
* aoi22 pull-up, q2 branch of the upper pair, 1 um each
XAP1 ap1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* aoi22 pull-up, e2 branch of the upper pair
XAP2 ap1 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* aoi22 pull-up, q3 branch of the lower pair
XAP3 d0 q3 ap1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* aoi22 pull-up, e3 branch of the lower pair
XAP4 d0 e3 ap1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* aoi22 pull-down, two in series, 0.65 um each
XAN1 d0 q2 an1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* aoi22 pull-down, select device
XAN2 an1 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* aoi22 pull-down, second branch
XAN3 d0 q3 an2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* aoi22 pull-down, select device
XAN4 an2 e3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* self-correction d2 = !(sl1 + sl0 sl2) = q1 (q0 + q2)
* Without it the ring can hold the states 010/101 at divide-by-6 and a second
* eight-state cycle at divide-by-8, since the block has no reset.
* aoi21 pull-up, series pair
XBP1 bp1 sl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* aoi21 pull-up, parallel with sl0
XBP2 bp1 sl2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* aoi21 pull-up, single
XBP3 d2 sl1 bp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* aoi21 pull-down, series pair
XBN1 d2 sl0 bn1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* aoi21 pull-down, series pair
XBN2 bn1 sl2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* aoi21 pull-down, single
XBN3 d2 sl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flop 0: master transparent while clk is low
* transmission gate sized for the 0.8 GHz clock at ss
XTN0a m0 cb d0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* pfet half of the master gate
XTP0a m0 c d0 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* master inverter, drives the slave gate and its own keeper
XIP0a mb0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet half of the master inverter
XIN0a mb0 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* master keeper, minimum size, clocked so it never fights the gate
XKP0a m0 mb0 kp0a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while clk is high
XKP0b kp0a cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while clk is high
XKN0b kn0a c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master keeper pull-down, minimum size
XKN0a m0 mb0 kn0a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flop 0: slave transparent while clk is high
* slave gate, same as the master gate
XTN0b sl0 c mb0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* pfet half of the slave gate
XTP0b sl0 cb mb0 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* output inverter for q0, a few gates of load
XIP0b q0 sl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet half of the output inverter
XIN0b q0 sl0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* slave keeper, minimum size
XKP0c sl0 q0 kp0c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while clk is low
XKP0d kp0c c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while clk is low
XKN0d kn0c cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave keeper pull-down, minimum size
XKN0c sl0 q0 kn0c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flop 1: master transparent while clk is low
* transmission gate sized for the 0.8 GHz clock at ss
XTN1a m1 cb q0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* pfet half of the master gate
XTP1a m1 c q0 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* master inverter, drives the slave gate and its own keeper
XIP1a mb1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet half of the master inverter
XIN1a mb1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* master keeper, minimum size, clocked so it never fights the gate
XKP1a m1 mb1 kp1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while clk is high
XKP1b kp1a cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while clk is high
XKN1b kn1a c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master keeper pull-down, minimum size
XKN1a m1 mb1 kn1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flop 1: slave transparent while clk is high
* slave gate, same as the master gate
XTN1b sl1 c mb1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* pfet half of the slave gate
XTP1b sl1 cb mb1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* output inverter for q1, a few gates of load
XIP1b q1 sl1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet half of the output inverter
XIN1b q1 sl1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* slave keeper, minimum size
XKP1c sl1 q1 kp1c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while clk is low
XKP1d kp1c c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while clk is low
XKN1d kn1c cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave keeper pull-down, minimum size
XKN1c sl1 q1 kn1c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flop 2: master transparent while clk is low
* transmission gate sized for the 0.8 GHz clock at ss
XTN2a m2 cb d2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* pfet half of the master gate
XTP2a m2 c d2 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* master inverter, drives the slave gate and its own keeper
XIP2a mb2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet half of the master inverter
XIN2a mb2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* master keeper, minimum size, clocked so it never fights the gate
XKP2a m2 mb2 kp2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while clk is high
XKP2b kp2a cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while clk is high
XKN2b kn2a c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master keeper pull-down, minimum size
XKN2a m2 mb2 kn2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flop 2: slave transparent while clk is high
* slave gate, same as the master gate
XTN2b sl2 c mb2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* pfet half of the slave gate
XTP2b sl2 cb mb2 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* output inverter for q2, a few gates of load
XIP2b q2 sl2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet half of the output inverter
XIN2b q2 sl2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* slave keeper, minimum size
XKP2c sl2 q2 kp2c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while clk is low
XKP2d kp2c c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while clk is low
XKN2d kn2c cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave keeper pull-down, minimum size
XKN2c sl2 q2 kn2c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flop 3: master transparent while clk is low
* transmission gate sized for the 0.8 GHz clock at ss
XTN3a m3 cb q2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* pfet half of the master gate
XTP3a m3 c q2 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* master inverter, drives the slave gate and its own keeper
XIP3a mb3 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet half of the master inverter
XIN3a mb3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* master keeper, minimum size, clocked so it never fights the gate
XKP3a m3 mb3 kp3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while clk is high
XKP3b kp3a cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while clk is high
XKN3b kn3a c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master keeper pull-down, minimum size
XKN3a m3 mb3 kn3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flop 3: slave transparent while clk is high
* slave gate, same as the master gate
XTN3b sl3 c mb3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* pfet half of the slave gate
XTP3b sl3 cb mb3 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* output inverter for q3, a few gates of load
XIP3b q3 sl3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet half of the output inverter
XIN3b q3 sl3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* slave keeper, minimum size
XKP3c sl3 q3 kp3c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while clk is low
XKP3d kp3c c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while clk is low
XKN3d kn3c cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave keeper pull-down, minimum size
XKN3c sl3 q3 kn3c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer on q1, the one flop output with no other load
* first buffer inverter, small load on q1
XOP1 ob q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet half of the first buffer inverter
XON1 ob q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drives the detector input and the wire to it
XOP2 out ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nfet half of the output inverter
XON2 out ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends div678
