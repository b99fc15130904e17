elevatedswing-pll behavioural loop with the planned gains around the pll logic
* An xspice oscillator, proportional pair and network paths at the plan's gains, with the logic and the divider
* through d_cosim. pll/behavioural.py writes the includes for each run:
*   behavioural_gains.inc  oscillator, path and pair gains
*   behavioural_start.inc  reference edges, reset, the logic with its preset straps, held codes and the
*                          starting path voltages
*   behavioural_run.inc    time step and stop time of the transient
.include behavioural_gains.inc
.include behavioural_start.inc
.include behavioural_run.inc

* reference and reset into the logic, the held code lines (behavioural_start.inc) out to the paths
aref [ref_a] [ref_clk] to_digital
arst [rst_a] [rst_b] to_digital
aout [coarse_hi_b0 coarse_hi_b1 coarse_hi_b2 coarse_lo_b0 coarse_lo_b1 coarse_lo_b2 coarse_lo_b3
+ coarse_lo_b4 coarse_lo_b5 coarse_lo_b6 fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5
+ fine_b6 fine_b7 fine_b8 fine_b9 fine_b10 fine_b11 fine_b12 fine_b13 fine_b14 dither_b
+ bypass gear0 gear1 ring_enable div_rst_b lock bb fb]
+ [acoarse_hi_b0 acoarse_hi_b1 acoarse_hi_b2 acoarse_lo_b0 acoarse_lo_b1 acoarse_lo_b2 acoarse_lo_b3
+ acoarse_lo_b4 acoarse_lo_b5 acoarse_lo_b6 afine_b0 afine_b1 afine_b2 afine_b3 afine_b4 afine_b5
+ afine_b6 afine_b7 afine_b8 afine_b9 afine_b10 afine_b11 afine_b12 afine_b13 afine_b14 adither_b
+ abypass agear0 agear1 aring_enable adiv_rst_b alock abb afb] to_analog

* coarse path
bcoarse_set coarse_set 0 v = 1e-9*(f_base + unit*12*(8*(3 - v(acoarse_hi_b0) - v(acoarse_hi_b1) - v(acoarse_hi_b2))
+ + 7 - v(acoarse_lo_b0) - v(acoarse_lo_b1) - v(acoarse_lo_b2) - v(acoarse_lo_b3) - v(acoarse_lo_b4) - v(acoarse_lo_b5)
+ - v(acoarse_lo_b6)))
rcoarse coarse_set coarse 1k
ccoarse coarse 0 {coarse_tau / 1e3}

* fine path, its filter capacitor out in the fast gears
bfine_set fine_set 0 v = 1e-9*unit*(16 - v(afine_b0) - v(afine_b1) - v(afine_b2) - v(afine_b3) - v(afine_b4)
+ - v(afine_b5) - v(afine_b6) - v(afine_b7) - v(afine_b8) - v(afine_b9) - v(afine_b10) - v(afine_b11) - v(afine_b12)
+ - v(afine_b13) - v(afine_b14) - v(adither_b))
bfine_r fine_set fine i = (v(fine_set) - v(fine)) * 1e-12 / (v(abypass) > 0.5 ? fine_tau_fast : fine_tau_track)
cfine fine 0 1p

* proportional pair of the selected gear
bprop prop 0 v = 1e-9*f_nominal*(2*v(abb) - 1)*(
+ (v(agear1) < 0.5 && v(agear0) < 0.5 ? step_track : 0)
+ + (v(agear1) < 0.5 && v(agear0) > 0.5 ? step_middle : 0)
+ + (v(agear1) > 0.5 && v(agear0) < 0.5 ? step_acquire : 0))
btune tune 0 v = v(coarse) + v(fine) + v(prop)

* oscillator and detector; the divider runs inside the logic's library
aosc tune dco oscillator
.model oscillator d_osc(cntl_array=[0 1] freq_array=[0 1e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
adecide fb ref_clk nil nil fb_seen fb_seen_b flop
ainvert ref_clk ref_fall inverter
aretime fb_seen_b ref_fall nil nil bb bb_b flop
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)

.control
set num_threads=1
run
wrdata traces.txt v(ref_a) v(afb) v(alock) v(agear0) v(agear1) v(abb) v(tune)
.endc
.end
