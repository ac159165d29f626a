* bbpd: bang-bang detector, TSPC sampler on ref and a retiming flop about 2 ns later

.subckt bbpd vdd vss ref div sign

* input buffers, equal first stages on both pins
* small first inverter, sets the load on the reference input
XRP1 rb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nfet half of the ref input inverter
XRN1 rb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the sampler's clocked devices and the delay line
XRP2 rc rb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nfet half of the sampler clock driver
XRN2 rc rb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as the ref input inverter, so both pins see the same load
XDP1 db div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nfet half of the div input inverter
XDN1 db div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* offset replica on the div path
* The sampler decides about 40 ps after the clock edge, the time its
* evaluate stack takes to pull sy to the trip point of the next stage. The
* div path repeats that discharge in a two-device stack of its own, so the
* sign flips within 3 ps of zero skew at every corner and temperature.
* 2.58 + 0.42 um loads db exactly as the sampler clock driver loads rb
XDP3 de db vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74
* nfet half of the replica's input inverter
XDN3 de db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica pull-up, only the falling edge of df matters
XDP4 df de vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* replica stack, 2.5 um sets the residual offset near zero at tt
XDN4 df de dg vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* lower device of the replica stack
XDN5 dg de vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* drives the sampler's data devices, wide pfet for a fast rising edge
XDP2 dc df vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum nfet, the falling edge of div is not sampled
XDN2 dc df vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sampler stage 1, p-C2MOS latch transparent while ref is low
* data pull-up
XSP1 sp1 dc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clocked pull-up
XSP2 sx rc sp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide pull-down so that sx falls fast once div rises
XSN1 sx dc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* sampler stage 2, precharged while ref is low
* precharge device
XSP3 sy rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* evaluate stack, data device
XSN2 sy sx se vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* evaluate stack, clocked foot
XSN3 se rc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sampler stage 3, holds the decision while ref is high
* pull-up of the decision node
XSP4 sz sy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clocked device of the pull-down
XSN4 sz rc sf vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* data device of the pull-down
XSN5 sf sy vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* gain stage after the decision node, samp = div at the ref edge
XSP5 samp sz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nfet half of the gain stage
XSN6 samp sz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay line for the retiming clock
* Long-channel inverters into gate capacitors set about 0.35 ns a stage at tt,
* 1.5 ns in all, so the retimed sign is valid before 3 ns at ss.
* long channel sets a slow, low-power stage, pfet 3x for equal edges
XLP1 l1 rc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* nfet half of delay stage 1
XLN1 l1 rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate capacitor, 1.5 x 1 um, about 13 fF
XLC1 vss l1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* as stage 1
XLP2 l2 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* as stage 1
XLN2 l2 l1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as stage 1
XLC2 vss l2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* as stage 1
XLP3 l3 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* as stage 1
XLN3 l3 l2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as stage 1
XLC3 vss l3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* as stage 1
XLP4 l4 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* as stage 1
XLN4 l4 l3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as stage 1
XLC4 vss l4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* sharpens the slow edge of the line
XLP5 rdb l4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nfet half of the sharpening inverter
XLN5 rdb l4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* retiming clock, drives four gates of the flop
XLP6 rd rdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nfet half of the retiming clock driver
XLN6 rd rdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* retiming flop, master transparent while rd is low
* minimum gate, 50 MHz
XTN1 m rdb samp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet half of the master gate
XTP1 m rd samp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master inverter
XMP1 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nfet half of the master inverter
XMN1 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master keeper, minimum size
XKP1 m mb kp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while rd is high
XKP2 kp1 rdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while rd is high
XKN2 kn1 rd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master keeper pull-down
XKN1 m mb kn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* retiming flop, slave transparent while rd is high
* minimum gate
XTN2 sl rd mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet half of the slave gate
XTP2 sl rdb mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter, drives the logic's input buffer and about 50 um of wire
XOP1 sign sl vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* nfet half of the output inverter
XON1 sign sl vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* slave keeper, minimum size
XKP3 sl sign kp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while rd is low
XKP4 kp3 rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper clock device, on while rd is low
XKN4 kn3 rdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave keeper pull-down
XKN3 sl sign kn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire to the logic's input buffer, about 50 um of met2
cw_sign sign vss 7.5f

.ends bbpd
