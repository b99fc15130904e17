bootstrapped ring core design bench
.include build/header/tt_027C_1v80.spice
.include build/netlist/delay_cell.sub.spice
.include spice/ring_core.spice
.option method=trap noinit

vsup vdd 0 {vdd}
vctl vset 0 0.6
rctl vset vc 10
venable enable 0 pwl(0 0 5n 0 5.1n {vdd})
xring vc enable vdd 0 node0 node1 node2 node3 node4 vmid ring_core

* phase shifter stand-ins
* one pfet_01v8 input gate of w=2 l=0.15 (about 3.5 ff) with its source on a 1 v tail, and 5 ff of wire, on every node
vtail tail 0 1
xls0 0 node0 tail tail sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xls1 0 node1 tail tail sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xls2 0 node2 tail tail sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xls3 0 node3 tail tail sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xls4 0 node4 tail tail sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
cwire0 node0 0 5f
cwire1 node1 0 5f
cwire2 node2 0 5f
cwire3 node3 0 5f
cwire4 node4 0 5f

.control
set num_threads=1

* settings
* vtop is the top band's vc, vstart the band-0 vc at which the sequencer raises enable
set vtop = 0.75
set vstart = 0.58
set ftarget = 400e6
let tonset = 5n
let tsteady = 60n

set terminals = ( tnop tin tvc tvc tnop tin tvss tvss tnon tin tvc tvc tnon tin tvss tvss tnbp )
set terminals = ( $terminals tout tvc tnbp tout tin tnbp tnbp tout tin tnbn tnbn tnbn tout tvss )
set terminals = ( $terminals tnbn thold tenable tvdd tvdd thold tenable tvss tvss tvss thold tvss )
set terminals = ( $terminals tvss tnop thold tvss tvss tvc thold tnon tvss thstart tstart tvdd )
set terminals = ( $terminals tvdd thstart tstart tvss tvss tvc thstart tout tnbn tvss thstart tvss )
set terminals = ( $terminals tvss tvss trc tvss tvss tlate trc tvdd tvdd tlate trc tvss tvss tvss )
set terminals = ( $terminals tlate tvss tvss trun thstart tvdd tvdd trun thstart tvss tvss tvss )
set terminals = ( $terminals trun tvss tvss tnon tlate tkick tvss tkick trun tvss tvss )
set devices = ( mpp mnp mpn mnn mp1 mp2 mn2 mn1 mpe mne mce mqp mun mpt mnt mhu mch mcs mps mns )
set devices = ( $devices mcl mpr mnr mcr mk1 mk2 )
set first = ( 1 1 1 2 2 3 )
set second = ( 2 3 4 3 4 4 )
set prevs = ( 4 0 1 2 3 )
set starts = ( enable vdd vdd vdd vdd )

* frequency against vc
* every run starts from the operating point with enable low, so no initial condition is set
set vprev = 0
set fprev = 0
set v400 = 0
foreach v 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90
  alter vctl dc = $v
  tran 20p 120n 0 20p
  let ta = 0
  let tb = 0
  meas tran ta when v(node0)=v(vmid) rise=2 td=60n
  meas tran tb when v(node0)=v(vmid) rise=4 td=60n
  let f = 0
  if tb > ta
    let f = 2 / (tb - ta)
  end
  let fmhz = f / 1e6
  echo sweep vc $v freq_mhz $&fmhz
  if f > $ftarget
    if $fprev < $ftarget
      if $fprev > 0
        let v400 = $vprev + ($ftarget - $fprev) * ($v - $vprev) / (f - $fprev)
        set v400 = $&v400
      end
    end
  end
  set vprev = $v
  set fprev = $&f
  destroy all
end

* duty and vc current at 400 mhz
* duty is the fraction of each period that a node spends above vmid
if $v400 > 0
  alter vctl dc = $v400
  tran 20p 120n 0 20p
  let ta = 0
  let tb = 0
  meas tran ta when v(node0)=v(vmid) rise=2 td=60n
  meas tran tb when v(node0)=v(vmid) rise=6 td=60n
  let period = (tb - ta) / 4
  let fmhz = 1e-6 / period
  meas tran ivc avg i(vctl) from=60n to=120n
  let ivc_ua = -1e6 * ivc
  echo point400 vc $v400 freq_mhz $&fmhz ivc_ua $&ivc_ua
  foreach k 0 1 2 3 4
    let up = 0
    let down = 0
    meas tran up when v(node$k)=v(vmid) rise=2 td=60n
    meas tran down when v(node$k)=v(vmid) fall=1 td=up
    let duty = (down - up) / period
    echo point400 node$k duty $&duty
  end
  destroy all
end

* stress at the top band's vc, over steady cycles and over the first 50 ns after enable
alter vctl dc = $vtop
tran 20p 120n 0 20p
let ta = 0
let tb = 0
meas tran ta when v(node0)=v(vmid) rise=2 td=60n
meas tran tb when v(node0)=v(vmid) rise=6 td=60n
let fmhz = 4e-6 / (tb - ta)
echo top vc $vtop freq_mhz $&fmhz
let window = time ge tsteady

* stress over every device of every stage, four terminals each, bulk included
* the first eight devices of each stage carry the boosted nodes and are also reported alone
  let tvc = v(vc)
  let tvss = 0 * v(vc)
  let tvdd = v(vdd)
  let tenable = v(enable)
  let stress = 0
  let ringstress = 0
  set worst = none
  set ringworst = none
  let cell = 0
  foreach k 0 1 2 3 4
    let cell = cell + 1
    set prev = $prevs[$&cell]
    set startnet = $starts[$&cell]
    let tin = v(node$prev)
    let tout = v(node$k)
    let tstart = v($startnet)
    foreach net nop non nbp nbn hold hstart rc late run kick
      let t$net = v(xring.x{$k}.$net)
    end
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
        if device < 8
          if s > ringstress
            let ringstress = s
            set ringworst = "x{$k}.$name $a $b"
          end
        end
      end
      let device = device + 1
    end
  end

echo top steady stress $&stress at $worst, bootstrapped devices $&ringstress at $ringworst
let window = (time ge tonset) * (time le tonset + 50n)

* stress over every device of every stage, four terminals each, bulk included
* the first eight devices of each stage carry the boosted nodes and are also reported alone
  let tvc = v(vc)
  let tvss = 0 * v(vc)
  let tvdd = v(vdd)
  let tenable = v(enable)
  let stress = 0
  let ringstress = 0
  set worst = none
  set ringworst = none
  let cell = 0
  foreach k 0 1 2 3 4
    let cell = cell + 1
    set prev = $prevs[$&cell]
    set startnet = $starts[$&cell]
    let tin = v(node$prev)
    let tout = v(node$k)
    let tstart = v($startnet)
    foreach net nop non nbp nbn hold hstart rc late run kick
      let t$net = v(xring.x{$k}.$net)
    end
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
        if device < 8
          if s > ringstress
            let ringstress = s
            set ringworst = "x{$k}.$name $a $b"
          end
        end
      end
      let device = device + 1
    end
  end

echo top start stress $&stress at $worst, bootstrapped devices $&ringstress at $ringworst
destroy all

* start at the band-0 vc
* full swing is reached when every node has crossed 90% and 10% of its steady range
alter vctl dc = $vstart
tran 20p 120n 0 20p
let tfull = 0
foreach k 0 1 2 3 4
  meas tran high max v(node$k) from=60n to=120n
  meas tran low min v(node$k) from=60n to=120n
  let upper = low + 0.9 * (high - low)
  let lower = low + 0.1 * (high - low)
  let tup = 1
  let tdown = 1
  meas tran tup when v(node$k)=$&upper rise=1 td=5n
  meas tran tdown when v(node$k)=$&lower fall=1 td=5n
  if tup > tfull
    let tfull = tup
  end
  if tdown > tfull
    let tfull = tdown
  end
end
let ta = 0
let tb = 0
let tc = 0
meas tran ta when v(node0)=v(vmid) rise=1 td=tfull
meas tran tb when v(node0)=v(vmid) rise=3 td=tfull
meas tran tc when v(node0)=v(vmid) rise=6 td=60n
let fearly = 2e-6 / (tb - ta)
let fsteady = 0
meas tran td when v(node0)=v(vmid) rise=2 td=60n
let fsteady = 4e-6 / (tc - td)
let tstart_ns = 1e9 * (tfull - tonset)
echo start vc $vstart full_swing_ns $&tstart_ns freq_mhz_after $&fearly freq_mhz_steady $&fsteady
let window = (time ge tonset) * (time le tonset + 50n)

* stress over every device of every stage, four terminals each, bulk included
* the first eight devices of each stage carry the boosted nodes and are also reported alone
  let tvc = v(vc)
  let tvss = 0 * v(vc)
  let tvdd = v(vdd)
  let tenable = v(enable)
  let stress = 0
  let ringstress = 0
  set worst = none
  set ringworst = none
  let cell = 0
  foreach k 0 1 2 3 4
    let cell = cell + 1
    set prev = $prevs[$&cell]
    set startnet = $starts[$&cell]
    let tin = v(node$prev)
    let tout = v(node$k)
    let tstart = v($startnet)
    foreach net nop non nbp nbn hold hstart rc late run kick
      let t$net = v(xring.x{$k}.$net)
    end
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
        if device < 8
          if s > ringstress
            let ringstress = s
            set ringworst = "x{$k}.$name $a $b"
          end
        end
      end
      let device = device + 1
    end
  end

echo start stress $&stress at $worst, bootstrapped devices $&ringstress at $ringworst
.endc
.end
