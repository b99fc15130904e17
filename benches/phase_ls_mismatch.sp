phase_ls mismatch sample: one cell at 400 MHz and vc 0.75 V, the header's seed gives the sample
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

vvc vc 0 0.75
vdd_cell vdd_cell 0 {vdd}
xin p n 0 ring_pair vcval=0.75 period=2.5n rise=125p fall=125p
xcell p n out vc vdd_cell 0 phase_ls
xload out vdd_cell 0 clock_load
cwire out 0 20f

.control
set num_threads=1
tran 1p 16n 0 2p

* rising delay from the input crossing to out through vdd/2, averaged over four cycles
let half = v(vdd_cell)[0] / 2
let rise_sum = 0
let fall_sum = 0
foreach cycle 2 3 4 5
  let from_time = $cycle * 2.5e-9
  let t_cross = -1
  meas tran t_cross when v(p)=v(n) rise=1 from=$&from_time
  let t_out = -1
  meas tran t_out when v(out)=$&half rise=1 from=$&t_cross
  let t_cross_down = -1
  meas tran t_cross_down when v(p)=v(n) fall=1 from=$&t_cross
  let t_out_down = -1
  meas tran t_out_down when v(out)=$&half fall=1 from=$&t_cross_down
  let rise_sum = rise_sum + t_out - t_cross
  let fall_sum = fall_sum + t_out_down - t_cross_down
end
let delay_rise_ps = rise_sum / 4 * 1e12
let delay_fall_ps = fall_sum / 4 * 1e12
echo sample_delay_ps = $&delay_rise_ps $&delay_fall_ps
.endc
.end
