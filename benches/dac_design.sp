vc_dac and follower design bench
* run from the project root after netlisting vc_dac, follower and bandgap as subcircuits, for example
* xschem -n -s -q -x --tcl 'set top_is_subckt 1' --rcfile xschem/xschemrc -o build/netlist -N vc_dac.sub.spice xschem/vc_dac.sch
* another corner: include its header from build/header instead
* a mismatch sample: .option seed=N above the header's include and .param MC_MM_SWITCH=1 below it;
* a seed placed after the include is ignored, because the header's own seed is read first
.include build/header/tt_027C_1v80.spice
.include build/header/kit_cells.spice
.include build/netlist/vc_dac.sub.spice
.include build/netlist/follower.sub.spice
.include build/netlist/bandgap.sub.spice
.option method=trap
* straight to source stepping: gmin stepping fails on the bandgap at every operating point and costs three
* quarters of the run
.option gminsteps=0

* supplies
vdac vdd_dac 0 {vdd}
vfol vdd_fol 0 {vdd}
vbuf vdd_buf 0 {vdd}
vbg vdd_bg 0 {vdd}

* control sources
vhi0 hi0 0 dc 0
vhi1 hi1 0 dc 0
vhi2 hi2 0 dc 0
vlo0 lo0 0 dc 0
vlo1 lo1 0 dc 0
vlo2 lo2 0 dc 0
vlo3 lo3 0 dc 0
vlo4 lo4a 0 dc 0
vlo5 lo5 0 dc 0
vlo6 lo6 0 dc 0
vf0 f0 0 dc 0
vf1 f1 0 dc 0
vf2 f2 0 dc 0
vf3 f3 0 dc 0
vf4 f4 0 dc 0
vf5 f5 0 dc 0
vf6 f6 0 dc 0
vf7 f7 0 dc 0
vf8 f8a 0 dc 0
vf9 f9 0 dc 0
vf10 f10 0 dc 0
vf11 f11 0 dc 0
vf12 f12 0 dc 0
vf13 f13 0 dc 0
vf14 f14 0 dc 0
vd dither 0 dc 0
vbp bypassa 0 dc 0

* steps added in the transient only (zero at the operating point)
vlo4step lo4 lo4a dc 0 pwl(0 0 200n 0 200.1n {-vdd})
vf8step f8 f8a dc 0 pwl(0 0 1000n 0 1000.1n {-vdd} 1800n {-vdd} 1800.1n 0 2600n 0 2600.1n {-vdd})
vbpstep bypass bypassa dc 0 pwl(0 0 2200n 0 2200.1n {-vdd})

* kit buffers
xbhi0 hi0 0 0 vdd_buf vdd_buf bhi0 sky130_fd_sc_hd__buf_2
xbhi1 hi1 0 0 vdd_buf vdd_buf bhi1 sky130_fd_sc_hd__buf_2
xbhi2 hi2 0 0 vdd_buf vdd_buf bhi2 sky130_fd_sc_hd__buf_2
xblo0 lo0 0 0 vdd_buf vdd_buf blo0 sky130_fd_sc_hd__buf_2
xblo1 lo1 0 0 vdd_buf vdd_buf blo1 sky130_fd_sc_hd__buf_2
xblo2 lo2 0 0 vdd_buf vdd_buf blo2 sky130_fd_sc_hd__buf_2
xblo3 lo3 0 0 vdd_buf vdd_buf blo3 sky130_fd_sc_hd__buf_2
xblo4 lo4 0 0 vdd_buf vdd_buf blo4 sky130_fd_sc_hd__buf_2
xblo5 lo5 0 0 vdd_buf vdd_buf blo5 sky130_fd_sc_hd__buf_2
xblo6 lo6 0 0 vdd_buf vdd_buf blo6 sky130_fd_sc_hd__buf_2
xbf0 f0 0 0 vdd_buf vdd_buf bf0 sky130_fd_sc_hd__buf_2
xbf1 f1 0 0 vdd_buf vdd_buf bf1 sky130_fd_sc_hd__buf_2
xbf2 f2 0 0 vdd_buf vdd_buf bf2 sky130_fd_sc_hd__buf_2
xbf3 f3 0 0 vdd_buf vdd_buf bf3 sky130_fd_sc_hd__buf_2
xbf4 f4 0 0 vdd_buf vdd_buf bf4 sky130_fd_sc_hd__buf_2
xbf5 f5 0 0 vdd_buf vdd_buf bf5 sky130_fd_sc_hd__buf_2
xbf6 f6 0 0 vdd_buf vdd_buf bf6 sky130_fd_sc_hd__buf_2
xbf7 f7 0 0 vdd_buf vdd_buf bf7 sky130_fd_sc_hd__buf_2
xbf8 f8 0 0 vdd_buf vdd_buf bf8 sky130_fd_sc_hd__buf_2
xbf9 f9 0 0 vdd_buf vdd_buf bf9 sky130_fd_sc_hd__buf_2
xbf10 f10 0 0 vdd_buf vdd_buf bf10 sky130_fd_sc_hd__buf_2
xbf11 f11 0 0 vdd_buf vdd_buf bf11 sky130_fd_sc_hd__buf_2
xbf12 f12 0 0 vdd_buf vdd_buf bf12 sky130_fd_sc_hd__buf_2
xbf13 f13 0 0 vdd_buf vdd_buf bf13 sky130_fd_sc_hd__buf_2
xbf14 f14 0 0 vdd_buf vdd_buf bf14 sky130_fd_sc_hd__buf_2
xbd dither 0 0 vdd_buf vdd_buf bd sky130_fd_sc_hd__buf_2
xbbp bypass 0 0 vdd_buf vdd_buf bbp sky130_fd_sc_hd__buf_2

* blocks
xbandgap vdd_bg 0 vref bandgap
xdac vdd_dac 0 vref vi bhi0 bhi1 bhi2 blo0 blo1 blo2 blo3 blo4 blo5 blo6
+ bf0 bf1 bf2 bf3 bf4 bf5 bf6 bf7 bf8 bf9 bf10 bf11 bf12 bf13 bf14 bd bbp vc_dac
xfol vdd_fol vi vc 0 follower

* ring stand-in
* its current follows the ring's at the typical corner: 0.53 mA at vc 0.73 V, about 2.1 mA/V above 0.48 V
bring vc 0 i = 2.1m * max(v(vc) - 0.48, 0) + 10u * v(vc)
cring vc 0 2p

.control
set num_threads=1
op
let supply = v(vdd_dac)
set vsup = "$&supply"
echo "vref = $&v(vref)"
echo "rail = $&v(xdac.rail)"
echo "vclamp = $&v(xdac.vclamp)"

* band table at fine codes 0, 8 and 15
setplot const
let vi0 = vector(32)
let vi8 = vector(32)
let vi15 = vector(32)
let vc0 = vector(32)
let vc8 = vector(32)
let vc15 = vector(32)
let idac8 = vector(32)
foreach fine 0 8 15
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let hi = floor($b / 8)
    let lo = $b - 8 * hi
    foreach k 0 1 2
      let level = $vsup * ($k >= hi)
      alter vhi$k dc = $&level
    end
    foreach k 0 1 2 3 4 5 6
      let level = $vsup * ($k >= lo)
      alter vlo$k dc = $&level
    end
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      let level = $vsup * ($k >= $fine)
      alter vf$k dc = $&level
    end
    alter vd dc = $vsup
    alter vbp dc = $vsup
    op
    if $fine = 0
      let const.vi0[$b] = v(vi)
      let const.vc0[$b] = v(vc)
    end
    if $fine = 15
      let const.vi15[$b] = v(vi)
      let const.vc15[$b] = v(vc)
    end
    if $fine = 8
      let const.vi8[$b] = v(vi)
      let const.vc8[$b] = v(vc)
      let const.idac8[$b] = -i(vdac)
    end
  end
end

* fine unit, band step and overlap in fine units of vi
setplot const
let unit = (vi15 - vi0) / 15
let step = (vi0[1,31] - vi0[0,30]) / unit[0,30]
let overlap = (vi15[0,30] - vi0[1,31]) / unit[0,30]
echo band vi_fine0 vi_fine8 vi_fine15 vc_fine0 vc_fine8 vc_fine15 unit_mv step_units overlap_units idac_fine8
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let row = vector(10)
  let row[0] = vi0[$b]
  let row[1] = vi8[$b]
  let row[2] = vi15[$b]
  let row[3] = vc0[$b]
  let row[4] = vc8[$b]
  let row[5] = vc15[$b]
  let row[6] = 1000 * unit[$b]
  if $b < 31
    let row[7] = step[$b]
    let row[8] = overlap[$b]
  end
  let row[9] = idac8[$b]
  echo $b $&row
end
let step_min = minimum(step)
let step_max = maximum(step)
let overlap_min = minimum(overlap)
let overlap_pct_min = 100 * minimum(overlap / step)
let vc_bottom = vc0[0]
let vc_top = vc15[31]
echo step_units_min = $&step_min
echo step_units_max = $&step_max
echo overlap_units_min = $&overlap_min
echo overlap_pct_min = $&overlap_pct_min
echo vc_band0_fine0 = $&vc_bottom
echo vc_band31_fine15 = $&vc_top

* supply rejection at three codes, in fine units of the same band
set bands = ( 31 16 0 )
set fines = ( 8 8 0 )
set names = ( top middle bottom )
set point = 0
repeat 3
  let next = $point + 1
  set point = "$&next"
  set b = $bands[$point]
  set fine = $fines[$point]
  set name = $names[$point]
  setplot const
  let vi_supply = vector(3)
  let vc_supply = vector(3)
  let hi = floor($b / 8)
  let lo = $b - 8 * hi
  set n = 0
  foreach s 1.71 1.80 1.89
    alter vdac dc = $s
    alter vfol dc = $s
    alter vbuf dc = $s
    alter vbg dc = $s
    foreach k 0 1 2
      let level = $s * ($k >= const.hi)
      alter vhi$k dc = $&level
    end
    foreach k 0 1 2 3 4 5 6
      let level = $s * ($k >= const.lo)
      alter vlo$k dc = $&level
    end
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      let level = $s * ($k >= $fine)
      alter vf$k dc = $&level
    end
    alter vd dc = $s
    alter vbp dc = $s
    op
    let const.vi_supply[$n] = v(vi)
    let const.vc_supply[$n] = v(vc)
    let next = $n + 1
    set n = "$&next"
  end
  setplot const
  let move_vi = (vi_supply[2] - vi_supply[0]) / unit[$b]
  let span_vi = (maximum(vi_supply) - minimum(vi_supply)) / unit[$b]
  let move_vc = 1000 * (vc_supply[2] - vc_supply[0])
  echo supply_$name band $b fine $fine vi at 1.71 1.80 1.89 V: $&vi_supply
  echo supply_move_units_$name = $&move_vi
  echo supply_span_units_$name = $&span_vi
  echo supply_move_vc_mv_$name = $&move_vc
end
alter vdac dc = $vsup
alter vfol dc = $vsup
alter vbuf dc = $vsup
alter vbg dc = $vsup

* transients from band 12, fine 8
foreach k 0 1 2
  let level = $vsup * ($k >= 1)
  alter vhi$k dc = $&level
end
foreach k 0 1 2 3 4 5 6
  let level = $vsup * ($k >= 4)
  alter vlo$k dc = $&level
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let level = $vsup * ($k >= 8)
  alter vf$k dc = $&level
end
alter vd dc = $vsup
alter vbp dc = $vsup
save vi vc xdac.rail xdac.fine xdac.bias_unit vdac#branch vfol#branch
tran 0.5n 4000n 0 2n

meas tran vi_a find v(vi) at=195n
meas tran vi_b find v(vi) at=990n
let level = vi_a + 0.632 * (vi_b - vi_a)
meas tran t_coarse when v(vi)=$&level rise=1 from=200n
let tau_coarse_ns = (t_coarse - 200.1e-9) * 1e9
let coarse_step = 1000 * (vi_b - vi_a)
echo "coarse_step_vi_mv = $&coarse_step"
echo "tau_coarse_ns = $&tau_coarse_ns"
meas tran rail_before find v(xdac.rail) at=195n
meas tran rail_max max v(xdac.rail) from=200n to=990n
meas tran rail_min min v(xdac.rail) from=200n to=990n
let rail_kick_mv = 1000 * max(rail_max - rail_before, rail_before - rail_min)
echo "rail_kick_coarse_mv = $&rail_kick_mv"

meas tran vi_c find v(vi) at=1790n
let level = vi_b + 0.632 * (vi_c - vi_b)
meas tran t_fast when v(vi)=$&level rise=1 from=1000n
let tau_fine_fast_ns = (t_fast - 1000.1e-9) * 1e9
let fine_step_vi = 1000 * (vi_c - vi_b)
echo "fine_step_vi_mv = $&fine_step_vi"
echo "tau_fine_bypass_ns = $&tau_fine_fast_ns"

meas tran vc_b find v(vc) at=990n
meas tran vc_c find v(vc) at=1790n
let fine_step_vc = 1000 * (vc_c - vc_b)
echo "fine_step_vc_mv = $&fine_step_vc"
meas tran vc_before find v(vc) at=2195n
meas tran vc_max max v(vc) from=2200n to=2595n
meas tran vc_min min v(vc) from=2200n to=2595n
let bypass_step_mv = 1000 * max(abs(vc_max - vc_before), abs(vc_min - vc_before))
let bypass_units = bypass_step_mv / fine_step_vc
echo "bypass_step_vc_mv = $&bypass_step_mv"
echo "bypass_step_fine_units = $&bypass_units"

meas tran vi_d find v(vi) at=2595n
meas tran vi_e find v(vi) at=3995n
let level = vi_d + 0.632 * (vi_e - vi_d)
meas tran t_track when v(vi)=$&level rise=1 from=2600n
let tau_fine_track_ns = (t_track - 2600.1e-9) * 1e9
echo "tau_fine_tracking_ns = $&tau_fine_track_ns"

meas tran idac avg i(vdac) from=100n to=4000n
meas tran ifol avg i(vfol) from=100n to=4000n
let power_dac_mw = -1000 * idac * $vsup
let current_follower_ma = -1000 * ifol
echo "power_dac_band12_tran_mw = $&power_dac_mw"
echo "current_follower_ma = $&current_follower_ma"
.endc
.end
