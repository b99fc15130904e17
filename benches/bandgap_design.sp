bandgap design bench
.include build/header/tt_027C_1v80.spice
.include build/netlist/bandgap.sub.spice
.option method=trap

* supply, ramped from zero in the start-up runs
vsup vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
vgnd vss 0 0

xbandgap vdd vss vref bandgap

* the reset's gates and wire as 0.2 pF, the network's clamp divider and its filter gate as in vc_dac, and a
* current drawn only in the load check
cload vref 0 0.2p
xrda vclamp vref 0 sky130_fd_pr__res_xhigh_po_0p35 L=30.00 mult=1 m=1
xrdb 0 vclamp 0 sky130_fd_pr__res_xhigh_po_0p35 L=75.00 mult=1 m=1
xmdv 0 vclamp 0 0 sky130_fd_pr__nfet_01v8 L=5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
+ sa=0 sb=0 sd=0 mult=2 m=2
iload vref 0 0

.control
set num_threads=1
let supply = @vsup[dc]
set supply = "$&supply"

* operating point at the corner
op
let vref_v = v(vref)
let idd_ua = -1e6*i(vsup)
set vref_op = "$&vref_v"
echo "vref_v = $&vref_v"
echo "idd_ua = $&idd_ua"

* 5 uA drawn from vref
alter iload dc = 5u
op
let load_shift_mv = 1e3*(v(vref) - $vref_op)
echo "load_5ua_shift_mv = $&load_shift_mv"
alter iload dc = 0

* vref over temperature.
* Keep this sweep ahead of the transient runs, because a dc temp sweep run after them here returned a false
* point with vref near 1.49 V that a fresh operating point does not reproduce.
dc temp -40 100 67
let vt = v(vref)
let cold = vt[0]
let room = vt[1]
let hot = vt[2]
let spread_mv = 1e3*(vecmax(vt) - vecmin(vt))
let spread_pct = 0.1*spread_mv/room
echo "vref_n40c_v = $&cold"
echo "vref_27c_v = $&room"
echo "vref_100c_v = $&hot"
echo "temp_spread_mv = $&spread_mv"
echo "temp_spread_pct = $&spread_pct"

* supply rejection at dc, 1.71 to 1.89 V
dc vsup 1.71 1.89 0.01
let vs = v(vref)
let low = vs[0]
let high = vs[length(vs) - 1]
let psr_dc = 1e3*(high - low)/0.18
echo "vref_1v71_v = $&low"
echo "vref_1v89_v = $&high"
echo "psr_dc_mv_per_v = $&psr_dc"

* supply rejection at 1 and 10 MHz, and its worst point
ac dec 20 1k 100Meg
let gain = vdb(vref)
meas ac psr_1meg_db find gain at=1Meg
meas ac psr_10meg_db find gain at=10Meg
meas ac psr_worst_db max gain

* start-up on 1 us and 10 us ramps from zero, no initial conditions
* settling is counted from the start of the ramp to the last entry into 1% of the operating point
foreach ramp 1 10
  let rise = $ramp*1e-6
  let stop = rise + 30e-6
  alter @vsup[pwl] = [ 0 0 $&rise $supply ]
  tran 10n $&stop 0 20n
  let error = abs(v(vref)/$vref_op - 1)
  let t_settle = -1
  meas tran t_settle when error=0.01 cross=last
  let settle_us = 1e6*t_settle
  let final = v(vref)[length(v(vref)) - 1]
  meas tran peak max v(vref)
  echo "startup_{$ramp}us_final_v = $&final"
  echo "startup_{$ramp}us_peak_v = $&peak"
  echo "startup_{$ramp}us_settle_us = $&settle_us"
end
.endc
.end
