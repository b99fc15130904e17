bootstrapped ring core design bench
.include build/header/tt_027C_1v80.spice
.include build/netlist/delay_cell.sub.spice
.include spice/ring_core.spice
.option method=trap

.param vset=0.6

vsup vdd 0 {vdd}
vctl vramp 0 pwl(0 0 50n {vset})
rctl vramp vc 10
xring vc vdd 0 node0 node1 node2 node3 node4 node_b0 node_b1 node_b2 node_b3 node_b4 ring_core

* start pulse
* the ring stays at its dc point after a 50 ns ramp, so node0 gets one 100 fC kick at 60 ns
ikick 0 node0 pulse(0 100u 60n 0.1n 0.1n 1n 1)

* phase level shifter stand-ins
* pfet_01v8_lvt gates with source and bulk on vdd, w=1 l=0.35 (0.35 is the kit minimum length of this device)
xls0 0 node0 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xls1 0 node1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xls2 0 node2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xls3 0 node3 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xls4 0 node4 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlsb0 0 node_b0 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlsb1 0 node_b1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlsb2 0 node_b2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlsb3 0 node_b3 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlsb4 0 node_b4 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1

.control
set num_threads=1
tran 20p 450n 0 20p

* frequency and supply
let vmid = v(vc)[length(v(vc)) - 1] / 2
meas tran swing_max max v(node0) from=350n to=450n
meas tran swing_min min v(node0) from=350n to=450n
meas tran tfirst when v(node0)=vmid rise=1 td=350n
meas tran tlast when v(node0)=vmid rise=4 td=350n
let freq = 3 / (tlast - tfirst)
meas tran ivc avg i(vctl) from=tfirst to=tlast
let ivc_ua = -1e6 * ivc
meas tran vnw avg v(xring.vnw) from=tfirst to=tlast
echo freq = $&freq
echo ivc_ua = $&ivc_ua

* edges and duty cycle of node0 and node_b0
let low = swing_min + 0.1 * (swing_max - swing_min)
let high = swing_min + 0.9 * (swing_max - swing_min)
let half = (swing_max + swing_min) / 2
meas tran rise_start when v(node0)=low rise=2 td=350n
meas tran rise_end when v(node0)=high rise=1 td=rise_start
meas tran fall_start when v(node0)=high fall=2 td=350n
meas tran fall_end when v(node0)=low fall=1 td=fall_start
let trise = rise_end - rise_start
let tfall = fall_end - fall_start
echo trise = $&trise
echo tfall = $&tfall
meas tran tup when v(node0)=half rise=2 td=350n
meas tran tdown when v(node0)=half fall=1 td=tup
let duty = (tdown - tup) * freq
echo duty = $&duty
meas tran bmax max v(node_b0) from=350n to=450n
meas tran bmin min v(node_b0) from=350n to=450n
let blow = bmin + 0.1 * (bmax - bmin)
let bhigh = bmin + 0.9 * (bmax - bmin)
meas tran brise_start when v(node_b0)=blow rise=2 td=350n
meas tran brise_end when v(node_b0)=bhigh rise=1 td=brise_start
meas tran bfall_start when v(node_b0)=bhigh fall=2 td=350n
meas tran bfall_end when v(node_b0)=blow fall=1 td=bfall_start
let trise_b = brise_end - brise_start
let tfall_b = bfall_end - bfall_start
echo trise_b = $&trise_b
echo tfall_b = $&tfall_b

* device stress after start-up, bulk included
* the window skips the start pulse, which is not part of the ring
* four terminals (d g s b) for each device of a cell, tap inverter last
set terminals = ( tnop tin tvc tvc tnop tin tvss tvss tnon tin tvc tvc tnon tin tvss tvss tnbp tout tvc tvnw tout tin tnbp tnbp tout tin tnbn tnbn tnbn tout tvss tnbn tnodeb tout tvc tvc tnodeb tout tvss tvss )
set devices = ( mpp mnp mpn mnn mp1 mp2 mn2 mn1 mtp mtn )
set first = ( 1 1 1 2 2 3 )
set second = ( 2 3 4 3 4 4 )
set prevs = ( 4 0 1 2 3 )
let window = time gt 350n
let tvc = v(vc)
let tvss = 0 * v(vc)
let tvnw = v(xring.vnw)
let stress = 0
set worst = none
let cell = 0
foreach k 0 1 2 3 4
  let cell = cell + 1
  set prev = $prevs[$&cell]
  let tin = v(node$prev)
  let tout = v(node$k)
  let tnodeb = v(node_b$k)
  let tnop = v(xring.x{$k}.nop)
  let tnon = v(xring.x{$k}.non)
  let tnbp = v(xring.x{$k}.nbp)
  let tnbn = v(xring.x{$k}.nbn)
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
        set worst = "x{$k}.$name $a $b"
      end
    end
    let device = device + 1
  end
end
echo stress = $&stress
echo stress_device = $worst
.endc
.end
