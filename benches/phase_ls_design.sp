phase_ls design bench: delays, duty cycle, spacing, supply current and input pair stress
* run from the project root with SIGNOFF_HEADER set to a corner header, after netlisting xschem/phase_ls.sch
.include $SIGNOFF_HEADER
.include build/netlist/phase_ls.sub.spice
.option method=trap
.param vcval=0.45 freq=400e6

vdd vdd 0 'vdd'
vvc vc 0 'vcval'

* ring node and tap inverter
vin in_src 0 pulse('-vcval' '2*vcval' '0.25/freq' 80p 80p '0.5/freq-80p' '1/freq')
vinb inb_src 0 pulse('vcval' 0 '0.25/freq+30p' 80p 80p '0.5/freq-80p' '1/freq')
rin in_src in 500
rinb inb_src in_b 500

xls in in_b out out_b vc vdd 0 phase_ls

* divider clock input on out, equal dummy on out_b
xnt 0 out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.19 nrs=0.19 sa=0 sb=0 sd=0 mult=1 m=1
xpt vdd out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.19 nrs=0.19 sa=0 sb=0 sd=0 mult=1 m=1
xnc 0 out_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.19 nrs=0.19 sa=0 sb=0 sd=0 mult=1 m=1
xpc vdd out_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.19 nrs=0.19 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
echo temp = $temp
let vsup = @vdd[dc]
let half = vsup/2
foreach f 200 400
  foreach v 0.3 0.45 0.6
    let fhz = $f*1e6
    alterparam freq = $&fhz
    alterparam vcval = $v
    reset
    let period = 1e-6/$f
    let tstop = 6*period
    tran 1p $&tstop
    let start = 3*period
    let vmid = $v/2
    meas tran tin_r when v(in)=$&vmid rise=1 from=$&start
    meas tran tout_r when v(out)=$&half rise=1 from=$&tin_r
    meas tran toutb_f when v(out_b)=$&half fall=1 from=$&tin_r
    meas tran tin_f when v(in)=$&vmid fall=1 from=$&tin_r
    meas tran tout_f when v(out)=$&half fall=1 from=$&tin_f
    meas tran toutb_r when v(out_b)=$&half rise=1 from=$&tin_f
    let stop = start + 2*period
    meas tran idd avg i(vdd) from=$&start to=$&stop

    let d_out_r = (tout_r - tin_r)*1e12
    let d_outb_f = (toutb_f - tin_r)*1e12
    let d_out_f = (tout_f - tin_f)*1e12
    let d_outb_r = (toutb_r - tin_f)*1e12
    let duty = (tout_f - tout_r)/period*100
    let even = d_out_r - d_outb_f
    let odd = d_out_f - d_outb_r
    let supply_ua = -idd*1e6

    * input pair: gate, drain and common source with its well, and the well against substrate
    let vt = v(xls.tail)
    let pairs = vector(7)
    let pairs[0] = vecmax(abs(v(in) - vt))
    let pairs[1] = vecmax(abs(v(in) - v(xls.left)))
    let pairs[2] = vecmax(abs(vt - v(xls.left)))
    let pairs[3] = vecmax(abs(v(in_b) - vt))
    let pairs[4] = vecmax(abs(v(in_b) - v(xls.right)))
    let pairs[5] = vecmax(abs(vt - v(xls.right)))
    let pairs[6] = vecmax(abs(vt))
    let stress_pair = vecmax(pairs)
    let stress_tail = vecmax(vsup - vt)

    set tag = f{$f}_vc{$v}
    echo {$tag}_delay_in_out_rise_ps = $&d_out_r
    echo {$tag}_delay_in_out_fall_ps = $&d_out_f
    echo {$tag}_delay_in_outb_fall_ps = $&d_outb_f
    echo {$tag}_delay_in_outb_rise_ps = $&d_outb_r
    echo {$tag}_duty_out_pct = $&duty
    echo {$tag}_even_mismatch_ps = $&even
    echo {$tag}_odd_mismatch_ps = $&odd
    echo {$tag}_supply_current_uA = $&supply_ua
    echo {$tag}_pair_stress_V = $&stress_pair
    echo {$tag}_tail_stress_V = $&stress_tail
  end
end
.endc
.end
