hasten-lock fine-path settling: bias enable to vtune and the DCO frequency within one LSB

* supplies
vdd vdd 0 {vdd}

* codes
* The setting nearest 800 MHz with the fine code nearest mid-range, read from the DCO bench's band
* table at each corner: band 6 and fine 140 at tt, band 1 and 182 at ss, band 15 and 153 at ff.
* The corner is told apart by its supply, and a run at a crossing sets band and fine itself. The
* fine code steps up by 8 at 1.1 us, which gives the bench its own LSB in volts and in MHz.
.param band = {vdd < 1.75 ? 1 : (vdd > 1.85 ? 15 : 6)}
.param fine = {vdd < 1.75 ? 182 : (vdd > 1.85 ? 153 : 140)}
.param second = {fine + 8}
.param step_at = 1.1u

* bias enable through a kit buffer, low for 20 ns, then high
venable enable_in 0 pwl(0 0 20n 0 20.1n {vdd})
xbuf_en enable_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* fine code through the logic's buffers, and a marker that rises with the step
vfine0 fine_in0 0 pwl(0 {vdd*(floor(fine/1) - 2*floor(fine/2))} {step_at} {vdd*(floor(fine/1) - 2*floor(fine/2))} {step_at + 0.1n} {vdd*(floor(second/1) - 2*floor(second/2))})
vfine1 fine_in1 0 pwl(0 {vdd*(floor(fine/2) - 2*floor(fine/4))} {step_at} {vdd*(floor(fine/2) - 2*floor(fine/4))} {step_at + 0.1n} {vdd*(floor(second/2) - 2*floor(second/4))})
vfine2 fine_in2 0 pwl(0 {vdd*(floor(fine/4) - 2*floor(fine/8))} {step_at} {vdd*(floor(fine/4) - 2*floor(fine/8))} {step_at + 0.1n} {vdd*(floor(second/4) - 2*floor(second/8))})
vfine3 fine_in3 0 pwl(0 {vdd*(floor(fine/8) - 2*floor(fine/16))} {step_at} {vdd*(floor(fine/8) - 2*floor(fine/16))} {step_at + 0.1n} {vdd*(floor(second/8) - 2*floor(second/16))})
vfine4 fine_in4 0 pwl(0 {vdd*(floor(fine/16) - 2*floor(fine/32))} {step_at} {vdd*(floor(fine/16) - 2*floor(fine/32))} {step_at + 0.1n} {vdd*(floor(second/16) - 2*floor(second/32))})
vfine5 fine_in5 0 pwl(0 {vdd*(floor(fine/32) - 2*floor(fine/64))} {step_at} {vdd*(floor(fine/32) - 2*floor(fine/64))} {step_at + 0.1n} {vdd*(floor(second/32) - 2*floor(second/64))})
vfine6 fine_in6 0 pwl(0 {vdd*(floor(fine/64) - 2*floor(fine/128))} {step_at} {vdd*(floor(fine/64) - 2*floor(fine/128))} {step_at + 0.1n} {vdd*(floor(second/64) - 2*floor(second/128))})
vfine7 fine_in7 0 pwl(0 {vdd*(floor(fine/128) - 2*floor(fine/256))} {step_at} {vdd*(floor(fine/128) - 2*floor(fine/256))} {step_at + 0.1n} {vdd*(floor(second/128) - 2*floor(second/256))})
vmarker marker 0 pwl(0 0 {step_at} 0 {step_at + 0.1n} 1)
xbuf_d0 fine_in0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuf_d1 fine_in1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuf_d2 fine_in2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuf_d3 fine_in3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuf_d4 fine_in4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuf_d5 fine_in5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbuf_d6 fine_in6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbuf_d7 fine_in7 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2

* band code, held
vband0 band_in0 0 {vdd*(floor(band/1) - 2*floor(band/2))}
vband1 band_in1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band_in2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband3 band_in3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vband4 band_in4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
xbuf_b0 band_in0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf_b1 band_in1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_b2 band_in2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf_b3 band_in3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf_b4 band_in4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2

* fine path
xbias vdd 0 en ibias bias
xdac vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 ibias vtune fine_dac
* 100 um of met2 from the DAC to the core, as in the analog top
cw_vtune vtune 0 15f

* oscillator
xdco vdd 0 vtune b0 b1 b2 b3 b4 outp outn dco_core

* next stages as their input capacitance
* 60 um of met2 from each tap to its loads, as in the analog top
cw_outp outp 0 9f
cw_outn outn 0 9f
* 1.9 um MIM, about 8 fF, the charge that div2 and outbuf (on outp) or the prescaler and outbuf
* (on outn) draw on a rising edge at 800 MHz and tt
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9

* A small differential offset on one stage starts the ring at once.
* The 40 bottom plates, named as the drawn core's labels name them in the extracted netlist, start
* near the nodes' mean, since left to the operating point a tie can settle where the kit's
* res_xhigh_po model turns negative.
.ic v(xdco.ring0p)=1.0 v(xdco.ring0n)=0.8
* The bank's bottom plates start at mid-supply. Left to the operating point, a plate's tie could
* settle far above the rails, where the kit's res_xhigh_po model has a negative resistance, and hold
* a ring node below ground.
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
set wr_singlescale
set wr_vecnames
option klu
save outp outn vtune enable_in marker

* 50 steps a cycle at 800 MHz, 0.8 us of settling and a 0.3 us final window before the step, and
* 0.12 us after it
tran 25p 1.22u 0 25p
wrdata settle_wave.txt v(outp) v(outn) v(vtune) v(enable_in) v(marker)
.endc
.end
