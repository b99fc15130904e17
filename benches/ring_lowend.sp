ring core low-end bench
.include build/header/ff_n40C_1v89.spice
.include build/netlist/delay_cell.sub.spice
.include build/netlist/enable_ls.sub.spice
.include spice/ring_core.spice
.option method=trap noinit

vsup vdd 0 {vdd}
vctl vset 0 0.8
rctl vset vc 10
vrun run 0 pwl(0 0 5n 0 5.1n {vdd})
xshift run enable vc vdd 0 enable_ls
xring vc enable vdd 0 node0 node1 node2 node3 node4 node_b0 node_b1 node_b2 node_b3 node_b4 ring_core

* phase_ls stand-ins
* two inputs on every node, each the gate of an nfet_01v8 of w=1 l=0.5 (about 5 ff) on a 0.45 v tail
vtail tail 0 0.45
xin0p tail node0 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xin0n tail node0 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xin1p tail node1 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xin1n tail node1 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xin2p tail node2 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xin2n tail node2 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xin3p tail node3 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xin3n tail node3 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xin4p tail node4 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xin4n tail node4 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xinb0p tail node_b0 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xinb0n tail node_b0 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xinb1p tail node_b1 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xinb1n tail node_b1 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xinb2p tail node_b2 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xinb2n tail node_b2 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xinb3p tail node_b3 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xinb3n tail node_b3 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xinb4p tail node_b4 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xinb4n tail node_b4 tail tail sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1

.control
set num_threads=1

* settings
* band 0 of the tuning network
let vband0 = 0.635
alter vctl dc = $&vband0
tran 50p 1u 0 50p

* frequency, swing and chain skew at 300 ns and over the last 200 ns
let windowindex = 0
foreach window early late
  let windowindex = windowindex + 1
  if windowindex = 1
    let tw0 = 260n
    let tw1 = 340n
  else
    let tw0 = 800n
    let tw1 = 1u
  end
  foreach name node0 node_b0
    meas tran high max v($name) from=$&tw0 to=$&tw1
    meas tran low min v($name) from=$&tw0 to=$&tw1
    let mid = (high + low) / 2
    let t1 = 0
    let t2 = 0
    let tlast = 0
    meas tran t1 when v($name)=$&mid rise=1 td=$&tw0
    meas tran t2 when v($name)=$&mid rise=2 td=$&tw0
    meas tran tlast when v($name)=$&mid rise=last td=$&tw0
    let f = 0
    if t2 > t1
      let cycles = floor((tlast - t1) / (t2 - t1) + 0.5)
      let f = cycles / (tlast - t1)
    end
    let fmhz = f / 1e6
    let swing = high - low
    echo $window $name freq_mhz $&fmhz swing $&swing high $&high low $&low
  end
  meas tran ha max v(node0) from=$&tw0 to=$&tw1
  meas tran la min v(node0) from=$&tw0 to=$&tw1
  meas tran hb max v(node_b0) from=$&tw0 to=$&tw1
  meas tran lb min v(node_b0) from=$&tw0 to=$&tw1
  let mida = (ha + la) / 2
  let midb = (hb + lb) / 2
  let total = 0
  foreach c 1 2 3 4
    let ra = 0
    let fb = 0
    meas tran ra when v(node0)=$&mida rise=$c td=$&tw0
    let tback = ra - 0.5 / f
    meas tran fb when v(node_b0)=$&midb fall=1 td=$&tback
    let total = total + ra - fb
  end
  let skewps = total / 4 * 1e12
  let quarter = 0.25e12 / f
  echo $window skew node0 ps $&skewps quarter_period_ps $&quarter
end
.endc
.end
