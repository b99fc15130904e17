elevatedswing-pll settling run, transistor blocks around the model's oscillator and divider
* The loop from preset codes in the middle gear: the reference buffer, bandgap, power-on reset, code buffers,
* network, follower, proportional pairs and detector are the core's own transistors, and the logic runs through
* d_cosim. The ring is the model's Verilog-A oscillator and the divider the behavioural one of the model's
* library, both at the fitted curves. The ring's supply current is drawn from vc by a source that follows vc.
*
* pll/settling.py writes the four includes for each run (it writes nothing else here):
*   settle_corner.inc      corner header, cell netlists and the kit cells they lack
*   settle_parameters.inc  the fitted model (oscillator(x), divider_delay, ...) and the ring's current ring_current(x)
*   settle_start.inc       supply, ratio pins, reference edges, preset straps, held codes, initial conditions
*   settle_run.inc         tolerance, time step and stop time of the transient, and the rate of held
.include settle_corner.inc
.include settle_parameters.inc
.include settle_start.inc
.include settle_run.inc
.option method=trap klu

* pll_core without its ring, level shifters and divider; instance names as in pll_core
.subckt settle_core vdd vss ref_in coarse_hi_b0_in coarse_hi_b1_in coarse_hi_b2_in coarse_lo_b0_in coarse_lo_b1_in
+ coarse_lo_b2_in coarse_lo_b3_in coarse_lo_b4_in coarse_lo_b5_in coarse_lo_b6_in fine_b0_in fine_b1_in fine_b2_in
+ fine_b3_in fine_b4_in fine_b5_in fine_b6_in fine_b7_in fine_b8_in fine_b9_in fine_b10_in fine_b11_in fine_b12_in
+ fine_b13_in fine_b14_in dither_b_in bypass_in gear0_in gear1_in div_rst_b_in ring_enable_in ref_clk bb rst_b
+ ring_enable vi vc fb
xref_buf ref_in ref_clk vdd vss ref_buf
xbandgap vdd vss vref bandgap
xpor vdd vref rst_b vss por

xbuf_coarse_hi_b0 coarse_hi_b0_in vss vss vdd vdd coarse_hi_b0 sky130_fd_sc_hd__buf_2
xbuf_coarse_hi_b1 coarse_hi_b1_in vss vss vdd vdd coarse_hi_b1 sky130_fd_sc_hd__buf_2
xbuf_coarse_hi_b2 coarse_hi_b2_in vss vss vdd vdd coarse_hi_b2 sky130_fd_sc_hd__buf_2
xbuf_coarse_lo_b0 coarse_lo_b0_in vss vss vdd vdd coarse_lo_b0 sky130_fd_sc_hd__buf_2
xbuf_coarse_lo_b1 coarse_lo_b1_in vss vss vdd vdd coarse_lo_b1 sky130_fd_sc_hd__buf_2
xbuf_coarse_lo_b2 coarse_lo_b2_in vss vss vdd vdd coarse_lo_b2 sky130_fd_sc_hd__buf_2
xbuf_coarse_lo_b3 coarse_lo_b3_in vss vss vdd vdd coarse_lo_b3 sky130_fd_sc_hd__buf_2
xbuf_coarse_lo_b4 coarse_lo_b4_in vss vss vdd vdd coarse_lo_b4 sky130_fd_sc_hd__buf_2
xbuf_coarse_lo_b5 coarse_lo_b5_in vss vss vdd vdd coarse_lo_b5 sky130_fd_sc_hd__buf_2
xbuf_coarse_lo_b6 coarse_lo_b6_in vss vss vdd vdd coarse_lo_b6 sky130_fd_sc_hd__buf_2
xbuf_fine_b0 fine_b0_in vss vss vdd vdd fine_b0 sky130_fd_sc_hd__buf_2
xbuf_fine_b1 fine_b1_in vss vss vdd vdd fine_b1 sky130_fd_sc_hd__buf_2
xbuf_fine_b2 fine_b2_in vss vss vdd vdd fine_b2 sky130_fd_sc_hd__buf_2
xbuf_fine_b3 fine_b3_in vss vss vdd vdd fine_b3 sky130_fd_sc_hd__buf_2
xbuf_fine_b4 fine_b4_in vss vss vdd vdd fine_b4 sky130_fd_sc_hd__buf_2
xbuf_fine_b5 fine_b5_in vss vss vdd vdd fine_b5 sky130_fd_sc_hd__buf_2
xbuf_fine_b6 fine_b6_in vss vss vdd vdd fine_b6 sky130_fd_sc_hd__buf_2
xbuf_fine_b7 fine_b7_in vss vss vdd vdd fine_b7 sky130_fd_sc_hd__buf_2
xbuf_fine_b8 fine_b8_in vss vss vdd vdd fine_b8 sky130_fd_sc_hd__buf_2
xbuf_fine_b9 fine_b9_in vss vss vdd vdd fine_b9 sky130_fd_sc_hd__buf_2
xbuf_fine_b10 fine_b10_in vss vss vdd vdd fine_b10 sky130_fd_sc_hd__buf_2
xbuf_fine_b11 fine_b11_in vss vss vdd vdd fine_b11 sky130_fd_sc_hd__buf_2
xbuf_fine_b12 fine_b12_in vss vss vdd vdd fine_b12 sky130_fd_sc_hd__buf_2
xbuf_fine_b13 fine_b13_in vss vss vdd vdd fine_b13 sky130_fd_sc_hd__buf_2
xbuf_fine_b14 fine_b14_in vss vss vdd vdd fine_b14 sky130_fd_sc_hd__buf_2
xbuf_dither_b dither_b_in vss vss vdd vdd dither_b sky130_fd_sc_hd__buf_2
xbuf_bypass bypass_in vss vss vdd vdd bypass sky130_fd_sc_hd__buf_2
xbuf_gear0 gear0_in vss vss vdd vdd gear0 sky130_fd_sc_hd__buf_2
xbuf_gear1 gear1_in vss vss vdd vdd gear1 sky130_fd_sc_hd__buf_2
xbuf_div_rst_b div_rst_b_in vss vss vdd vdd div_rst_b sky130_fd_sc_hd__buf_2
xbuf_ring_enable ring_enable_in vss vss vdd vdd ring_enable sky130_fd_sc_hd__buf_2

xvc_dac vdd vss vref vi coarse_hi_b0 coarse_hi_b1 coarse_hi_b2 coarse_lo_b0 coarse_lo_b1
+ coarse_lo_b2 coarse_lo_b3 coarse_lo_b4 coarse_lo_b5 coarse_lo_b6 fine_b0 fine_b1 fine_b2 fine_b3 fine_b4
+ fine_b5 fine_b6 fine_b7 fine_b8 fine_b9 fine_b10 fine_b11 fine_b12 fine_b13 fine_b14
+ dither_b bypass vc_dac
xfollower vdd vi vc vss follower
xprop vdd vc bb bb_b gear0 gear1 vss prop

xbbpd ref_clk fb bb bb_b vdd vss bbpd

xlogic_ref ref_clk vss vss vdd vdd logic_ref sky130_fd_sc_hd__clkbuf_4
xlogic_bb bb vss vss vdd vdd logic_bb sky130_fd_sc_hd__buf_1
xlogic_rst_b rst_b vss vss vdd vdd logic_rst_b sky130_fd_sc_hd__buf_1
.ends settle_core

xcore vdd 0 ref_in coarse_hi_b0_in coarse_hi_b1_in coarse_hi_b2_in coarse_lo_b0_in coarse_lo_b1_in
+ coarse_lo_b2_in coarse_lo_b3_in coarse_lo_b4_in coarse_lo_b5_in coarse_lo_b6_in fine_b0_in fine_b1_in fine_b2_in
+ fine_b3_in fine_b4_in fine_b5_in fine_b6_in fine_b7_in fine_b8_in fine_b9_in fine_b10_in fine_b11_in fine_b12_in
+ fine_b13_in fine_b14_in dither_b_in bypass_in gear0_in gear1_in div_rst_b_in ring_enable_in ref_clk bb rst_b
+ ring_enable vi vc fb settle_core

* the ring's load on vc: its supply current, drawn from the start so that vc never rises to where the
* follower barely conducts, and its bypass capacitor C_C
bring vc 0 i = ring_current(v(vc))
xcc vc 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1

* the oscillator at the fitted frequency of vc; tune is in GHz and trim in Hz
btune tune 0 v = 1e-9*(oscillator(v(vc)) + trim)
bring_on ring_on 0 v = v(ring_enable)/vdd_level
ndco tune ring_on dco_a phase ring
.model ring dco start_phase=0
adco [dco_a] [d_dco] dco_sense
.model dco_sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

* the reference source (settle_start.inc) drives the input buffer through 50 ohm
rref ref_source ref_in 50

* the core's outputs into the logic; the reset is the core's power-on reset and the bench's own start
asense [ref_clk bb rst_b] [d_ref_clk d_bb d_por_b] to_digital
vstart start 0 pwl(0 0 10n 0 10.1n 1.8)
astart [start] [d_start] to_digital
areset [d_por_b d_start] d_rst_b reset_and
.model reset_and d_and(rise_delay=10p fall_delay=10p)

* the logic and the behavioural divider from the model's library, top bit first; the s_ nodes are the
* logic's straps, tied in settle_start.inc. pll_logic_cosim.so cannot run beside it, since both libraries
* export the same Vlng symbols and ngspice then crashes, so this library's own pll_logic, built from the same
* sources, drives the code lines
alogic [s_preset_code13 s_preset_code12 s_preset_code11 s_preset_code10 s_preset_code9 s_preset_code8 s_preset_code7
+ s_preset_code6 s_preset_code5 s_preset_code4 s_preset_code3 s_preset_code2 s_preset_code1 s_preset_code0
+ s_preset_band4 s_preset_band3 s_preset_band2 s_preset_band1 s_preset_band0 s_preset_track
+ s_preset_load s_standby s_ratio1 s_ratio0 d_bb d_rst_b d_ref_clk d_dco]
+ [d_mod_clk d_fb d_ratio_error d_cal_fail d_lock d_div_rst_b d_ring_enable d_gear1 d_gear0 d_bypass
+ d_dither_b d_fine_b14 d_fine_b13 d_fine_b12 d_fine_b11 d_fine_b10 d_fine_b9 d_fine_b8 d_fine_b7 d_fine_b6
+ d_fine_b5 d_fine_b4 d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0 d_coarse_lo_b6 d_coarse_lo_b5 d_coarse_lo_b4 d_coarse_lo_b3
+ d_coarse_lo_b2 d_coarse_lo_b1 d_coarse_lo_b0 d_coarse_hi_b2 d_coarse_hi_b1 d_coarse_hi_b0] logic_core
astrap_high strap_high strap_one
astrap_low strap_low strap_zero
.model strap_one d_pullup(load=1e-12)
.model strap_zero d_pulldown(load=1e-12)

* fb after the fitted divider delay, to the detector through the divider's own output cell
afb_delay d_fb d_fb_late fb_delay
.model fb_delay d_buffer(rise_delay={divider_delay} fall_delay={divider_delay})
afb [d_fb_late] [fb_q] to_analog
xfb_drive fb_q 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* the held code lines (h_, from the gates in settle_start.inc) drive the code buffers
adrive [h_coarse_hi_b0 h_coarse_hi_b1 h_coarse_hi_b2 h_coarse_lo_b0 h_coarse_lo_b1 h_coarse_lo_b2 h_coarse_lo_b3
+ h_coarse_lo_b4 h_coarse_lo_b5 h_coarse_lo_b6 h_fine_b0 h_fine_b1 h_fine_b2 h_fine_b3 h_fine_b4 h_fine_b5 h_fine_b6
+ h_fine_b7 h_fine_b8 h_fine_b9 h_fine_b10 h_fine_b11 h_fine_b12 h_fine_b13 h_fine_b14 h_dither_b h_bypass h_gear0
+ h_gear1 h_div_rst_b h_ring_enable]
+ [coarse_hi_b0_in coarse_hi_b1_in coarse_hi_b2_in coarse_lo_b0_in coarse_lo_b1_in coarse_lo_b2_in coarse_lo_b3_in
+ coarse_lo_b4_in coarse_lo_b5_in coarse_lo_b6_in fine_b0_in fine_b1_in fine_b2_in fine_b3_in fine_b4_in fine_b5_in
+ fine_b6_in fine_b7_in fine_b8_in fine_b9_in fine_b10_in fine_b11_in fine_b12_in fine_b13_in fine_b14_in dither_b_in
+ bypass_in gear0_in gear1_in div_rst_b_in ring_enable_in] to_analog
awatch [d_lock d_gear0 d_gear1] [lock_a gear0_a gear1_a] to_analog

* held rises at held_rate (settle_run.inc) while the lock flag is up and falls to ground within nanoseconds once
* it drops; the run stops where it reaches 1 V, the flag then having held for the cycles that the bench asks
bheld 0 held i = v(lock_a) > vdd_level/2 ? held_rate : -1e-3*v(held)
cheld held 0 1p
.model to_digital adc_bridge(in_low={vdd_level/2} in_high={vdd_level/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd_level} t_rise=100p t_fall=100p)

.control
pre_osdi dco.osdi
set num_threads=1
* XSPICE devices make ngspice cut trtol from 7 to 1 for the whole circuit; xtrtol keeps the default of 7
* that the oscillator runs without XSPICE devices use, so the reference period they set holds here too
set xtrtol=7
save v(ref_clk) v(fb) v(lock_a) v(gear0_a) v(gear1_a) v(bb) v(vc) v(vi) v(held)
stop when v(held) > 1
run
wrdata settle.txt v(ref_clk) v(fb) v(lock_a) v(gear0_a) v(gear1_a) v(bb) v(vc) v(vi) v(held)
.endc
.end
