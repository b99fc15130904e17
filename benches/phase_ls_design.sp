phase_ls design bench: five shifters on a running ring at a fixed vc, and the shifter alone with mismatch
* from the project root: make build/netlist/phase_ls.spice build/netlist/delay_cell.spice, then ngspice -b benches/phase_ls_design.sp
* for ss_100C_1v71 or ff_n40C_1v89 change the header line and the three 1.8 V values (vsupply, venable, vsupply_alone)
.include build/header/tt_027C_1v80.spice
* tspc_clock_load
.include spice/pll_core.spice
.option method=trap

.subckt phase_ls in vmid out out_b vc vdd vss
.include build/netlist/phase_ls.spice
.ends phase_ls

.subckt delay_cell in out enable start vc vdd vss
.include build/netlist/delay_cell.spice
.ends delay_cell

* the kit reads MC_MM_SWITCH where each device is expanded, so only cells inside this wrapper draw mismatch
* the draws follow the header's fixed seed and the order of every device in the deck, so any change to the deck draws new samples
.subckt phase_ls_mismatch in vmid out out_b vc vdd vss
.param MC_MM_SWITCH=1
x1 in vmid out out_b vc vdd vss phase_ls
.ends phase_ls_mismatch

.param vcval=0.72
vsupply vdd 0 1.8
vvc vc 0 'vcval'

* ring
* ring_core with its own vmid divider, vc held by an ideal source
* enable rises after 1 ns and the ring starts by itself
.include spice/ring_core.spice
venable enable 0 pwl(0 0 1n 0 1.1n 1.8)
xring vc enable vdd 0 node0 node1 node2 node3 node4 vmid ring_core

* shifters, each output with the divider's clock input or its dummy
xls0 node0 vmid out0 out_b0 vc vdd 0 phase_ls
xls1 node1 vmid out1 out_b1 vc vdd 0 phase_ls
xls2 node2 vmid out2 out_b2 vc vdd 0 phase_ls
xls3 node3 vmid out3 out_b3 vc vdd 0 phase_ls
xls4 node4 vmid out4 out_b4 vc vdd 0 phase_ls
xload0 out0 vdd 0 tspc_clock_load
xload1 out1 vdd 0 tspc_clock_load
xload2 out2 vdd 0 tspc_clock_load
xload3 out3 vdd 0 tspc_clock_load
xload4 out4 vdd 0 tspc_clock_load
xload_b0 out_b0 vdd 0 tspc_clock_load
xload_b1 out_b1 vdd 0 tspc_clock_load
xload_b2 out_b2 vdd 0 tspc_clock_load
xload_b3 out_b3 vdd 0 tspc_clock_load
xload_b4 out_b4 vdd 0 tspc_clock_load

* shifter alone
* a trapezoid with the ring node's swing and edges (270 ps up, 180 ps down) at 400 MHz
* one nominal cell on its own source gives the input charge, eight cells with mismatch give the spread
* the high time is 1.03 ns because the breakpoint of 1.025 ns at 16.795 ns stopped the run (time step too small)
vsupply_alone vdd_alone 0 1.8
vmid_alone vmid_alone 0 'vcval/2'
vprobe probe 0 pulse('-0.73*vcval' '1.73*vcval' 0.5n 270p 180p 1.03n 2.5n)
vdrive drive 0 pulse('-0.73*vcval' '1.73*vcval' 0.5n 270p 180p 1.03n 2.5n)
xalone probe vmid_alone out_alone out_b_alone vc vdd_alone 0 phase_ls
xload_alone out_alone vdd_alone 0 tspc_clock_load
xload_b_alone out_b_alone vdd_alone 0 tspc_clock_load
xsample0 drive vmid_alone sample0 sample_b0 vc vdd_alone 0 phase_ls_mismatch
xsample1 drive vmid_alone sample1 sample_b1 vc vdd_alone 0 phase_ls_mismatch
xsample2 drive vmid_alone sample2 sample_b2 vc vdd_alone 0 phase_ls_mismatch
xsample3 drive vmid_alone sample3 sample_b3 vc vdd_alone 0 phase_ls_mismatch
xsample4 drive vmid_alone sample4 sample_b4 vc vdd_alone 0 phase_ls_mismatch
xsample5 drive vmid_alone sample5 sample_b5 vc vdd_alone 0 phase_ls_mismatch
xsample6 drive vmid_alone sample6 sample_b6 vc vdd_alone 0 phase_ls_mismatch
xsample7 drive vmid_alone sample7 sample_b7 vc vdd_alone 0 phase_ls_mismatch
xload_s0 sample0 vdd_alone 0 tspc_clock_load
xload_s1 sample1 vdd_alone 0 tspc_clock_load
xload_s2 sample2 vdd_alone 0 tspc_clock_load
xload_s3 sample3 vdd_alone 0 tspc_clock_load
xload_s4 sample4 vdd_alone 0 tspc_clock_load
xload_s5 sample5 vdd_alone 0 tspc_clock_load
xload_s6 sample6 vdd_alone 0 tspc_clock_load
xload_s7 sample7 vdd_alone 0 tspc_clock_load
xload_sb0 sample_b0 vdd_alone 0 tspc_clock_load
xload_sb1 sample_b1 vdd_alone 0 tspc_clock_load
xload_sb2 sample_b2 vdd_alone 0 tspc_clock_load
xload_sb3 sample_b3 vdd_alone 0 tspc_clock_load
xload_sb4 sample_b4 vdd_alone 0 tspc_clock_load
xload_sb5 sample_b5 vdd_alone 0 tspc_clock_load
xload_sb6 sample_b6 vdd_alone 0 tspc_clock_load
xload_sb7 sample_b7 vdd_alone 0 tspc_clock_load

.control
set num_threads=1
tran 2p 45n 0 2p

* the ring settles within about 30 ns of its start
* a failed meas keeps its old value, so every crossing starts at -1 s and a failure shows as a wild figure
let start = 30n
let stop = 45n
let half = v(vdd)[0] / 2
let vcval = v(vc)[0]
meas tran vm avg v(vmid) from=$&start to=$&stop
meas tran vm_high max v(vmid) from=$&start to=$&stop
meas tran vm_low min v(vmid) from=$&start to=$&stop
meas tran node_high max v(node0) from=$&start to=$&stop
meas tran node_low min v(node0) from=$&start to=$&stop
let vmid_ripple_mv = (vm_high - vm_low) * 1e3

* delays of every cell, one ring period
let d_rise_out = vector(5)
let d_rise_out_b = vector(5)
let d_fall_out = vector(5)
let d_fall_out_b = vector(5)
let k = 0
foreach cell 0 1 2 3 4
  let t_up = -1
  meas tran t_up when v(node$cell)=$&vm rise=1 from=$&start
  let t_down = -1
  meas tran t_down when v(node$cell)=$&vm fall=1 from=$&t_up
  let t_out_r = -1
  meas tran t_out_r when v(out$cell)=$&half rise=1 from=$&t_up
  let t_outb_f = -1
  meas tran t_outb_f when v(out_b$cell)=$&half fall=1 from=$&t_up
  let t_out_f = -1
  meas tran t_out_f when v(out$cell)=$&half fall=1 from=$&t_down
  let t_outb_r = -1
  meas tran t_outb_r when v(out_b$cell)=$&half rise=1 from=$&t_down
  let d_rise_out[$&k] = (t_out_r - t_up) * 1e12
  let d_rise_out_b[$&k] = (t_outb_f - t_up) * 1e12
  let d_fall_out[$&k] = (t_out_f - t_down) * 1e12
  let d_fall_out_b[$&k] = (t_outb_r - t_down) * 1e12
  let k = k + 1
end
let delay_in_rise_out_rise_ps = mean(d_rise_out)
let delay_in_rise_outb_fall_ps = mean(d_rise_out_b)
let delay_in_fall_out_fall_ps = mean(d_fall_out)
let delay_in_fall_outb_rise_ps = mean(d_fall_out_b)

* skew of the two outputs on one input edge, and of the two rising outputs that make the phases
let skew_on_rise_ps = delay_in_rise_out_rise_ps - delay_in_rise_outb_fall_ps
let skew_on_fall_ps = delay_in_fall_outb_rise_ps - delay_in_fall_out_fall_ps
let rise_rise_ps = delay_in_fall_outb_rise_ps - delay_in_rise_out_rise_ps

* ten phases over three periods, and the ring nodes' own crossings
* phase k rises k tenths of a period after phase0; even steps start on a rising ring node
set phase_vectors = ( out0 out_b1 out2 out_b3 out4 out_b0 out1 out_b2 out3 out_b4 )
set node_vectors = ( node0 node1 node2 node3 node4 node0 node1 node2 node3 node4 )
set node_edges = ( rise fall rise fall rise fall rise fall rise fall )
let t_first = -1
meas tran t_first when v(out0)=$&half rise=1 from=$&start
let t_fourth = -1
meas tran t_fourth when v(out0)=$&half rise=4 from=$&start
let period = (t_fourth - t_first) / 3
let freq_mhz = 1e-6 / period
let even_sum = 0
let odd_sum = 0
let ring_even_sum = 0
let ring_odd_sum = 0
let worst = 0
foreach turn 0 1 2
  let origin = t_first + $turn * period
  let times = vector(11)
  let ring_times = vector(11)
  let n = 0
  foreach phase 1 2 3 4 5 6 7 8 9 10
    let from_time = origin + (n - 0.5) * period / 10
    set name = $phase_vectors[$phase]
    set node = $node_vectors[$phase]
    set edge = $node_edges[$phase]
    let t_phase = -1
    meas tran t_phase when v($name)=$&half rise=1 from=$&from_time
    let times[$&n] = t_phase
    let node_from = from_time - 0.25 * period
    let t_node = -1
    meas tran t_node when v($node)=$&vm $edge=1 from=$&node_from
    let ring_times[$&n] = t_node
    let n = n + 1
  end
  let times[10] = times[0] + period
  let ring_times[10] = ring_times[0] + period
  let n = 0
  foreach step 0 1 2 3 4 5 6 7 8 9
    let next = n + 1
    let error = (times[$&next] - times[$&n] - period / 10) * 1e12
    let ring_error = (ring_times[$&next] - ring_times[$&n] - period / 10) * 1e12
    if abs(error) > worst
      let worst = abs(error)
    end
    let parity = n - 2 * floor(n / 2)
    if parity eq 0
      let even_sum = even_sum + error
      let ring_even_sum = ring_even_sum + ring_error
    else
      let odd_sum = odd_sum + error
      let ring_odd_sum = ring_odd_sum + ring_error
    end
    let n = n + 1
  end
end
let spacing_even_ps = even_sum / 15
let spacing_odd_ps = odd_sum / 15
let spacing_worst_ps = worst
let ring_even_ps = ring_even_sum / 15
let ring_odd_ps = ring_odd_sum / 15
let shifter_even_ps = spacing_even_ps - ring_even_ps

* supply current of the five shifters with their loads
meas tran idd avg i(vsupply) from=$&start to=$&stop
let supply_per_cell_ua = -idd * 1e6 / 5

* terminal pairs of every device of xls0, bulk included
* m1 to m8 are the devices whose nodes follow the ring node
let window = time ge start
let n_in = v(node0)
let n_vmid = v(vmid)
let n_vdd = v(vdd)
let n_vss = 0 * v(vdd)
let n_out = v(out0)
let n_out_b = v(out_b0)
let n_pbias = v(xls0.pbias)
let n_tail = v(xls0.tail)
let n_left = v(xls0.left)
let n_right = v(xls0.right)
let n_true = v(xls0.true)
let n_comp = v(xls0.comp)
let n_mtrue = v(xls0.mirror_true)
let n_mcomp = v(xls0.mirror_comp)
let n_true_b = v(xls0.true_b)
let n_comp_b = v(xls0.comp_b)
set devices = ( m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 r1 )
set terminals = ( n_pbias n_pbias n_vdd n_vdd n_tail n_pbias n_vdd n_vdd n_left n_in n_tail n_tail n_right n_vmid n_tail n_tail n_left n_left n_vss n_vss n_right n_right n_vss n_vss n_left n_pbias n_vdd n_vdd n_right n_pbias n_vdd n_vdd n_true n_left n_vss n_vss n_mtrue n_right n_vss n_vss n_mtrue n_mtrue n_vdd n_vdd n_true n_mtrue n_vdd n_vdd n_comp n_right n_vss n_vss n_mcomp n_left n_vss n_vss n_mcomp n_mcomp n_vdd n_vdd n_comp n_mcomp n_vdd n_vdd n_true_b n_true n_vdd n_vdd n_true_b n_true n_vss n_vss n_out n_true_b n_vdd n_vdd n_out n_true_b n_vss n_vss n_comp_b n_comp n_vdd n_vdd n_comp_b n_comp n_vss n_vss n_out_b n_comp_b n_vdd n_vdd n_out_b n_comp_b n_vss n_vss n_pbias n_vss n_vss n_vss )
set first = ( 1 1 1 2 2 3 )
set second = ( 2 3 4 3 4 4 )
let stress = 0
let stress_input = 0
set stress_device = none
let device = 0
foreach name $devices
  let pair = 0
  foreach p 1 2 3 4 5 6
    let pair = pair + 1
    let one = 4 * device + $first[$&pair]
    let two = 4 * device + $second[$&pair]
    set a = $terminals[$&one]
    set b = $terminals[$&two]
    let s = vecmax(abs($a - $b) * window)
    if s > stress
      let stress = s
      set stress_device = "$name $a $b"
    end
    if device < 8
      if s > stress_input
        let stress_input = s
      end
    end
  end
  let device = device + 1
end

* input charge of the cell alone over one rising and one falling edge
meas tran charge_up integ i(vprobe) from=2.95n to=3.55n
meas tran charge_down integ i(vprobe) from=4.25n to=4.85n
let input_cap_ff = (abs(charge_up) + abs(charge_down)) / 2 / (2.46 * vcval) * 1e15

* mismatch samples, delay of the rising output on each edge
let drive_mid = vcval / 2
let t_drive_up = -1
meas tran t_drive_up when v(drive)=$&drive_mid rise=1 from=5n
let t_drive_down = -1
meas tran t_drive_down when v(drive)='vcval/2' fall=1 from=$&t_drive_up
let sample_rise = vector(8)
let sample_fall = vector(8)
let k = 0
foreach sample 0 1 2 3 4 5 6 7
  let t_s = -1
  meas tran t_s when v(sample$sample)=$&half rise=1 from=$&t_drive_up
  let t_sb = -1
  meas tran t_sb when v(sample_b$sample)=$&half rise=1 from=$&t_drive_down
  let sample_rise[$&k] = (t_s - t_drive_up) * 1e12
  let sample_fall[$&k] = (t_sb - t_drive_down) * 1e12
  let k = k + 1
end
let t_a = -1
meas tran t_a when v(out_alone)=$&half rise=1 from=$&t_drive_up
let t_ab = -1
meas tran t_ab when v(out_b_alone)=$&half rise=1 from=$&t_drive_down
let nominal_rise_ps = (t_a - t_drive_up) * 1e12
let nominal_fall_ps = (t_ab - t_drive_down) * 1e12
let sd_rise_ps = sqrt(mean((sample_rise - mean(sample_rise))^2) * 8 / 7)
let sd_fall_ps = sqrt(mean((sample_fall - mean(sample_fall))^2) * 8 / 7)
let step_3sigma_ps = 3 * sqrt(sd_rise_ps^2 + sd_fall_ps^2)

echo freq_mhz = $&freq_mhz
echo node0_swing_v = $&node_low $&node_high
echo vmid_v = $&vm
echo vmid_ripple_mv = $&vmid_ripple_mv
echo delay_in_rise_out_rise_ps = $&delay_in_rise_out_rise_ps
echo delay_in_rise_outb_fall_ps = $&delay_in_rise_outb_fall_ps
echo delay_in_fall_out_fall_ps = $&delay_in_fall_out_fall_ps
echo delay_in_fall_outb_rise_ps = $&delay_in_fall_outb_rise_ps
echo skew_on_rise_ps = $&skew_on_rise_ps
echo skew_on_fall_ps = $&skew_on_fall_ps
echo rise_rise_ps = $&rise_rise_ps
echo spacing_even_ps = $&spacing_even_ps
echo spacing_odd_ps = $&spacing_odd_ps
echo spacing_worst_ps = $&spacing_worst_ps
echo ring_even_ps = $&ring_even_ps
echo ring_odd_ps = $&ring_odd_ps
echo shifter_even_ps = $&shifter_even_ps
echo supply_per_cell_ua = $&supply_per_cell_ua
echo stress_input_devices_v = $&stress_input
echo stress_v = $&stress
echo stress_device = $stress_device
echo input_cap_ff = $&input_cap_ff
echo mismatch_nominal_ps = $&nominal_rise_ps $&nominal_fall_ps
echo mismatch_rise_ps = $&sample_rise
echo mismatch_fall_ps = $&sample_fall
echo mismatch_sd_ps = $&sd_rise_ps $&sd_fall_ps
echo mismatch_step_3sigma_ps = $&step_3sigma_ps
.endc
.end
