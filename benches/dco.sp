hasten-lock DCO: band table at both fine ends, with the next stages as load

.include $ROOT/circuits/dco_core.spice

* supplies, the DCO on its own source for its power
vdd vdd 0 {vdd}
vdco vdco 0 {vdd}

* fine path: bias and fine DAC, all eight code bits switched together between codes 0 and 255
vfine fine_in 0 pwl(0 0 1n 0)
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
vband0 band_in0 0 pwl(0 0 1n 0)
vband1 band_in1 0 pwl(0 0 1n 0)
vband2 band_in2 0 pwl(0 0 1n 0)
vband3 band_in3 0 pwl(0 0 1n 0)
vband4 band_in4 0 pwl(0 0 1n 0)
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

* Each setting is held for 3.6 of its periods at ss, with 20 % to spare, and this marker is high
* over the last 2.6, where the post script measures.
vwindow window 0 pwl(0 0 1n 0)

* A small differential offset on one stage starts the ring at once. From its symmetric operating
* point a noiseless simulation can take up to 250 ns to leave that equilibrium.
.ic v(xdco.ring0p)=1.0 v(xdco.ring0n)=0.8
* The bank's bottom plates start at mid-supply. Left to the operating point, a plate's tie could
* settle far above the rails, where the kit's res_xhigh_po model has a negative resistance, and hold
* a ring node below ground.
.ic v(xdco.xbank_ring0p.bot0)=0.9 v(xdco.xbank_ring0p.bot1)=0.9 v(xdco.xbank_ring0p.bot2)=0.9 v(xdco.xbank_ring0p.bot3)=0.9 v(xdco.xbank_ring0p.bot4)=0.9
+ v(xdco.xbank_ring0n.bot0)=0.9 v(xdco.xbank_ring0n.bot1)=0.9 v(xdco.xbank_ring0n.bot2)=0.9 v(xdco.xbank_ring0n.bot3)=0.9 v(xdco.xbank_ring0n.bot4)=0.9
+ v(xdco.xbank_ring1p.bot0)=0.9 v(xdco.xbank_ring1p.bot1)=0.9 v(xdco.xbank_ring1p.bot2)=0.9 v(xdco.xbank_ring1p.bot3)=0.9 v(xdco.xbank_ring1p.bot4)=0.9
+ v(xdco.xbank_ring1n.bot0)=0.9 v(xdco.xbank_ring1n.bot1)=0.9 v(xdco.xbank_ring1n.bot2)=0.9 v(xdco.xbank_ring1n.bot3)=0.9 v(xdco.xbank_ring1n.bot4)=0.9
+ v(xdco.xbank_ring2p.bot0)=0.9 v(xdco.xbank_ring2p.bot1)=0.9 v(xdco.xbank_ring2p.bot2)=0.9 v(xdco.xbank_ring2p.bot3)=0.9 v(xdco.xbank_ring2p.bot4)=0.9
+ v(xdco.xbank_ring2n.bot0)=0.9 v(xdco.xbank_ring2n.bot1)=0.9 v(xdco.xbank_ring2n.bot2)=0.9 v(xdco.xbank_ring2n.bot3)=0.9 v(xdco.xbank_ring2n.bot4)=0.9
+ v(xdco.xbank_ring3p.bot0)=0.9 v(xdco.xbank_ring3p.bot1)=0.9 v(xdco.xbank_ring3p.bot2)=0.9 v(xdco.xbank_ring3p.bot3)=0.9 v(xdco.xbank_ring3p.bot4)=0.9
+ v(xdco.xbank_ring3n.bot0)=0.9 v(xdco.xbank_ring3n.bot1)=0.9 v(xdco.xbank_ring3n.bot2)=0.9 v(xdco.xbank_ring3n.bot3)=0.9 v(xdco.xbank_ring3n.bot4)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
set vsup = $&supply
save outp outn vtune band_in0 band_in1 band_in2 band_in3 band_in4 fine_in window vdco#branch

* Each group of bands is swept at fine code 0, then back at code 255, in a run of its own, so
* that the slow bands can take longer steps.
* bands 0 to 7, 12 ps steps for 50 a cycle at the fast corner
alter @vband0[pwl] = [ 0 0 8.70n 0 8.80n $vsup 13.70n $vsup 13.80n 0 19.10n 0 19.20n $vsup 24.90n $vsup
+ 25.00n 0 31.00n 0 31.10n $vsup 37.50n $vsup 37.60n 0 44.50n 0 44.60n $vsup 68.80n $vsup
+ 68.90n 0 76.30n 0 76.40n $vsup 83.50n $vsup 83.60n 0 90.30n 0 90.40n $vsup 96.70n $vsup
+ 96.80n 0 102.70n 0 102.80n $vsup 108.40n $vsup 108.50n 0 ]
alter @vband1[pwl] = [ 0 0 13.70n 0 13.80n $vsup 24.90n $vsup 25.00n 0 37.50n 0 37.60n $vsup 76.30n $vsup
+ 76.40n 0 90.30n 0 90.40n $vsup 102.70n $vsup 102.80n 0 ]
alter @vband2[pwl] = [ 0 0 24.90n 0 25.00n $vsup 90.30n $vsup 90.40n 0 ]
alter @vband3[pwl] = [ 0 0 ]
alter @vband4[pwl] = [ 0 0 ]
alter @vfine[pwl] = [ 0 0 51.90n 0 52.00n $vsup ]
alter @vwindow[pwl] = [ 0 0 5.30n 0 5.40n 1 8.60n 1 8.70n 0 10.10n 0 10.20n 1 13.60n 1
+ 13.70n 0 15.20n 0 15.30n 1 19.00n 1 19.10n 0 20.70n 0 20.80n 1 24.80n 1
+ 24.90n 0 26.60n 0 26.70n 1 30.90n 1 31.00n 0 32.80n 0 32.90n 1 37.40n 1
+ 37.50n 0 39.50n 0 39.60n 1 44.40n 1 44.50n 0 46.60n 0 46.70n 1 51.80n 1
+ 51.90n 0 63.10n 0 63.20n 1 68.70n 1 68.80n 0 70.90n 0 71.00n 1 76.20n 1
+ 76.30n 0 78.30n 0 78.40n 1 83.40n 1 83.50n 0 85.40n 0 85.50n 1 90.20n 1
+ 90.30n 0 92.10n 0 92.20n 1 96.60n 1 96.70n 0 98.40n 0 98.50n 1 102.60n 1
+ 102.70n 0 104.30n 0 104.40n 1 108.30n 1 108.40n 0 109.90n 0 110.00n 1 113.60n 1
+ 113.70n 0 ]
tran 12p 113.70n 0 12p
wrdata dco_wave1.txt v(outp) v(outn) v(vtune) v(band_in0) v(band_in1) v(band_in2) v(band_in3) v(band_in4) v(fine_in) v(window) i(vdco)

* bands 8 to 17, 18 ps steps for 50 a cycle at the fast corner
alter @vband0[pwl] = [ 0 0 11.80n 0 11.90n $vsup 19.90n $vsup 20.00n 0 28.40n 0 28.50n $vsup 37.30n $vsup
+ 37.40n 0 46.60n 0 46.70n $vsup 56.20n $vsup 56.30n 0 66.20n 0 66.30n $vsup 76.60n $vsup
+ 76.70n 0 87.40n 0 87.50n $vsup 119.40n $vsup 119.50n 0 130.80n 0 130.90n $vsup 141.80n $vsup
+ 141.90n 0 152.50n 0 152.60n $vsup 162.80n $vsup 162.90n 0 172.70n 0 172.80n $vsup 182.20n $vsup
+ 182.30n 0 191.20n 0 191.30n $vsup 199.90n $vsup 200.00n 0 ]
alter @vband1[pwl] = [ 0 0 19.90n 0 20.00n $vsup 37.30n $vsup 37.40n 0 56.20n 0 56.30n $vsup 76.60n $vsup
+ 76.70n 0 130.80n 0 130.90n $vsup 152.50n $vsup 152.60n 0 172.70n 0 172.80n $vsup 191.20n $vsup
+ 191.30n 0 ]
alter @vband2[pwl] = [ 0 0 37.30n 0 37.40n $vsup 76.60n $vsup 76.70n 0 130.80n 0 130.90n $vsup 172.70n $vsup
+ 172.80n 0 ]
alter @vband3[pwl] = [ 0 $vsup 76.60n $vsup 76.70n 0 130.80n 0 130.90n $vsup ]
alter @vband4[pwl] = [ 0 0 76.60n 0 76.70n $vsup 130.80n $vsup 130.90n 0 ]
alter @vfine[pwl] = [ 0 0 98.60n 0 98.70n $vsup ]
alter @vwindow[pwl] = [ 0 0 6.20n 0 6.30n 1 11.70n 1 11.80n 0 14.10n 0 14.20n 1 19.80n 1
+ 19.90n 0 22.30n 0 22.40n 1 28.30n 1 28.40n 0 30.90n 0 31.00n 1 37.20n 1
+ 37.30n 0 39.90n 0 40.00n 1 46.50n 1 46.60n 0 49.30n 0 49.40n 1 56.10n 1
+ 56.20n 0 59.00n 0 59.10n 1 66.10n 1 66.20n 0 69.10n 0 69.20n 1 76.50n 1
+ 76.60n 0 79.60n 0 79.70n 1 87.30n 1 87.40n 0 90.50n 0 90.60n 1 98.50n 1
+ 98.60n 0 110.90n 0 111.00n 1 119.30n 1 119.40n 0 122.60n 0 122.70n 1 130.70n 1
+ 130.80n 0 133.90n 0 134.00n 1 141.70n 1 141.80n 0 144.80n 0 144.90n 1 152.40n 1
+ 152.50n 0 155.40n 0 155.50n 1 162.70n 1 162.80n 0 165.60n 0 165.70n 1 172.60n 1
+ 172.70n 0 175.40n 0 175.50n 1 182.10n 1 182.20n 0 184.70n 0 184.80n 1 191.10n 1
+ 191.20n 0 193.60n 0 193.70n 1 199.80n 1 199.90n 0 202.20n 0 202.30n 1 208.10n 1
+ 208.20n 0 ]
tran 18p 208.20n 0 18p
wrdata dco_wave2.txt v(outp) v(outn) v(vtune) v(band_in0) v(band_in1) v(band_in2) v(band_in3) v(band_in4) v(fine_in) v(window) i(vdco)

* bands 18 to 31, 26 ps steps for 50 a cycle at the fast corner
alter @vband0[pwl] = [ 0 0 15.60n 0 15.70n $vsup 27.60n $vsup 27.70n 0 40.00n 0 40.10n $vsup 52.80n $vsup
+ 52.90n 0 66.00n 0 66.10n $vsup 79.50n $vsup 79.60n 0 93.40n 0 93.50n $vsup 107.70n $vsup
+ 107.80n 0 122.40n 0 122.50n $vsup 137.50n $vsup 137.60n 0 152.90n 0 153.00n $vsup 168.70n $vsup
+ 168.80n 0 184.90n 0 185.00n $vsup 227.70n $vsup 227.80n 0 244.50n 0 244.60n $vsup 261.00n $vsup
+ 261.10n 0 277.10n 0 277.20n $vsup 292.80n $vsup 292.90n 0 308.10n 0 308.20n $vsup 323.00n $vsup
+ 323.10n 0 337.60n 0 337.70n $vsup 351.70n $vsup 351.80n 0 365.40n 0 365.50n $vsup 378.70n $vsup
+ 378.80n 0 391.60n 0 391.70n $vsup 404.20n $vsup 404.30n 0 ]
alter @vband1[pwl] = [ 0 $vsup 27.60n $vsup 27.70n 0 52.80n 0 52.90n $vsup 79.50n $vsup 79.60n 0 107.70n 0
+ 107.80n $vsup 137.50n $vsup 137.60n 0 168.70n 0 168.80n $vsup 244.50n $vsup 244.60n 0 277.10n 0
+ 277.20n $vsup 308.10n $vsup 308.20n 0 337.60n 0 337.70n $vsup 365.40n $vsup 365.50n 0 391.60n 0
+ 391.70n $vsup ]
alter @vband2[pwl] = [ 0 0 27.60n 0 27.70n $vsup 79.50n $vsup 79.60n 0 137.50n 0 137.60n $vsup 277.10n $vsup
+ 277.20n 0 337.60n 0 337.70n $vsup 391.60n $vsup 391.70n 0 ]
alter @vband3[pwl] = [ 0 0 79.50n 0 79.60n $vsup 337.60n $vsup 337.70n 0 ]
alter @vband4[pwl] = [ 0 $vsup ]
alter @vfine[pwl] = [ 0 0 201.50n 0 201.60n $vsup ]
alter @vwindow[pwl] = [ 0 0 7.20n 0 7.30n 1 15.50n 1 15.60n 0 19.00n 0 19.10n 1 27.50n 1
+ 27.60n 0 31.10n 0 31.20n 1 39.90n 1 40.00n 0 43.60n 0 43.70n 1 52.70n 1
+ 52.80n 0 56.50n 0 56.60n 1 65.90n 1 66.00n 0 69.80n 0 69.90n 1 79.40n 1
+ 79.50n 0 83.40n 0 83.50n 1 93.30n 1 93.40n 0 97.40n 0 97.50n 1 107.60n 1
+ 107.70n 0 111.80n 0 111.90n 1 122.30n 1 122.40n 0 126.60n 0 126.70n 1 137.40n 1
+ 137.50n 0 141.80n 0 141.90n 1 152.80n 1 152.90n 0 157.30n 0 157.40n 1 168.60n 1
+ 168.70n 0 173.20n 0 173.30n 1 184.80n 1 184.90n 0 189.50n 0 189.60n 1 201.40n 1
+ 201.50n 0 215.30n 0 215.40n 1 227.60n 1 227.70n 0 232.40n 0 232.50n 1 244.40n 1
+ 244.50n 0 249.10n 0 249.20n 1 260.90n 1 261.00n 0 265.50n 0 265.60n 1 277.00n 1
+ 277.10n 0 281.50n 0 281.60n 1 292.70n 1 292.80n 0 297.10n 0 297.20n 1 308.00n 1
+ 308.10n 0 312.30n 0 312.40n 1 322.90n 1 323.00n 0 327.10n 0 327.20n 1 337.50n 1
+ 337.60n 0 341.50n 0 341.60n 1 351.60n 1 351.70n 0 355.50n 0 355.60n 1 365.30n 1
+ 365.40n 0 369.10n 0 369.20n 1 378.60n 1 378.70n 0 382.30n 0 382.40n 1 391.50n 1
+ 391.60n 0 395.10n 0 395.20n 1 404.10n 1 404.20n 0 407.60n 0 407.70n 1 416.30n 1
+ 416.40n 0 ]
tran 26p 416.40n 0 26p
wrdata dco_wave3.txt v(outp) v(outn) v(vtune) v(band_in0) v(band_in1) v(band_in2) v(band_in3) v(band_in4) v(fine_in) v(window) i(vdco)
.endc
.end
