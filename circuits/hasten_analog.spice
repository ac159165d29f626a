* hasten_analog: the analog top of hasten-lock
.subckt hasten_analog vdd vss ref bias_en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4
+ fine5 fine6 fine7 nsel0 nsel1 sign fmon clk_out

* logic inputs, each through a kit buffer as the logic's own output stage would drive them
xbuf_en bias_en vss vss vdd vdd en_b sky130_fd_sc_hd__buf_2
xbuf_b0 band0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf_b1 band1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_b2 band2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf_b3 band3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf_b4 band4 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuf_d0 fine0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuf_d1 fine1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuf_d2 fine2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuf_d3 fine3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuf_d4 fine4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuf_d5 fine5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xbuf_d6 fine6 vss vss vdd vdd d6 sky130_fd_sc_hd__buf_2
xbuf_d7 fine7 vss vss vdd vdd d7 sky130_fd_sc_hd__buf_2
xbuf_s0 nsel0 vss vss vdd vdd s0 sky130_fd_sc_hd__buf_2
xbuf_s1 nsel1 vss vss vdd vdd s1 sky130_fd_sc_hd__buf_2

* fine path
xbias vdd vss en_b ibias bias
xdac vdd vss d0 d1 d2 d3 d4 d5 d6 d7 ibias vtune fine_dac

* oscillator
xdco vdd vss vtune b0 b1 b2 b3 b4 outp outn dco_core

* feedback divider and detector
xdiv2 vdd vss outp q qb div2
xdiv678 vdd vss q s0 s1 div div678
xbbpd vdd vss ref div sign bbpd

* monitor prescaler and output
xpre vdd vss outn fmon prescaler
xout vdd vss outp outn clk_out outbuf

* estimated wire loads between blocks
* 100 um of met2 from the DAC to the DCO tail gates
cw_vtune vtune vss 15f
* 60 um of met2 from each tap to the divider, prescaler and buffer inputs
cw_outp outp vss 9f
cw_outn outn vss 9f
* 80 um of met1 from the divider to the detector
cw_div div vss 12f
* 40 um of met1 from div2 to the counter
cw_q q vss 6f
.ends hasten_analog
