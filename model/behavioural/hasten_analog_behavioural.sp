* Behavioural stand-in for hasten_analog in the loop model, pin for pin
* The deck defines the oscillator's model card, hasten_dco, so that it can be fitted at each corner.

.subckt hasten_analog_behavioural vdd vss ref bias_en band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 nsel0 nsel1 sign fmon clk_out
+ params: detector_offset=0 detector_latency=2e-9

* oscillator
ndco vdd vss band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ clk_out outn hasten_dco

* thresholds at mid-supply
abridge [clk_out outn ref nsel0 nsel1] [dco_p dco_n ref_d s0 s1] to_digital

* divide by 2
ahalf half_b dco_p null null half half_b flop

* divide by 6, 7 or 8: a counter that wraps at M - 1, its top bit is the divided clock
anext0 [count0 count1 count2 s0 s1] next0 next_bit0
anext1 [count0 count1 count2 s0 s1] next1 next_bit1
anext2 [count0 count1 count2 s0 s1] next2 next_bit2
acount0 next0 half null null count0 count0_b flop
acount1 next1 half null null count1 count1_b flop
acount2 next2 half null null count2 count2_b flop

* detector: sense flop on the ref edge, retimed detector_latency later
* A positive detector_offset delays the sampling edge, a negative one the divided clock, so the
* flop decides where the divided clock is detector_offset late.
asample ref_d ref_sample sample_delay
adivided count2 div_sample divided_delay
asense div_sample ref_sample null null early early_b flop
alate ref_d ref_late retime_delay
aretime early ref_late null null sign_d sign_b flop

* prescaler by 8
aps0 ps0_b dco_n null null ps0 ps0_b flop
aps1 ps1_b ps0 null null ps1 ps1_b flop
aps2 ps2_b ps1 null null ps2 ps2_b flop

* outputs, and the divided clock as node div for probing
aout [sign_d ps2] [sign fmon] to_analog
aprobe [count2] [div] probe

* XSPICE defaults to 1 ns of delay, so every delay is set here.
.model to_digital adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge (out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.model probe dac_bridge (out_low=0 out_high={vdd} t_rise=1e-12 t_fall=1e-12)
.model flop d_dff (clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model retime_delay d_buffer (rise_delay={detector_latency} fall_delay={detector_latency})
.model sample_delay d_buffer (rise_delay={1e-12 + max(detector_offset, 0)} fall_delay={1e-12 + max(detector_offset, 0)})
.model divided_delay d_buffer (rise_delay={1e-12 + max(-detector_offset, 0)} fall_delay={1e-12 + max(-detector_offset, 0)})

* next-state tables, indexed by count0 + 2 count1 + 4 count2 + 8 s0 + 16 s1 (M = 8 for s1 s0 = 11)
.model next_bit0 d_lut (rise_delay=1e-12 fall_delay=1e-12 table_values="10101000101010001010101010101010")
.model next_bit1 d_lut (rise_delay=1e-12 fall_delay=1e-12 table_values="01100000011001000110011001100110")
.model next_bit2 d_lut (rise_delay=1e-12 fall_delay=1e-12 table_values="00011000000111000001111000011110")

.ends hasten_analog_behavioural
