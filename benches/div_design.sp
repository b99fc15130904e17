feedback divider design bench (div_tspc into div_count)
.include build/header/tt_027C_1v80.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/netlist/div_tspc.sub.spice
.include build/netlist/div_count.sub.spice
.option method=trap
.csparam vsupply={vdd}

* supplies, the divider on its own for the current figure
vsup vdd 0 {vdd}
vdut vdd_div 0 {vdd}
vgnd vss 0 0

* oscillator phase through a kit inverter
vsrc src 0 pulse(0 {vdd} 0 40p 40p 1.21n 2.5n)
xdrv src vss vss vdd vdd osc sky130_fd_sc_hd__clkinv_2

* wire estimates
cosc osc 0 10f
cq q 0 5f
cfb fb 0 5f
cmod mod_clk 0 5f
cs0 state0 0 5f
cs1 state1 0 5f
cs2 state2 0 5f

* logic controls through kit buffers
vr0 r0_in 0 0
vr1 r1_in 0 {vdd}
vrst rst_in 0 pulse(0 {vdd} 8n 50p 50p 1 2)
xbr0 r0_in vss vss vdd vdd ratio0 sky130_fd_sc_hd__buf_1
xbr1 r1_in vss vss vdd vdd ratio1 sky130_fd_sc_hd__buf_1
xbrst rst_in vss vss vdd vdd rst_b sky130_fd_sc_hd__buf_1

xtspc osc q qb vdd_div vss div_tspc
xcount q ratio0 ratio1 rst_b fb mod_clk state0 state1 state2 vdd_div vss div_count

* next stages
xpd_clk fb vss vss vss vdd vdd pd_q sky130_fd_sc_hd__dfxtp_1
xpd_d vss fb vss vss vdd vdd pd_d sky130_fd_sc_hd__dfxtp_1
xmod mod_clk vss vss vss vdd vdd mod_q sky130_fd_sc_hd__dfxtp_1
xsync0 vss state0 vss vss vdd vdd sync0 sky130_fd_sc_hd__dfxtp_1
xsync1 vss state1 vss vss vdd vdd sync1 sky130_fd_sc_hd__dfxtp_1
xsync2 vss state2 vss vss vdd vdd sync2 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
setplot const
let fails = 0

* runs coded as oscillator MHz times ten plus ratio code
foreach run 8000 8001 8002 8003 1002 4002 12001 16001 20001 24001
    let fmhz = floor($run/10)
    let code = $run - 10*fmhz
    set f = "$&fmhz"
    set r = "$&code"

    * stimulus
    let vs = vsupply
    let per = 1/($f*1e6)
    let hi = per/2 - 40p
    let trel = 3.3*per
    let n = 4 + 2*$r
    if $r gt 2
      let n = 8
    end
    let span = 9*n
    if span lt 48
      let span = 48
    end
    let stop = trel + (span + 8)*per
    let step = per/50
    let r1v = vs*floor($r/2)
    let r0v = vs*($r - 2*floor($r/2))
    alter @vsrc[pulse] = [ 0 $&vs 0 40p 40p $&hi $&per ]
    alter @vrst[pulse] = [ 0 $&vs $&trel 50p 50p 1 2 ]
    alter vr0 dc = $&r0v
    alter vr1 dc = $&r1v
    tran $&step $&stop 0 $&step

    let vh = 0.5*vsupply
    let ok = 1

    * first fb edge after reset release
    let trst = -9
    let tq1 = -9
    let tfb1 = -9
    meas tran trst when v(rst_b)=$&vh rise=1
    meas tran tq1 when v(q)=$&vh rise=1 td=$&trst
    meas tran tfb1 when v(fb)=$&vh rise=1
    let latency = 1 + floor((tfb1 - tq1)/(2*per))
    let fb_delay_ps = 1e12*(tfb1 - tq1 - (latency - 1)*2*per)
    if tq1 lt -1
      let ok = 0
    end

    * nine fb periods
    let tprev = tfb1
    let pmin = 1e9
    let pmax = -1e9
    let k = 2
    while k le 10
      let tcur = -9
      meas tran tcur when v(fb)=$&vh rise=$&k
      let p = (tcur - tprev)/per
      if p lt pmin
        let pmin = p
      end
      if p gt pmax
        let pmax = p
      end
      let tprev = tcur
      let k = k + 1
    end
    let fb_div = (tcur - tfb1)/9/per
    if abs(pmin - n) gt 0.05
      let ok = 0
    end
    if abs(pmax - n) gt 0.05
      let ok = 0
    end

    * mod_clk and the two faster state bits
    let tm1 = -9
    let tm5 = -9
    let ts1 = -9
    let ts5 = -9
    let tt1 = -9
    let tt5 = -9
    meas tran tm1 when v(mod_clk)=$&vh rise=2
    meas tran tm5 when v(mod_clk)=$&vh rise=6
    meas tran ts1 when v(state0)=$&vh rise=4
    meas tran ts5 when v(state0)=$&vh rise=12
    meas tran tt1 when v(state1)=$&vh rise=2
    meas tran tt5 when v(state1)=$&vh rise=6
    let mod_div = (tm5 - tm1)/4/per
    let state0_div = (ts5 - ts1)/8/per
    let state1_div = (tt5 - tt1)/4/per
    if abs(mod_div - 8) gt 0.01
      let ok = 0
    end
    if abs(state0_div - 4) gt 0.01
      let ok = 0
    end
    if abs(state1_div - 8) gt 0.01
      let ok = 0
    end

    * gray sequence sampled at every clk edge
    let tg = tfb1 + 4*per
    let gray_errors = 0
    let gray_first = 0
    let gray_next = 0
    let prev = -1
    let k = 1
    while k le 24
      let s0 = -9
      let s1 = -9
      let s2 = -9
      meas tran s0 find v(state0) when v(q)=$&vh cross=$&k td=$&tg
      meas tran s1 find v(state1) when v(q)=$&vh cross=$&k td=$&tg
      meas tran s2 find v(state2) when v(q)=$&vh cross=$&k td=$&tg
      let g0 = floor(s0/vs + 0.5)
      let g1 = floor(s1/vs + 0.5)
      let g2 = floor(s2/vs + 0.5)
      let b1 = abs(g1 - g2)
      let b0 = abs(g0 - b1)
      let bin = 4*g2 + 2*b1 + b0
      if k le 4
        let gray_first = 10*gray_first + 4*g2 + 2*g1 + g0
      end
      if k gt 4
        if k le 8
          let gray_next = 10*gray_next + 4*g2 + 2*g1 + g0
        end
      end
      if k gt 1
        let e1 = abs(bin - prev - 1)
        let e2 = abs(bin - prev + 7)
        if e1 gt 0.5
          if e2 gt 0.5
            let gray_errors = gray_errors + 1
          end
        end
      end
      if s0 lt -1
        let gray_errors = gray_errors + 1
      end
      let prev = bin
      let k = k + 1
    end
    if gray_errors gt 0
      let ok = 0
    end

    * divider supply current over nine fb periods
    meas tran idd avg i(vdut) from=$&tfb1 to=$&tcur
    let idd_ua = -1e6*idd

    echo "count_ok_f{$f}_r{$r} = $&ok"
    echo "fb_div_f{$f}_r{$r} = $&fb_div"
    echo "fb_period_min_f{$f}_r{$r} = $&pmin"
    echo "fb_period_max_f{$f}_r{$r} = $&pmax"
    echo "first_fb_clk_cycles_f{$f}_r{$r} = $&latency"
    echo "clk_to_fb_ps_f{$f}_r{$r} = $&fb_delay_ps"
    echo "mod_div_f{$f}_r{$r} = $&mod_div"
    echo "state0_div_f{$f}_r{$r} = $&state0_div"
    echo "state1_div_f{$f}_r{$r} = $&state1_div"
    echo "gray_errors_f{$f}_r{$r} = $&gray_errors"
    echo "gray_first_f{$f}_r{$r} = $&gray_first"
    echo "gray_next_f{$f}_r{$r} = $&gray_next"
    echo "idd_ua_f{$f}_r{$r} = $&idd_ua"
    set passed = "$&ok"
    destroy $curplot
    setplot const
    let fails = fails + 1 - $passed
end
echo "count_failures = $&fails"
.endc
.end
