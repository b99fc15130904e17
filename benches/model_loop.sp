elevatedswing-pll behavioural loop

.include model_parameters.inc
.include model_scenario.inc

* scenario inputs
areference [ref_a] [ref_clk] to_digital
ainputs [rst_b_a standby_a ratio0_a ratio1_a preset_load_a preset_track_a preset_band0_a preset_band1_a preset_band2_a preset_band3_a
+ preset_band4_a preset_code0_a preset_code1_a preset_code2_a preset_code3_a preset_code4_a preset_code5_a preset_code6_a preset_code7_a preset_code8_a
+ preset_code9_a preset_code10_a preset_code11_a preset_code12_a preset_code13_a]
+ [rst_b standby ratio0 ratio1 preset_load preset_track preset_band0 preset_band1 preset_band2 preset_band3
+ preset_band4 preset_code0 preset_code1 preset_code2 preset_code3 preset_code4 preset_code5 preset_code6 preset_code7 preset_code8
+ preset_code9 preset_code10 preset_code11 preset_code12 preset_code13] to_digital

* logic and divider, top bit first
alogic [preset_code13 preset_code12 preset_code11 preset_code10 preset_code9 preset_code8 preset_code7 preset_code6 preset_code5 preset_code4
+ preset_code3 preset_code2 preset_code1 preset_code0 preset_band4 preset_band3 preset_band2 preset_band1 preset_band0 preset_track
+ preset_load standby ratio1 ratio0 bb rst_b ref_clk dco]
+ [mod_clk fb ratio_error cal_fail lock div_rst_b ring_enable gear1 gear0 bypass
+ dither_b fine_b14 fine_b13 fine_b12 fine_b11 fine_b10 fine_b9 fine_b8 fine_b7 fine_b6
+ fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0 coarse_lo_b6 coarse_lo_b5 coarse_lo_b4 coarse_lo_b3
+ coarse_lo_b2 coarse_lo_b1 coarse_lo_b0 coarse_hi_b2 coarse_hi_b1 coarse_hi_b0] logic_core

* detector: fb sampled on the rising reference edge, retimed on the falling one
adivider fb fb_out divider_delay
asample_fb fb_out fb_sample fb_sample_delay
asample_ref ref_clk ref_sample ref_sample_delay
adecide fb_sample ref_sample NULL NULL early late decision_flop
ainvert ref_clk ref_fall inverter
aretime late ref_fall NULL NULL bb bb_b retime_flop
.model divider_delay d_buffer(rise_delay={divider_delay} fall_delay={divider_delay})
.model fb_sample_delay d_buffer(rise_delay={fb_sample_delay} fall_delay={fb_sample_delay})
.model ref_sample_delay d_buffer(rise_delay={ref_sample_delay} fall_delay={ref_sample_delay})
.model decision_flop d_dff(clk_delay={digital_delay} set_delay={digital_delay} reset_delay={digital_delay}
+ rise_delay={digital_delay} fall_delay={digital_delay} ic=0)
.model retime_flop d_dff(clk_delay={retime_delay} set_delay={digital_delay} reset_delay={digital_delay}
+ rise_delay={digital_delay} fall_delay={digital_delay} ic=0)
.model inverter d_inverter(rise_delay={digital_delay} fall_delay={digital_delay})

* logic levels to the analog side
aanalog [coarse_hi_b0 coarse_hi_b1 coarse_hi_b2 coarse_lo_b0 coarse_lo_b1 coarse_lo_b2 coarse_lo_b3 coarse_lo_b4 coarse_lo_b5 coarse_lo_b6
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 fine_b6 fine_b7 fine_b8 fine_b9
+ fine_b10 fine_b11 fine_b12 fine_b13 fine_b14 dither_b bypass gear0 gear1 ring_enable
+ bb]
+ [acoarse_hi_b0 acoarse_hi_b1 acoarse_hi_b2 acoarse_lo_b0 acoarse_lo_b1 acoarse_lo_b2 acoarse_lo_b3 acoarse_lo_b4 acoarse_lo_b5 acoarse_lo_b6
+ afine_b0 afine_b1 afine_b2 afine_b3 afine_b4 afine_b5 afine_b6 afine_b7 afine_b8 afine_b9
+ afine_b10 afine_b11 afine_b12 afine_b13 afine_b14 adither_b abypass agear0 agear1 aring_enable
+ abb] to_analog

* network: coarse path through C_I, fine and dither units through R_F with C_F held or connected
bband band 0 v = 8*(3 - v(acoarse_hi_b0) - v(acoarse_hi_b1) - v(acoarse_hi_b2))
+ + 7 - v(acoarse_lo_b0) - v(acoarse_lo_b1) - v(acoarse_lo_b2) - v(acoarse_lo_b3) - v(acoarse_lo_b4)
+ - v(acoarse_lo_b5) - v(acoarse_lo_b6)
* a run started at preset codes holds the network there (hold high) until the logic shows them
bcoarse_set coarse_set 0 v = v(hold) > 0.5 ? held_coarse : vi_coarse(v(band)) + vi_supply(v(band))*(v(vdd) - vdd_nominal)
rcoarse coarse_set coarse 1k
ccoarse coarse 0 {coarse_tau/1k}
bfine_set fine_set 0 v = v(hold) > 0.5 ? held_fine : (1 - v(adither_b))*dither_unit(v(band))
+ + (1 - v(afine_b0))*fine_unit1(v(band)) + (1 - v(afine_b1))*fine_unit2(v(band)) + (1 - v(afine_b2))*fine_unit3(v(band))
+ + (1 - v(afine_b3))*fine_unit4(v(band)) + (1 - v(afine_b4))*fine_unit5(v(band)) + (1 - v(afine_b5))*fine_unit6(v(band))
+ + (1 - v(afine_b6))*fine_unit7(v(band)) + (1 - v(afine_b7))*fine_unit8(v(band)) + (1 - v(afine_b8))*fine_unit9(v(band))
+ + (1 - v(afine_b9))*fine_unit10(v(band)) + (1 - v(afine_b10))*fine_unit11(v(band)) + (1 - v(afine_b11))*fine_unit12(v(band))
+ + (1 - v(afine_b12))*fine_unit13(v(band)) + (1 - v(afine_b13))*fine_unit14(v(band)) + (1 - v(afine_b14))*fine_unit15(v(band))
bfine 0 fine i = 1p*(v(fine_set) - v(fine))*((1 - v(abypass))/fine_tau_track + v(abypass)/fine_tau_fast)
cfine fine 0 1p
bvi vi 0 v = v(coarse) + v(fine)

* follower, proportional pair of the selected gear, oscillator
bprop prop 0 v = (2*v(abb) - 1)*((1 - v(agear1))*(1 - v(agear0))*prop_track
+ + (1 - v(agear1))*v(agear0)*prop_middle + v(agear1)*(1 - v(agear0))*prop_acquire)
bvc vc 0 v = follower(v(vi)) + v(prop)
* tune is in GHz; trim (MHz) is the scenario's offset of the ring, which places the lock point on a chosen word
btune tune 0 v = 1e-9*(oscillator(v(vc)) + ring_supply_gain*(v(vdd) - vdd_nominal)) + 1e-3*v(trim)
ndco tune aring_enable dco_a phase ring
.model ring dco start_phase={start_phase}
aoscillator [dco_a] [dco] to_digital

.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay={digital_delay} fall_delay={digital_delay})
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
.options method=trap

.control
pre_osdi dco.osdi
set num_threads=1
save vi vc phase tune
run
eprint ref_clk fb_out bb lock gear0 gear1 bypass ring_enable div_rst_b cal_fail ratio_error
+ coarse_hi_b0 coarse_hi_b1 coarse_hi_b2 coarse_lo_b0 coarse_lo_b1 coarse_lo_b2 coarse_lo_b3 coarse_lo_b4 coarse_lo_b5 coarse_lo_b6
+ dither_b fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 fine_b6 fine_b7 fine_b8 fine_b9 fine_b10 fine_b11 fine_b12 fine_b13 fine_b14 > events.txt
linearize vi vc phase tune
wrdata analog.txt vi vc phase tune
.endc
.end
