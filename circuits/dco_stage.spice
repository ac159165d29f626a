* dco_stage: dual-loop delay cell with a vtune-gated PMOS latch load
.subckt dco_stage vdd vss inp inn auxp auxn outp outn vtune

* primary inputs
* W 4 L 0.15: minimum length, since L 0.3 costs a fifth of the ring's top speed
xnm1 outn inp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* equal to nm1
xnm2 outp inn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* secondary inputs, driven from the stage before last
* W 10 L 0.15: the early pull-up carries the rising edge and sets the top band, which must clear
* 880 MHz at ss
xpm1 outn auxp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* equal to pm1
xpm2 outp auxn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tuned latch
* W 2 L 0.3: small, since the tail devices set the tuning and a wider latch only slows the ring
xpm3 latn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equal to pm3
xpm4 latp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Native W 16 L 0.9: its threshold near zero puts the whole 0.6 to 1.4 V span of vtune above
* turn-on, where the frequency falls linearly, and the long gate keeps flicker noise low.
xnm3 latn vtune outn vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58
* equal to nm3
xnm4 latp vtune outp vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58

* fixed latch
* W 10 L 0.3: always on, so that a common-mode oscillation dies out. Started from the symmetric
* operating point (tt, band 0, vtune 1.0 V), the ring kept one at W 6 and lost it at W 8.
xpm5 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
* equal to pm5
xpm6 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends dco_stage
