* Behavioural stand-ins for the analog top's block groups, for the loop's mixed tops
* Each has the pins of the transistor blocks it replaces. The deck defines the oscillator's model
* card, hasten_dco, as for the behavioural top.

* bias, fine_dac and dco_core
.subckt oscillator_behavioural vdd vss en b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7 outp outn
ndco vdd vss b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7 outp outn hasten_dco
.ends oscillator_behavioural

* div2 and div678: divide by 2, then a counter that wraps at M - 1 whose top bit is the output
.subckt dividers_behavioural vdd vss clk s0 s1 out
abridge [clk s0 s1] [clk_d s0_d s1_d] stand_in_digital
ahalf half_b clk_d null null half half_b stand_in_flop
anext0 [count0 count1 count2 s0_d s1_d] next0 stand_in_next0
anext1 [count0 count1 count2 s0_d s1_d] next1 stand_in_next1
anext2 [count0 count1 count2 s0_d s1_d] next2 stand_in_next2
acount0 next0 half null null count0 count0_b stand_in_flop
acount1 next1 half null null count1 count1_b stand_in_flop
acount2 next2 half null null count2 count2_b stand_in_flop
aout [count2] [out] stand_in_analog
.ends dividers_behavioural

* bbpd: sense flop on the ref edge, retimed 2 ns later
.subckt bbpd_behavioural vdd vss ref div sign
abridge [ref div] [ref_d div_d] stand_in_digital
asense div_d ref_d null null early early_b stand_in_flop
alate ref_d ref_late stand_in_retime
aretime early ref_late null null sign_d sign_b stand_in_flop
aout [sign_d] [sign] stand_in_analog
.ends bbpd_behavioural

* prescaler by 8
.subckt prescaler_behavioural vdd vss clk fmon
abridge [clk] [clk_d] stand_in_digital
aps0 ps0_b clk_d null null ps0 ps0_b stand_in_flop
aps1 ps1_b ps0 null null ps1 ps1_b stand_in_flop
aps2 ps2_b ps1 null null ps2 ps2_b stand_in_flop
aout [ps2] [fmon] stand_in_analog
.ends prescaler_behavioural

* outbuf: clk_out follows inp
.subckt outbuf_behavioural vdd vss inp inn clk_out
abridge [inp] [inp_d] stand_in_digital
aout [inp_d] [clk_out] stand_in_analog
.ends outbuf_behavioural

* XSPICE defaults to 1 ns of delay, so every delay is set here.
.model stand_in_digital adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model stand_in_analog dac_bridge (out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.model stand_in_flop d_dff (clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model stand_in_retime d_buffer (rise_delay=2e-9 fall_delay=2e-9)

* next-state tables, indexed by count0 + 2 count1 + 4 count2 + 8 s0 + 16 s1 (M = 8 for s1 s0 = 11)
.model stand_in_next0 d_lut (rise_delay=1e-12 fall_delay=1e-12 table_values="10101000101010001010101010101010")
.model stand_in_next1 d_lut (rise_delay=1e-12 fall_delay=1e-12 table_values="01100000011001000110011001100110")
.model stand_in_next2 d_lut (rise_delay=1e-12 fall_delay=1e-12 table_values="00011000000111000001111000011110")
