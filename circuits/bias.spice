* bias: constant-gm reference with start-up and a Vgs-over-R output
.subckt bias vdd vss en ibias

* enable inverter
* minimum devices, it drives only the power-down gates
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for a balanced edge
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* constant-gm core
* W 32 L 1, weak inversion at 6 uA: ngate falls about 0.4 mV/K, which lowers vtune's top at the hot,
* low-supply corner where the DAC has least headroom. L 1 rather than 2 halves the gate on ngate,
* so the core settles within 0.3 % about 40 ns sooner at ss, -40 C.
xcore_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* four copies of the diode give K = 4
xcore_wide1 pgate ngate rsrc vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* four copies of the diode give K = 4
xcore_wide2 pgate ngate rsrc vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* four copies of the diode give K = 4
xcore_wide3 pgate ngate rsrc vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* four copies of the diode give K = 4
xcore_wide4 pgate ngate rsrc vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* two unit segments (8 kOhm) set the core current near 6 uA
xcore_res1 rsrc rmid vss sky130_fd_pr__res_high_po w=1.41 l=16
* two unit segments (8 kOhm) set the core current near 6 uA
xcore_res2 rmid vss vss sky130_fd_pr__res_high_po w=1.41 l=16
* W 8 L 2: Vsg near 1.23 V at 6 uA, long L for a supply-independent mirror
xcore_pdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* equal to the p diode
xcore_pmirror shift pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* low-Vt level shift above ngate, so that the follower can copy ngate
xshift shift shift ngate vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Vgs over R
* The follower copies ngate, less a small PTAT step, onto 10 unit segments. The output current
* times the DAC's load resistor, res_high_po of the same width, is then free of the resistor's
* corners and falls 6 to 7 % from tt to ss at 125 C, where the DAC has least headroom.
* a quarter of the level shift's width: vconv sits 0.17 V below ngate, a gap that grows with
* temperature
xfollow pconv shift vconv vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ten unit segments (40 kOhm): 10 uA from 0.40 V
xconv_res1 vconv r1 vss sky130_fd_pr__res_high_po w=1.41 l=16
* ten unit segments (40 kOhm): 10 uA from 0.40 V
xconv_res2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=16
* ten unit segments (40 kOhm): 10 uA from 0.40 V
xconv_res3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=16
* ten unit segments (40 kOhm): 10 uA from 0.40 V
xconv_res4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=16
* ten unit segments (40 kOhm): 10 uA from 0.40 V
xconv_res5 r4 r5 vss sky130_fd_pr__res_high_po w=1.41 l=16
* ten unit segments (40 kOhm): 10 uA from 0.40 V
xconv_res6 r5 r6 vss sky130_fd_pr__res_high_po w=1.41 l=16
* ten unit segments (40 kOhm): 10 uA from 0.40 V
xconv_res7 r6 r7 vss sky130_fd_pr__res_high_po w=1.41 l=16
* ten unit segments (40 kOhm): 10 uA from 0.40 V
xconv_res8 r7 r8 vss sky130_fd_pr__res_high_po w=1.41 l=16
* ten unit segments (40 kOhm): 10 uA from 0.40 V
xconv_res9 r8 r9 vss sky130_fd_pr__res_high_po w=1.41 l=16
* ten unit segments (40 kOhm): 10 uA from 0.40 V
xconv_res10 r9 vss vss sky130_fd_pr__res_high_po w=1.41 l=16
* low-Vt and wide (Vsg near 0.6 V) to leave the follower 0.7 V, L 2 for a close mirror
xconv_pdiode pconv pconv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* equal to the p diode
xconv_pmirror nout pconv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* output mirror
* W 4 L 2, moderate inversion, saturated with the 0.66 V that the DAC's diode leaves
xout_diode nout nout vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four copies of the diode: ibias = 4 x 10 uA, quick to charge the DAC's 25 pF mirror bus
xout_mirror1 ibias nout vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four copies of the diode: ibias = 4 x 10 uA, quick to charge the DAC's 25 pF mirror bus
xout_mirror2 ibias nout vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four copies of the diode: ibias = 4 x 10 uA, quick to charge the DAC's 25 pF mirror bus
xout_mirror3 ibias nout vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four copies of the diode: ibias = 4 x 10 uA, quick to charge the DAC's 25 pF mirror bus
xout_mirror4 ibias nout vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* The weak pull-up lifts start while the core is off, and the injector then pulls pgate down and
* ngate up. Once ngate nears its working level, start falls and the injector is off. The sense
* device is low-Vt because ngate is only 0.53 to 0.6 V, and an ordinary device left the injector
* on at -40 C.
* W 0.42 L 16: under 1 uA while the core runs (the kit's ss bin fails above L = 16)
xstart_pullup start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low-Vt, W 4 L 0.5: outweighs the pull-up once ngate passes about 0.4 V, early enough that the
* core cannot rest with pgate and ngate tied through the injector
xstart_sense start ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W 1 L 0.5: tens of uA while the core is off
xstart_inject pgate start ngate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, holds start low while disabled
xstart_clear start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
* minimum switches, every bias node is pulled to its off rail while en is low
xoff_pgate pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum switch
xoff_ngate ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum switch
xoff_shift shift enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum switch
xoff_pconv pconv en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum switch
xoff_nout nout enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The DAC's mirror bus is held near its threshold while disabled, so that at enable it has only
* 0.2 to 0.3 V to fall rather than 1.2 V. Its standby current, 2 to 5 uA, runs through the
* DAC's reference diode.
* W 0.42 L 16, a few uA at every corner, well under the 32 uA of ibias at ss
xhold ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
