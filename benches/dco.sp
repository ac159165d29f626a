hasten-lock DCO: band table at both fine ends, with the next stages as load
* The circuit of the DCO bench. benches/dco_bench.py adds the header, the starting state and the runs.

* supplies, the DCO on its own source for its power
vdd vdd 0 {vdd}
vdco vdco 0 {vdd}

* fine path: bias and fine DAC, all eight code bits switched together between codes 0 and 255
vfine fine_in 0 pwl(0 0)
xbuf_d0 fine_in 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuf_d1 fine_in 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuf_d2 fine_in 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuf_d3 fine_in 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuf_d4 fine_in 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuf_d5 fine_in 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbuf_d6 fine_in 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbuf_d7 fine_in 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
* bias enabled from the start, so the operating point holds it settled
ven en_in 0 {vdd}
xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en ibias bias
xdac vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 ibias vtune fine_dac
* 100 um of met2 from the DAC to the core
cw_vtune vtune 0 15f

* band code through the logic's buffers
vband0 band_in0 0 pwl(0 0)
vband1 band_in1 0 pwl(0 0)
vband2 band_in2 0 pwl(0 0)
vband3 band_in3 0 pwl(0 0)
vband4 band_in4 0 pwl(0 0)
xbuf_b0 band_in0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf_b1 band_in1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_b2 band_in2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf_b3 band_in3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf_b4 band_in4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2

* oscillator
xdco vdco 0 vtune b0 b1 b2 b3 b4 outp outn dco_core

* next stages, as in the analog top
xdiv2 vdd 0 outp q qb div2
xpre vdd 0 outn fmon prescaler
xout vdd 0 outp outn clk_out outbuf
* 60 um of met2 from each tap to its loads
cw_outp outp 0 9f
cw_outn outn 0 9f
* clock spine, 200 fF of MIM
xspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
