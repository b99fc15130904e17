ring core design bench
.include build/header/tt_027C_1v80.spice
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
* the stress limit is the worst pair that ring_fmax allows, vcap the specification's ceiling on vc,
* starts the vc of band 0 in the tuning network and a point above it
let limit = 1.85
let vcap = 0.9
set starts = ( 0.635 0.65 )
let tonset = 5n
let tw0 = 40n
let tw1 = 80n
set sweep = ( 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 )
set prevs = ( 4 0 1 2 3 )
set firsts = ( enable enable enable enable enable high high high high in in in in )
set firsts = ( $firsts in in in late_enable late_enable late_enable late_enable low low low nbn nbn nbn )
set firsts = ( $firsts nbn nbp nbp nbp nbp nbp neutral neutral neutral non non nop nop )
set firsts = ( $firsts out out out out preset preset preset preset_gate preset_gate preset_gate preset_high preset_high start )
set firsts = ( $firsts start start_low start_low )
set seconds = ( low nbn neutral vc vss nbp neutral vc vss nbn nbp non nop )
set seconds = ( $seconds out vc vss neutral non vc vss nbn vc vss out start start_low )
set seconds = ( $seconds vss neutral out preset_gate preset_high vc nop vc vss vc vss vc vss )
set seconds = ( $seconds preset_gate start_low vc vss preset_high vc vss preset_high vc vss vc vss start_low )
set seconds = ( $seconds vc vc vss )

* frequency and steady stress against vc
* every run starts from the operating point with enable low, so no initial condition is set
let vprev = 0
let fprev = 0
let sprev = 0
let vlimit = 0
let v180 = 0
let v400 = 0
let vlowest = 0
foreach v $sweep
  alter vctl dc = $v
  let vcnow = $v
  tran 20p 80n 0 20p

* frequency from node0's rising mid-swing crossings in the steady window
meas tran high max v(node0) from=$&tw0 to=$&tw1
meas tran low min v(node0) from=$&tw0 to=$&tw1
let mid = (high + low) / 2
let t1 = 0
let t2 = 0
let tlast = 0
meas tran t1 when v(node0)=$&mid rise=1 td=$&tw0
meas tran t2 when v(node0)=$&mid rise=2 td=$&tw0
meas tran tlast when v(node0)=$&mid rise=last td=$&tw0
let f = 0
if t2 > t1
  let cycles = floor((tlast - t1) / (t2 - t1) + 0.5)
  let f = cycles / (tlast - t1)
end
if high - low < 0.8 * vcnow
  let f = 0
end
let fmhz = f / 1e6

  let window = time ge tw0

* worst terminal pair over every device of ring_core within the window
let stress = 0
set worst = none
let tvc = v(vc)
let tvss = 0 * v(vc)
let tenable = v(enable)
let chainindex = 0
foreach chain a b
  let chainindex = chainindex + 1
  if chainindex = 1
    set prefix = node
  else
    set prefix = node_b
  end
  let cell = 0
  foreach k 0 1 2 3 4
    let cell = cell + 1
    set prev = $prevs[$&cell]
    let tin = v({$prefix}{$prev})
    let tout = v({$prefix}{$k})
    let tstart = v(vc)
    let tpreset = v(vc)
    if $k = 0
      if chainindex = 1
        let tstart = v(enable)
      else
        let tpreset = v(enable)
      end
    end
    let tnop = v(xring.nop_{$chain}{$k})
    let tnon = v(xring.non_{$chain}{$k})
    foreach net nbp nbn neutral low high late_enable start_low preset_high preset_gate
      let t$net = v(xring.x{$chain}{$k}.$net)
    end
    let pair = 0
    foreach first $firsts
      let pair = pair + 1
      set second = $seconds[$&pair]
      let s = vecmax(abs(t$first - t$second) * window)
      if s > stress
        let stress = s
        set worst = "x{$chain}{$k} $first $second"
      end
    end
  end
end
* launch kick
let tlate = v(xring.late)
let tlateb = v(xring.late_b)
let tkick = v(xring.kick_b)
let tkickmid = v(xring.kick_mid)
foreach s1 tenable tlate tlateb tkick tkickmid
  foreach s2 tlate tlateb tkick tkickmid tvc tvss
    let s = vecmax(abs($s1 - $s2) * window)
    if s > stress
      let stress = s
      set worst = "launch kick $s1 $s2"
    end
  end
end
* couplers
foreach k 0 1 2 3 4
  foreach net nop non
    let ta = v(xring.{$net}_a{$k})
    let tb = v(xring.{$net}_b{$k})
    foreach s1 ta tb
      foreach s2 tb tvc tvss
        let s = vecmax(abs($s1 - $s2) * window)
        if s > stress
          let stress = s
          set worst = "coupler {$net}{$k}"
        end
      end
    end
  end
end

  echo sweep vc $v freq_mhz $&fmhz stress $&stress at $worst
  if f > 0
    if vlowest = 0
      let vlowest = vcnow
    end
  end
  if fprev > 0
    if f >= 180e6
      if fprev < 180e6
        let v180 = vprev + (180e6 - fprev) * (vcnow - vprev) / (f - fprev)
      end
    end
    if f >= 400e6
      if fprev < 400e6
        let v400 = vprev + (400e6 - fprev) * (vcnow - vprev) / (f - fprev)
      end
    end
  end
  if stress >= limit
    if sprev < limit
      if sprev > 0
        let vlimit = vprev + (limit - sprev) * (vcnow - vprev) / (stress - sprev)
      end
    end
  end
  let vprev = vcnow
  let fprev = f
  let sprev = stress
  destroy all
end
echo lowest vc that runs $&vlowest, vc for 180 MHz $&v180
echo stress-limited vc $&vlimit

* the top band sits at the lower of the stress-limited vc and vcap
let vtop = vcap
if vlimit > 0
  if vlimit < vcap
    let vtop = vlimit
  end
end

* 400 mhz point and the top
let pointindex = 0
foreach point p400 top
  set label = $point
  let pointindex = pointindex + 1
  if pointindex = 1
    let vcnow = v400
  else
    let vcnow = vtop
  end
  if vcnow > 0
    alter vctl dc = $&vcnow
    tran 20p 80n 0 20p

* frequency from node0's rising mid-swing crossings in the steady window
meas tran high max v(node0) from=$&tw0 to=$&tw1
meas tran low min v(node0) from=$&tw0 to=$&tw1
let mid = (high + low) / 2
let t1 = 0
let t2 = 0
let tlast = 0
meas tran t1 when v(node0)=$&mid rise=1 td=$&tw0
meas tran t2 when v(node0)=$&mid rise=2 td=$&tw0
meas tran tlast when v(node0)=$&mid rise=last td=$&tw0
let f = 0
if t2 > t1
  let cycles = floor((tlast - t1) / (t2 - t1) + 0.5)
  let f = cycles / (tlast - t1)
end
if high - low < 0.8 * vcnow
  let f = 0
end
let fmhz = f / 1e6

    let window = time ge tw0

* worst terminal pair over every device of ring_core within the window
let stress = 0
set worst = none
let tvc = v(vc)
let tvss = 0 * v(vc)
let tenable = v(enable)
let chainindex = 0
foreach chain a b
  let chainindex = chainindex + 1
  if chainindex = 1
    set prefix = node
  else
    set prefix = node_b
  end
  let cell = 0
  foreach k 0 1 2 3 4
    let cell = cell + 1
    set prev = $prevs[$&cell]
    let tin = v({$prefix}{$prev})
    let tout = v({$prefix}{$k})
    let tstart = v(vc)
    let tpreset = v(vc)
    if $k = 0
      if chainindex = 1
        let tstart = v(enable)
      else
        let tpreset = v(enable)
      end
    end
    let tnop = v(xring.nop_{$chain}{$k})
    let tnon = v(xring.non_{$chain}{$k})
    foreach net nbp nbn neutral low high late_enable start_low preset_high preset_gate
      let t$net = v(xring.x{$chain}{$k}.$net)
    end
    let pair = 0
    foreach first $firsts
      let pair = pair + 1
      set second = $seconds[$&pair]
      let s = vecmax(abs(t$first - t$second) * window)
      if s > stress
        let stress = s
        set worst = "x{$chain}{$k} $first $second"
      end
    end
  end
end
* launch kick
let tlate = v(xring.late)
let tlateb = v(xring.late_b)
let tkick = v(xring.kick_b)
let tkickmid = v(xring.kick_mid)
foreach s1 tenable tlate tlateb tkick tkickmid
  foreach s2 tlate tlateb tkick tkickmid tvc tvss
    let s = vecmax(abs($s1 - $s2) * window)
    if s > stress
      let stress = s
      set worst = "launch kick $s1 $s2"
    end
  end
end
* couplers
foreach k 0 1 2 3 4
  foreach net nop non
    let ta = v(xring.{$net}_a{$k})
    let tb = v(xring.{$net}_b{$k})
    foreach s1 ta tb
      foreach s2 tb tvc tvss
        let s = vecmax(abs($s1 - $s2) * window)
        if s > stress
          let stress = s
          set worst = "coupler {$net}{$k}"
        end
      end
    end
  end
end

    meas tran ivc avg i(vctl) from=$&tw0 to=$&tw1
    let ivc_ua = -1e6 * ivc
    let betahigh = high / vcnow - 1
    let betalow = -low / vcnow
    echo $label vc $&vcnow freq_mhz $&fmhz ivc_ua $&ivc_ua beta_high $&betahigh beta_low $&betalow stress $&stress at $worst

* chain skew, node_k rising minus node_b_k falling at mid-swing, over four cycles
let period = 1 / f
let skewmax = 0
set antiphase = yes
foreach k 0 1 2 3 4
  meas tran ha max v(node$k) from=$&tw0 to=$&tw1
  meas tran la min v(node$k) from=$&tw0 to=$&tw1
  meas tran hb max v(node_b$k) from=$&tw0 to=$&tw1
  meas tran lb min v(node_b$k) from=$&tw0 to=$&tw1
  let mida = (ha + la) / 2
  let midb = (hb + lb) / 2
  let total = 0
  foreach c 1 2 3 4
    let ra = 0
    let fb = 0
    meas tran ra when v(node$k)=$&mida rise=$c td=$&tw0
    let tback = ra - period / 2
    meas tran fb when v(node_b$k)=$&midb fall=1 td=$&tback
    let total = total + ra - fb
  end
  let skew = total / 4
  let skewps = skew * 1e12
  echo $label skew node$k ps $&skewps
  if abs(skew) > abs(skewmax)
    let skewmax = skew
  end
  if abs(skew) > period / 4
    set antiphase = no
  end
end
let skewps = skewmax * 1e12
echo $label skew worst ps $&skewps antiphase $antiphase

    destroy all
  end
end

* start at band 0
* full swing is reached when every node has crossed 90% and 10% of its steady range after enable
foreach vstart $starts
  set label = start
  alter vctl dc = $vstart
  let vband0 = $vstart
  let vcnow = vband0
  tran 20p 80n 0 20p
  let tfull = 0
  foreach name node0 node1 node2 node3 node4 node_b0 node_b1 node_b2 node_b3 node_b4
    meas tran settledhigh max v($name) from=$&tw0 to=$&tw1
    meas tran settledlow min v($name) from=$&tw0 to=$&tw1
    let upper = settledlow + 0.9 * (settledhigh - settledlow)
    let lower = settledlow + 0.1 * (settledhigh - settledlow)
    let tup = 1
    let tdown = 1
    meas tran tup when v($name)=$&upper rise=1 td=$&tonset
    meas tran tdown when v($name)=$&lower fall=1 td=$&tonset
    if tup > tfull
      let tfull = tup
    end
    if tdown > tfull
      let tfull = tdown
    end
  end

* frequency from node0's rising mid-swing crossings in the steady window
meas tran high max v(node0) from=$&tw0 to=$&tw1
meas tran low min v(node0) from=$&tw0 to=$&tw1
let mid = (high + low) / 2
let t1 = 0
let t2 = 0
let tlast = 0
meas tran t1 when v(node0)=$&mid rise=1 td=$&tw0
meas tran t2 when v(node0)=$&mid rise=2 td=$&tw0
meas tran tlast when v(node0)=$&mid rise=last td=$&tw0
let f = 0
if t2 > t1
  let cycles = floor((tlast - t1) / (t2 - t1) + 0.5)
  let f = cycles / (tlast - t1)
end
if high - low < 0.8 * vcnow
  let f = 0
end
let fmhz = f / 1e6

  let tstart_ns = 1e9 * (tfull - tonset)
  let window = (time ge tonset) * (time le tonset + 50n)

* worst terminal pair over every device of ring_core within the window
let stress = 0
set worst = none
let tvc = v(vc)
let tvss = 0 * v(vc)
let tenable = v(enable)
let chainindex = 0
foreach chain a b
  let chainindex = chainindex + 1
  if chainindex = 1
    set prefix = node
  else
    set prefix = node_b
  end
  let cell = 0
  foreach k 0 1 2 3 4
    let cell = cell + 1
    set prev = $prevs[$&cell]
    let tin = v({$prefix}{$prev})
    let tout = v({$prefix}{$k})
    let tstart = v(vc)
    let tpreset = v(vc)
    if $k = 0
      if chainindex = 1
        let tstart = v(enable)
      else
        let tpreset = v(enable)
      end
    end
    let tnop = v(xring.nop_{$chain}{$k})
    let tnon = v(xring.non_{$chain}{$k})
    foreach net nbp nbn neutral low high late_enable start_low preset_high preset_gate
      let t$net = v(xring.x{$chain}{$k}.$net)
    end
    let pair = 0
    foreach first $firsts
      let pair = pair + 1
      set second = $seconds[$&pair]
      let s = vecmax(abs(t$first - t$second) * window)
      if s > stress
        let stress = s
        set worst = "x{$chain}{$k} $first $second"
      end
    end
  end
end
* launch kick
let tlate = v(xring.late)
let tlateb = v(xring.late_b)
let tkick = v(xring.kick_b)
let tkickmid = v(xring.kick_mid)
foreach s1 tenable tlate tlateb tkick tkickmid
  foreach s2 tlate tlateb tkick tkickmid tvc tvss
    let s = vecmax(abs($s1 - $s2) * window)
    if s > stress
      let stress = s
      set worst = "launch kick $s1 $s2"
    end
  end
end
* couplers
foreach k 0 1 2 3 4
  foreach net nop non
    let ta = v(xring.{$net}_a{$k})
    let tb = v(xring.{$net}_b{$k})
    foreach s1 ta tb
      foreach s2 tb tvc tvss
        let s = vecmax(abs($s1 - $s2) * window)
        if s > stress
          let stress = s
          set worst = "coupler {$net}{$k}"
        end
      end
    end
  end
end

  echo start vc $&vband0 full_swing_ns $&tstart_ns freq_mhz $&fmhz stress_first_50ns $&stress at $worst

* chain skew, node_k rising minus node_b_k falling at mid-swing, over four cycles
let period = 1 / f
let skewmax = 0
set antiphase = yes
foreach k 0 1 2 3 4
  meas tran ha max v(node$k) from=$&tw0 to=$&tw1
  meas tran la min v(node$k) from=$&tw0 to=$&tw1
  meas tran hb max v(node_b$k) from=$&tw0 to=$&tw1
  meas tran lb min v(node_b$k) from=$&tw0 to=$&tw1
  let mida = (ha + la) / 2
  let midb = (hb + lb) / 2
  let total = 0
  foreach c 1 2 3 4
    let ra = 0
    let fb = 0
    meas tran ra when v(node$k)=$&mida rise=$c td=$&tw0
    let tback = ra - period / 2
    meas tran fb when v(node_b$k)=$&midb fall=1 td=$&tback
    let total = total + ra - fb
  end
  let skew = total / 4
  let skewps = skew * 1e12
  echo $label skew node$k ps $&skewps
  if abs(skew) > abs(skewmax)
    let skewmax = skew
  end
  if abs(skew) > period / 4
    set antiphase = no
  end
end
let skewps = skewmax * 1e12
echo $label skew worst ps $&skewps antiphase $antiphase


* thin-oxide devices of the enable level shifter over the whole run
  let tgate = v(xshift.gate)
  let tout = v(enable)
  let tvc = v(vc)
  let tvss = 0 * v(vc)
  let shift = 0
  foreach s1 tgate tout tvc
    foreach s2 tgate tout tvc tvss
      let s = vecmax(abs($s1 - $s2))
      if s > shift
        let shift = s
      end
    end
  end
  echo enable_ls thin-oxide worst pair $&shift
  destroy all
end
.endc
.end
