behavioural loop around the pll logic
* oscillator, divider and detector are xspice models with the planned gains,
* the logic is the real systemverilog through d_cosim and verilator

.param f_base=211.5e6 unit=0.76e6 f_nominal=400e6 t_ref=19.8n
.param step_track=0.00025 step_middle=0.001 step_acquire=0.01

* reference
vref ref_a 0 pulse(0 1.8 {t_ref} 100p 100p 9.9n 20n)
aref [ref_a] [ref_clk] to_digital
vrst rst_a 0 pwl(0 1.8 0.1n 1.8 0.2n 0 5n 0 5.1n 1.8)
arst [rst_a] [rst_b] to_digital

* preset: band 20, code 8.0
ahigh high one
alow low zero
.model one d_pullup(load=1e-12)
.model zero d_pulldown(load=1e-12)

* vectors run from the top bit down
alogic [high low low low low low low low low low
+ low low low low high low high low low high
+ high low low low low bb rst_b mod_clk ref_clk]
+ [cal_fail lock div_rst_b gear1 gear0 bypass dither f14 f13 f12
+ f11 f10 f9 f8 f7 f6 f5 f4 f3 f2
+ f1 f0 lo6 lo5 lo4 lo3 lo2 lo1 lo0 hi2
+ hi1 hi0] logic_core
.model logic_core d_cosim simulation="build/cosim/pll_logic_cosim.so"

* logic outputs as levels
aout [hi0 hi1 hi2 lo0 lo1 lo2 lo3 lo4 lo5 lo6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ dither bypass gear0 gear1 lock bb fb]
+ [ahi0 ahi1 ahi2 alo0 alo1 alo2 alo3 alo4 alo5 alo6
+ af0 af1 af2 af3 af4 af5 af6 af7 af8 af9 af10 af11 af12 af13 af14
+ adither abypass agear0 agear1 alock abb afb] to_analog

* coarse path, 60 ns
bcoarse_set coarse_set 0 v = 1e-9*(f_base + unit*12*(8*(3 - v(ahi0) - v(ahi1) - v(ahi2))
+ + 7 - v(alo0) - v(alo1) - v(alo2) - v(alo3) - v(alo4) - v(alo5) - v(alo6)))
rcoarse coarse_set coarse 1k
ccoarse coarse 0 60p

* fine path, 250 ns in tracking and 20 ns with the filter capacitor out
bfine_set fine_set 0 v = 1e-9*unit*(16 - v(af0) - v(af1) - v(af2) - v(af3) - v(af4) - v(af5) - v(af6) - v(af7)
+ - v(af8) - v(af9) - v(af10) - v(af11) - v(af12) - v(af13) - v(af14) - v(adither))
bfine_r fine_set fine i = (v(fine_set) - v(fine)) / (v(abypass) > 0.5 ? 20k : 250k)
cfine fine 0 1p
.ic v(coarse)={1e-9*(f_base + unit*12*20)} v(fine)={1e-9*unit*8}

* proportional pair of the selected gear
bprop prop 0 v = 1e-9*f_nominal*(2*v(abb) - 1)*(
+ (v(agear1) < 0.5 && v(agear0) < 0.5 ? step_track : 0)
+ + (v(agear1) < 0.5 && v(agear0) > 0.5 ? step_middle : 0)
+ + (v(agear1) > 0.5 && v(agear0) < 0.5 ? step_acquire : 0))
btune tune 0 v = v(coarse) + v(fine) + v(prop)

* oscillator and divider
aosc tune dco osc
.model osc d_osc(cntl_array=[0 1] freq_array=[0 1e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
afb dco fb divide8
.model divide8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=1p fall_delay=1p)
amod dco mod_clk divide8

* detector: sample fb at the rising reference edge, retime on the falling one
adecide fb ref_clk nil nil fb_seen fb_seen_b dff
ainv ref_clk ref_fall invert
aretime fb_seen_b ref_fall nil nil bb bb_b dff
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)

.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 50p 3u
meas tran t_lock when v(alock)=0.5 rise=1
meas tran t_track when v(agear0)=0.5 fall=1
let f_mhz = v(tune)*1000
meas tran t_fb when v(afb)=0.5 rise=20
meas tran t_refedge when v(ref_a)=0.9 rise=20
meas tran f_end avg f_mhz from=2.8u to=3u
wrdata build/cosim/behavioural.txt v(tune) v(alock) v(agear0) v(abb) v(fine) v(coarse) v(ref_a) v(afb) v(ahi0) v(ahi1) v(alo0) v(alo2) v(af7) v(af8) v(abypass) v(coarse_set)
.endc
.end
