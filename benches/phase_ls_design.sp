phase_ls design bench: the crossing comparator on complementary ring-like inputs, band 0 to the top band
.include build/header/tt_027C_1v80.spice
.include build/netlist/phase_ls.sub.spice
.option method=trap

* divider clock input, the same devices as tspc_clock_load in spice/pll_core.spice
.subckt clock_load clk vdd vss
xmp0 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=2
xmn0 vss clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=2
.ends clock_load

* one ring node and its complement
* each edge is a raised cosine, whose 10-90% time is 0.59 of its length, through 1 kohm of source impedance
* every node also carries the other phase_ls input (the ring bench's stand-in gate) and 5 fF of wire
* in_p rises with the node's rise time and in_n falls with its fall time, so an output edge sees both
.subckt ring_pair node_p node_n vss vcval=0.75 period=2.5n rise=125p fall=125p
.param low={-0.55*vcval} high={1.55*vcval} swing={2.1*vcval}
.param tr={rise/0.59} tf={fall/0.59} up={period/4} down={3*period/4}
vp src_p vss pwl(0 {low} {up-tr/2} {low} {up-tr/4} {low+0.146*swing} {up} {low+0.5*swing} {up+tr/4} {low+0.854*swing}
+ {up+tr/2} {high} {down-tf/2} {high} {down-tf/4} {high-0.146*swing} {down} {high-0.5*swing} {down+tf/4}
+ {high-0.854*swing} {down+tf/2} {low} {period} {low}) r=0
vn src_n vss pwl(0 {high} {up-tf/2} {high} {up-tf/4} {high-0.146*swing} {up} {high-0.5*swing} {up+tf/4}
+ {high-0.854*swing} {up+tf/2} {low} {down-tr/2} {low} {down-tr/4} {low+0.146*swing} {down} {low+0.5*swing}
+ {down+tr/4} {low+0.854*swing} {down+tr/2} {high} {period} {high}) r=0
rp src_p node_p 1k
rn src_n node_n 1k
xgate_p vss node_p vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 m=1
xgate_n vss node_n vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 m=1
cwire_p node_p vss 5f
cwire_n node_n vss 5f
.ends ring_pair

* cases, each cell on its own supply source
* band0 is band 0 (vc 0.5 V, 180 MHz), top the top band (vc 0.9 V, 500 MHz), typical vc 0.75 V at 400 MHz
* fast_rise has in_p rising in 100 ps against in_n falling in 150 ps, and slow_rise the reverse
* high_band0 and high_top start from the dc point with in_p high, every other case with in_p low
vvc_band0 vc_band0 0 0.5
vvc_top vc_top 0 0.9
vvc_typical vc_typical 0 0.75
xin_band0 p_band0 n_band0 0 ring_pair vcval=0.5 period=5.556n rise=300p fall=300p
xin_top p_top n_top 0 ring_pair vcval=0.9 period=2n rise=100p fall=100p
xin_typical p_typical n_typical 0 ring_pair vcval=0.75 period=2.5n rise=125p fall=125p
xin_fast_rise p_fast_rise n_fast_rise 0 ring_pair vcval=0.75 period=2.5n rise=100p fall=150p
xin_slow_rise p_slow_rise n_slow_rise 0 ring_pair vcval=0.75 period=2.5n rise=150p fall=100p
xin_high_band0 n_high_band0 p_high_band0 0 ring_pair vcval=0.5 period=5.556n rise=300p fall=300p
xin_high_top n_high_top p_high_top 0 ring_pair vcval=0.9 period=2n rise=100p fall=100p
xin_bare p_bare n_bare 0 ring_pair vcval=0.75 period=2.5n rise=125p fall=125p

vdd_band0 vdd_band0 0 {vdd}
vdd_top vdd_top 0 {vdd}
vdd_typical vdd_typical 0 {vdd}
vdd_fast_rise vdd_fast_rise 0 {vdd}
vdd_slow_rise vdd_slow_rise 0 {vdd}
vdd_high_band0 vdd_high_band0 0 {vdd}
vdd_high_top vdd_high_top 0 {vdd}

xband0 p_band0 n_band0 out_band0 vc_band0 vdd_band0 0 phase_ls
xtop p_top n_top out_top vc_top vdd_top 0 phase_ls
xtypical p_typical n_typical out_typical vc_typical vdd_typical 0 phase_ls
xfast_rise p_fast_rise n_fast_rise out_fast_rise vc_typical vdd_fast_rise 0 phase_ls
xslow_rise p_slow_rise n_slow_rise out_slow_rise vc_typical vdd_slow_rise 0 phase_ls
xhigh_band0 p_high_band0 n_high_band0 out_high_band0 vc_band0 vdd_high_band0 0 phase_ls
xhigh_top p_high_top n_high_top out_high_top vc_top vdd_high_top 0 phase_ls

* loads: the divider's clock input and 20 fF of wire
xload_band0 out_band0 vdd_band0 0 clock_load
xload_top out_top vdd_top 0 clock_load
xload_typical out_typical vdd_typical 0 clock_load
xload_fast_rise out_fast_rise vdd_fast_rise 0 clock_load
xload_slow_rise out_slow_rise vdd_slow_rise 0 clock_load
xload_high_band0 out_high_band0 vdd_high_band0 0 clock_load
xload_high_top out_high_top vdd_high_top 0 clock_load
cwire_band0 out_band0 0 20f
cwire_top out_top 0 20f
cwire_typical out_typical 0 20f
cwire_fast_rise out_fast_rise 0 20f
cwire_slow_rise out_slow_rise 0 20f
cwire_high_band0 out_high_band0 0 20f
cwire_high_top out_high_top 0 20f

.control
set num_threads=1
tran 1p 27n 0 2p

* a failed meas keeps its old value, so every time starts at -1 and a failure shows as a wild figure
let half = v(vdd_typical)[0] / 2
set cases = ( band0 top typical fast_rise slow_rise high_band0 high_top )
set periods = ( 5.556e-9 2e-9 2.5e-9 2.5e-9 2.5e-9 5.556e-9 2e-9 )

* delays, averaged over the cycles after the first two
* rise is from the crossing with in_p rising to out rising through vdd/2, fall from the opposite crossing
let index = 0
foreach case $cases
  let index = index + 1
  let period = $periods[$&index]
  let first = 2 * period
  let rise_sum = 0
  let fall_sum = 0
  let count = 0
  let cycle = 0
  while first + (cycle + 1) * period < 23.5e-9
    let from_time = first + cycle * period
    let t_cross = -1
    meas tran t_cross when v(p_$case)=v(n_$case) rise=1 from=$&from_time
    let t_out = -1
    meas tran t_out when v(out_$case)=$&half rise=1 from=$&t_cross
    let t_cross_down = -1
    meas tran t_cross_down when v(p_$case)=v(n_$case) fall=1 from=$&t_cross
    let t_out_down = -1
    meas tran t_out_down when v(out_$case)=$&half fall=1 from=$&t_cross_down
    let rise_sum = rise_sum + t_out - t_cross
    let fall_sum = fall_sum + t_out_down - t_cross_down
    let count = count + 1
    let cycle = cycle + 1
  end
  let delay_rise_ps = rise_sum / count * 1e12
  let delay_fall_ps = fall_sum / count * 1e12
  let crossing_v = -1
  meas tran crossing_v find v(p_$case) at=$&t_cross
  echo delay_$case rise_ps = $&delay_rise_ps fall_ps = $&delay_fall_ps crossing_v = $&crossing_v
  let delay_$case = delay_rise_ps
end
let edge_split_ps = delay_slow_rise - delay_fast_rise
echo edge_split_slow_minus_fast_rise_ps = $&edge_split_ps

* supply current with the load, and ten cells at 400 MHz
foreach case $cases
  let i_avg = -1
  meas tran i_avg avg i(vdd_$case) from=10n to=20n
  let current_ua = -i_avg * 1e6
  echo current_$case ua = $&current_ua
end
let i_ten = -1
meas tran i_ten avg i(vdd_typical) from=10n to=20n
let power_ten_mw = -i_ten * v(vdd_typical)[0] * 10 * 1e3
echo power_ten_cells_400mhz_mw = $&power_ten_mw

* input capacitance of in_p, its charge over one rising edge less that of a node without the cell (xin_bare)
let charge_start = 2.5e-9 * 4 + 2.5e-9 / 4 - 0.3e-9
let charge_stop = charge_start + 0.6e-9
let i_cell = (v(xin_typical.src_p) - v(p_typical)) / 1000
let i_bare = (v(xin_bare.src_p) - v(p_bare)) / 1000
meas tran q_cell integ i_cell from=$&charge_start to=$&charge_stop
meas tran q_bare integ i_bare from=$&charge_start to=$&charge_stop
let input_cap_ff = (q_cell - q_bare) / (2.1 * 0.75) * 1e15
echo input_cap_ff = $&input_cap_ff

* worst terminal pair of every thin-oxide device, bulk included, over the whole run from the dc point
* the resistors and the thick-oxide m17 and m18 are left out
set devices = ( m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m19 )
set terminals = ( bias bias vdd vdd tail bias vdd vdd left in_p tail tail right in_n tail tail left left vss vss right right vss vss left right vss vss right left vss vss mirror left vss vss compare right vss vss mirror mirror rail rail compare mirror rail rail drive_b compare vss vss drive_b compare rail rail drive drive_b vss vss drive drive_b rail rail vss rail vss vss )
set first_terminal = ( 1 1 1 2 2 3 )
set second_terminal = ( 2 3 4 3 4 4 )
let stress = 0
set stress_where = none
foreach case $cases
  let n_vdd = v(vdd_$case)
  let n_vss = 0 * v(vdd_$case)
  let n_in_p = v(p_$case)
  let n_in_n = v(n_$case)
  foreach node bias tail left right mirror compare drive_b drive rail
    let n_$node = v(x{$case}.$node)
  end
  let device = 0
  foreach name $devices
    let pair = 0
    foreach p 1 2 3 4 5 6
      let pair = pair + 1
      let one = 4 * device + $first_terminal[$&pair]
      let two = 4 * device + $second_terminal[$&pair]
      set a = $terminals[$&one]
      set b = $terminals[$&two]
      let s = vecmax(abs(n_$a - n_$b))
      if s > stress
        let stress = s
        set stress_where = "$case $name $a $b"
      end
    end
    let device = device + 1
  end
end
echo stress_v = $&stress
echo stress_where = $stress_where

* output excursion beyond the rails, which reaches the divider's gates
let out_high = 0
let out_low = 0
foreach case $cases
  let high = vecmax(v(out_$case) - v(vdd_$case))
  let low = vecmin(v(out_$case))
  if high > out_high
    let out_high = high
  end
  if low < out_low
    let out_low = low
  end
end
echo out_above_vdd_v = $&out_high out_below_vss_v = $&out_low
meas tran rail_low min v(xtop.rail) from=5n to=24n
meas tran rail_high max v(xband0.rail) from=5n to=24n
echo rail_v = $&rail_low $&rail_high
.endc
.end
