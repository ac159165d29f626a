hasten-lock DCO core alone: fastest band, vtune held at 0.6 V behind 3.2 kOhm, outputs loaded as in the IP

.include $ROOT/circuits/div2.spice
.include $ROOT/circuits/div678.spice
.include $ROOT/circuits/prescaler.spice
.include $ROOT/circuits/outbuf.spice

* supplies
vdd vdd 0 {vdd}

* band 0, every bit low through the logic's buffers
xbuf_b0 0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf_b1 0 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_b2 0 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf_b3 0 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf_b4 0 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2

* vtune at the fine DAC's code-0 level
vtune_level tune_source 0 0.6
* 3.2 kOhm at tt
xtune_r tune_source vtune 0 sky130_fd_pr__res_high_po w=1.41 l=12.7

* oscillator
xdco vdd 0 vtune b0 b1 b2 b3 b4 outp outn dco_core

* next stages, as in the analog top: div2 and div678 at N = 16, the prescaler, the output buffer
vsel s_in 0 {vdd}
xbuf_s1 s_in 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2
xbuf_s0 0 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2
xdiv2 vdd 0 outp q qb div2
xdiv678 vdd 0 q s0 s1 div div678
xpre vdd 0 outn fmon prescaler
xout vdd 0 outp outn clk_out outbuf
* 60 um of met2 from each tap to its loads
cw_outp outp 0 9f
cw_outn outn 0 9f
* 40 um of met1 from div2 to the counter, 80 um from the counter to the detector
cw_q q 0 6f
cw_div div 0 12f
* clock spine, 200 fF of MIM
xspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* A small differential offset starts the ring at once. The 40 bottom plates, named as the drawn
* core's labels name them in the extracted netlist, start near the nodes' mean, since left to the
* operating point a tie can settle where the kit's res_xhigh_po model turns negative.
.ic v(xdco.ring0p)=1.0 v(xdco.ring0n)=0.8
.ic v(xdco.xbank_ring0p_bot0)=0.9 v(xdco.xbank_ring0p_bot1)=0.9 v(xdco.xbank_ring0p_bot2)=0.9 v(xdco.xbank_ring0p_bot3)=0.9 v(xdco.xbank_ring0p_bot4)=0.9
+ v(xdco.xbank_ring0n_bot0)=0.9 v(xdco.xbank_ring0n_bot1)=0.9 v(xdco.xbank_ring0n_bot2)=0.9 v(xdco.xbank_ring0n_bot3)=0.9 v(xdco.xbank_ring0n_bot4)=0.9
+ v(xdco.xbank_ring1p_bot0)=0.9 v(xdco.xbank_ring1p_bot1)=0.9 v(xdco.xbank_ring1p_bot2)=0.9 v(xdco.xbank_ring1p_bot3)=0.9 v(xdco.xbank_ring1p_bot4)=0.9
+ v(xdco.xbank_ring1n_bot0)=0.9 v(xdco.xbank_ring1n_bot1)=0.9 v(xdco.xbank_ring1n_bot2)=0.9 v(xdco.xbank_ring1n_bot3)=0.9 v(xdco.xbank_ring1n_bot4)=0.9
+ v(xdco.xbank_ring2p_bot0)=0.9 v(xdco.xbank_ring2p_bot1)=0.9 v(xdco.xbank_ring2p_bot2)=0.9 v(xdco.xbank_ring2p_bot3)=0.9 v(xdco.xbank_ring2p_bot4)=0.9
+ v(xdco.xbank_ring2n_bot0)=0.9 v(xdco.xbank_ring2n_bot1)=0.9 v(xdco.xbank_ring2n_bot2)=0.9 v(xdco.xbank_ring2n_bot3)=0.9 v(xdco.xbank_ring2n_bot4)=0.9
+ v(xdco.xbank_ring3p_bot0)=0.9 v(xdco.xbank_ring3p_bot1)=0.9 v(xdco.xbank_ring3p_bot2)=0.9 v(xdco.xbank_ring3p_bot3)=0.9 v(xdco.xbank_ring3p_bot4)=0.9
+ v(xdco.xbank_ring3n_bot0)=0.9 v(xdco.xbank_ring3n_bot1)=0.9 v(xdco.xbank_ring3n_bot2)=0.9 v(xdco.xbank_ring3n_bot3)=0.9 v(xdco.xbank_ring3n_bot4)=0.9

.control
set num_threads=1
option klu
save outp outn vtune

* 12 ps gives 50 steps a period up to 1.67 GHz, above the fastest corner. The ring and
* vtune settle within 15 ns, and the frequency is read over the 16 periods after that.
tran 12p 36n 0 12p
let diff = v(outp) - v(outn)
meas tran t_first when diff=0 rise=1 td=15n
meas tran t_last when diff=0 rise=17 td=15n
let f_high_mhz = 16 / (t_last - t_first) / 1e6
echo "f_high_mhz = $&f_high_mhz"
.endc
.end
