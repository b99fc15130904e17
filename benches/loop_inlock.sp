elevatedswing-pll closed loop on transistors, started in lock at preset codes
* Every block of pll_core on transistors; the logic through d_cosim. The logic loads its preset band and code
* in the tracking gear on its first clocked edge after the reset and releases the divider on the next; until
* the modulator shows the code's word, gates hold the code lines at the preset levels, so that the network
* and the ring run at the preset from the start.
*
* pll/transistor_loop.py writes the three includes for each run (it writes nothing else here):
*   loop_corner.inc  corner header, cell netlists, kit cells, ring_core, and copies of ring_phases and pll_core
*                    whose blocks reach vdd and vc through a 0 V source of their supply group
*   loop_start.inc   supply, ratio pins, reference edges, preset straps, held codes, initial conditions
*   loop_run.inc     tolerance, time step and stop time of the transient
.include loop_corner.inc
.include loop_start.inc
.include loop_run.inc
.option method=trap klu

xcore vdd 0 ref_in ratio0 ratio1 coarse_hi_b0_in coarse_hi_b1_in coarse_hi_b2_in coarse_lo_b0_in
+ coarse_lo_b1_in coarse_lo_b2_in coarse_lo_b3_in coarse_lo_b4_in coarse_lo_b5_in coarse_lo_b6_in
+ fine_b0_in fine_b1_in fine_b2_in fine_b3_in fine_b4_in fine_b5_in fine_b6_in fine_b7_in fine_b8_in
+ fine_b9_in fine_b10_in fine_b11_in fine_b12_in fine_b13_in fine_b14_in dither_b_in bypass_in
+ gear0_in gear1_in div_rst_b_in ring_enable_in ref_clk mod_clk bb state0 state1 state2 rst_b
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 vi vc fb pll_core

* the reference source (loop_start.inc) drives the input buffer through 50 ohm
rref ref_source ref_in 50

* the core's outputs into the logic; the reset is the core's power-on reset and the bench's own start
asense [ref_clk mod_clk bb state0 state1 state2 rst_b] [d_ref_clk d_mod_clk d_bb d_state0 d_state1 d_state2 d_por_b] to_digital
vstart start 0 pwl(0 0 10n 0 10.1n 1.8)
astart [start] [d_start] to_digital
areset [d_por_b d_start] d_rst_b reset_and
.model reset_and d_and(rise_delay=10p fall_delay=10p)

* the logic, top bit first; the s_ nodes are its straps, tied in loop_start.inc
alogic [s_preset_code13 s_preset_code12 s_preset_code11 s_preset_code10 s_preset_code9 s_preset_code8 s_preset_code7
+ s_preset_code6 s_preset_code5 s_preset_code4 s_preset_code3 s_preset_code2 s_preset_code1 s_preset_code0
+ s_preset_band4 s_preset_band3 s_preset_band2 s_preset_band1 s_preset_band0 s_preset_track
+ s_preset_load s_standby s_ratio1 s_ratio0 d_state2 d_state1 d_state0 d_bb d_rst_b d_mod_clk d_ref_clk]
+ [d_ratio_error d_cal_fail d_lock d_div_ratio1 d_div_ratio0 d_div_rst_b d_ring_enable d_gear1 d_gear0 d_bypass
+ d_dither_b d_fine_b14 d_fine_b13 d_fine_b12 d_fine_b11 d_fine_b10 d_fine_b9 d_fine_b8 d_fine_b7 d_fine_b6
+ d_fine_b5 d_fine_b4 d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0 d_coarse_lo_b6 d_coarse_lo_b5 d_coarse_lo_b4 d_coarse_lo_b3
+ d_coarse_lo_b2 d_coarse_lo_b1 d_coarse_lo_b0 d_coarse_hi_b2 d_coarse_hi_b1 d_coarse_hi_b0] logic_core
.model logic_core d_cosim simulation="./pll_logic_cosim.so"
astrap_high strap_high strap_one
astrap_low strap_low strap_zero
.model strap_one d_pullup(load=1e-12)
.model strap_zero d_pulldown(load=1e-12)

* the held code lines (h_, from the gates in loop_start.inc) drive the core's control inputs
adrive [h_coarse_hi_b0 h_coarse_hi_b1 h_coarse_hi_b2 h_coarse_lo_b0 h_coarse_lo_b1 h_coarse_lo_b2 h_coarse_lo_b3
+ h_coarse_lo_b4 h_coarse_lo_b5 h_coarse_lo_b6 h_fine_b0 h_fine_b1 h_fine_b2 h_fine_b3 h_fine_b4 h_fine_b5 h_fine_b6
+ h_fine_b7 h_fine_b8 h_fine_b9 h_fine_b10 h_fine_b11 h_fine_b12 h_fine_b13 h_fine_b14 h_dither_b h_bypass h_gear0
+ h_gear1 h_div_rst_b h_ring_enable]
+ [coarse_hi_b0_in coarse_hi_b1_in coarse_hi_b2_in coarse_lo_b0_in coarse_lo_b1_in coarse_lo_b2_in coarse_lo_b3_in
+ coarse_lo_b4_in coarse_lo_b5_in coarse_lo_b6_in fine_b0_in fine_b1_in fine_b2_in fine_b3_in fine_b4_in fine_b5_in
+ fine_b6_in fine_b7_in fine_b8_in fine_b9_in fine_b10_in fine_b11_in fine_b12_in fine_b13_in fine_b14_in dither_b_in
+ bypass_in gear0_in gear1_in div_rst_b_in ring_enable_in] to_analog
awatch [d_lock d_gear0 d_gear1 d_bypass] [lock_a gear0_a gear1_a bypass_a] to_analog
afine [d_fine_b0 d_fine_b1 d_fine_b2 d_fine_b3 d_fine_b4 d_fine_b5 d_fine_b6 d_fine_b7 d_fine_b8 d_fine_b9 d_fine_b10
+ d_fine_b11 d_fine_b12 d_fine_b13 d_fine_b14] [fine_a0 fine_a1 fine_a2 fine_a3 fine_a4 fine_a5 fine_a6 fine_a7 fine_a8
+ fine_a9 fine_a10 fine_a11 fine_a12 fine_a13 fine_a14] to_analog
.model to_digital adc_bridge(in_low={vdd_level/2} in_high={vdd_level/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd_level} t_rise=100p t_fall=100p)

.control
set num_threads=1
* XSPICE devices make ngspice cut trtol from 7 to 1 for the whole circuit; xtrtol keeps the default of 7
* that the oscillator runs without XSPICE devices use, so the reference period they set holds here too
set xtrtol=7
* only the vectors that the bench reads, since ngspice otherwise keeps every node at every time point
save v(ref_clk) v(fb) v(lock_a) v(gear0_a) v(gear1_a) v(bb) v(vc) v(vi) i(vsupply) v(phase0)
+ i(v.xcore.vsense_bias) i(v.xcore.vsense_network) i(v.xcore.vsense_follower) i(v.xcore.vsense_prop)
+ i(v.xcore.xphases.vsense_ring) i(v.xcore.xphases.vsense_phase_ls) i(v.xcore.xphases.vsense_vc_ring)
+ i(v.xcore.xphases.vsense_vc_phase_ls) i(v.xcore.vsense_divider) i(v.xcore.vsense_detector)
+ i(v.xcore.vsense_buffers)
+ v(fine_a0) v(fine_a1) v(fine_a2) v(fine_a3) v(fine_a4) v(fine_a5) v(fine_a6) v(fine_a7) v(fine_a8) v(fine_a9)
+ v(fine_a10) v(fine_a11) v(fine_a12) v(fine_a13) v(fine_a14)
run
wrdata loop.txt v(ref_clk) v(fb) v(lock_a) v(gear0_a) v(gear1_a) v(bb) v(vc) v(vi) i(vsupply) v(phase0)
+ i(v.xcore.vsense_bias) i(v.xcore.vsense_network) i(v.xcore.vsense_follower) i(v.xcore.vsense_prop)
+ i(v.xcore.xphases.vsense_ring) i(v.xcore.xphases.vsense_phase_ls) i(v.xcore.xphases.vsense_vc_ring)
+ i(v.xcore.xphases.vsense_vc_phase_ls) i(v.xcore.vsense_divider) i(v.xcore.vsense_detector)
+ i(v.xcore.vsense_buffers)
+ v(fine_a0) v(fine_a1) v(fine_a2) v(fine_a3) v(fine_a4) v(fine_a5) v(fine_a6) v(fine_a7) v(fine_a8) v(fine_a9)
+ v(fine_a10) v(fine_a11) v(fine_a12) v(fine_a13) v(fine_a14)
.endc
.end
