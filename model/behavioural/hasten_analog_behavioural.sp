* Behavioural stand-in for hasten_analog in the loop model, pin for pin
* The deck defines the oscillator's model card, hasten_dco, so that it can be fitted at each corner.
* The oscillator gives the divided clock and fmon from its own phase, so a run with full_rate=0
* never follows the 800 MHz output.

.subckt hasten_analog_behavioural vdd vss ref bias_en band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 nsel0 nsel1 sign fmon clk_out
+ params: detector_offset=0 detector_latency=2e-9

* oscillator, dividers and prescaler
ndco vdd vss band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ clk_out outn nsel0 nsel1 div fmon hasten_dco

* detector: sense flop on the ref edge, retimed detector_latency later
* A positive detector_offset delays the sampling edge, a negative one the divided clock, so the
* flop decides where the divided clock is detector_offset late.
abridge [div ref] [div_d ref_d] to_digital
asample ref_d ref_sample sample_delay
adivided div_d div_sample divided_delay
asense div_sample ref_sample null null early early_b flop
alate ref_d ref_late retime_delay
aretime early ref_late null null sign_d sign_b flop
aout [sign_d] [sign] to_analog

* XSPICE defaults to 1 ns of delay, so every delay is set here.
.model to_digital adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge (out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.model flop d_dff (clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model retime_delay d_buffer (rise_delay={detector_latency} fall_delay={detector_latency})
.model sample_delay d_buffer (rise_delay={1e-12 + max(detector_offset, 0)} fall_delay={1e-12 + max(detector_offset, 0)})
.model divided_delay d_buffer (rise_delay={1e-12 + max(-detector_offset, 0)} fall_delay={1e-12 + max(-detector_offset, 0)})

.ends hasten_analog_behavioural
