prop design bench: vc step, settling and injection per gear
* run from the project root after make design; another corner: include its header from build/header instead
.include build/header/tt_027C_1v80.spice
.include build/header/kit_cells.spice
.include build/netlist/prop.sub.spice
.option method=trap

vdd vdd 0 'vdd'

* retime flop outputs
vbb_src bb_src 0 pulse(1.8 0 10n 100p 100p 19.9n 40n)
vbbb_src bbb_src 0 pulse(0 1.8 10n 100p 100p 19.9n 40n)
rbb bb_src bb_in 100
rbbb bbb_src bbb_in 100
xq bb_in 0 0 vdd vdd bb sky130_fd_sc_hd__inv_2
xqb bbb_in 0 0 vdd vdd bb_b sky130_fd_sc_hd__inv_2

* gear word 0, 1, 2, 3 for 200 ns each
vg0 g0_src 0 pwl(0 0 205n 0 205.1n 1.8 405n 1.8 405.1n 0 605n 0 605.1n 1.8)
vg1 g1_src 0 pwl(0 0 405n 0 405.1n 1.8)
rg0 g0_src gear0 100
rg1 g1_src gear1 100

xprop vdd prop_vc bb bb_b gear0 gear1 0 prop

* vc stand-in: follower and ring, C_C
vsense prop_vc vc 0
rload vc vfollow 200
vfollow vfollow 0 0.45
cload vc 0 1p

.control
set num_threads=1
tran 10p 800n
echo temp = $temp
let weights = vector(3)
let weights[0] = 1
let weights[1] = 4
let weights[2] = 40
meas tran idd avg i(vdd) from=10n to=800n
let gear = 0
while gear < 4
  let rise = 200n*gear + 130n
  let fall = rise + 20n
  meas tran vhi avg v(vc) from=$&rise+15n to=$&rise+19.5n
  meas tran vlo avg v(vc) from=$&fall+15n to=$&fall+19.5n
  meas tran ihi avg i(vsense) from=$&rise+15n to=$&rise+19.5n
  meas tran ilo avg i(vsense) from=$&fall+15n to=$&fall+19.5n
  meas tran vhold5 avg v(vc) from=$&rise+4.9n to=$&rise+5.1n
  let early = rise - 80n
  meas tran vearly avg v(vc) from=$&early+15n to=$&early+19.5n
  meas tran qrise integ i(vsense) from=$&rise to=$&rise+5n
  meas tran qfall integ i(vsense) from=$&fall to=$&fall+5n
  let before = rise - 2n
  meas tran tedge when v(bb)=0.9 rise=1 from=$&before
  meas tran vmin_r min v(vc) from=$&rise to=$&rise+3n
  meas tran vmax_r max v(vc) from=$&rise to=$&rise+3n
  meas tran vmin_f min v(vc) from=$&fall to=$&fall+3n
  meas tran vmax_f max v(vc) from=$&fall to=$&fall+3n
  let step = (vhi - vlo)/2
  let mean_current = (ihi + ilo)/2
  let step_uv = step*1e6
  let mean_ua = mean_current*1e6
  echo gear$&gear step_uV = $&step_uv
  echo gear$&gear mean_current_uA = $&mean_ua
  if gear < 3
    let unit = (ihi - ilo)/2/weights[gear]
    let unit_ua = unit*1e6
    echo gear$&gear unit_current_uA = $&unit_ua
    let v10 = vlo + 0.1*(vhi - vlo)
    let v90 = vlo + 0.9*(vhi - vlo)
    meas tran t10 when v(vc)=$&v10 rise=1 from=$&tedge
    meas tran t90 when v(vc)=$&v90 rise=1 from=$&tedge
    let settle_10_90 = (t90 - t10)*1e12
    let edge_to_90 = (t90 - tedge)*1e12
    let hold_ratio = (vhold5 - vlo)/(vhi - vlo)
    echo gear$&gear settle_10_90_ps = $&settle_10_90
    echo gear$&gear edge_to_90_ps = $&edge_to_90
    echo gear$&gear step_at_5ns_fraction = $&hold_ratio
  end
  let drift = (vearly - vhi)*1e6
  echo gear$&gear shift_drift_uV = $&drift
  let extra_rise = (qrise - ihi*5n)*1e15
  let extra_fall = (qfall - ilo*5n)*1e15
  echo gear$&gear charge_error_rise_fC = $&extra_rise
  echo gear$&gear charge_error_fall_fC = $&extra_fall
  let glitch_rise_low = (vmin_r - vlo)*1e6
  let glitch_rise_high = (vmax_r - vhi)*1e6
  let glitch_fall_low = (vmin_f - vlo)*1e6
  let glitch_fall_high = (vmax_f - vhi)*1e6
  echo gear$&gear glitch_rise_below_low_uV = $&glitch_rise_low
  echo gear$&gear glitch_rise_above_high_uV = $&glitch_rise_high
  echo gear$&gear glitch_fall_below_low_uV = $&glitch_fall_low
  echo gear$&gear glitch_fall_above_high_uV = $&glitch_fall_high
  let gear = gear + 1
end
let supply_ua = -idd*1e6
echo supply_current_uA = $&supply_ua

* headroom, middle and acquisition rest units at vc 0.25 to 0.7 V
dc vfollow 0.25 0.75 0.05
meas dc i025 find i(vsense) at=0.25
meas dc i045 find i(vsense) at=0.45
meas dc i070 find i(vsense) at=0.7
let ratio_low = i025/i045
let ratio_high = i070/i045
echo headroom_current_ratio_vc0v25 = $&ratio_low
echo headroom_current_ratio_vc0v7 = $&ratio_high
.endc
.end
