bandgap on 10 us and 1 us supply ramps from 0 V, loaded with the reset and the network's bias branch
* vref is read 40 us after the start of each ramp. The bandgap is started with no initial conditions, and it
* counts as started when both ramps end within 1 mV of each other above 1 V.

vsup vdd 0 pwl(0 0 10u {vdd})
.csparam vsupply={vdd}
xbg vdd 0 vref bandgap

* the reset, its output on the logic's reset buffer
xpor vdd vref rst_b 0 por
xload rst_b 0 0 vdd vdd rst_load sky130_fd_sc_hd__buf_2

* the network's bias branch, copied from vc_dac: the clamp divider, its filter gate and the two gates on vclamp
xrda vclamp vref 0 sky130_fd_pr__res_xhigh_po_0p35 L=30.00 mult=1 m=1
xrdb 0 vclamp 0 sky130_fd_pr__res_xhigh_po_0p35 L=75.00 mult=1 m=1
xmdv 0 vclamp 0 0 sky130_fd_pr__nfet_01v8 L=5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
+ sa=0 sb=0 sd=0 mult=2 m=2
xmlb 0 vclamp 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036
+ nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xmgb vdd vclamp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725
+ nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
let vs = vsupply
let read = 40u
let ramp_10 = 0
foreach rise 10 1
    let ramp = $rise*1e-6
    alter @vsup[pwl] = [ 0 0 $&ramp $&vs ]
    tran 10n $&read 0 20n
    meas tran vref_end find v(vref) at=$&read
    let error = abs(v(vref)/vref_end - 1)
    meas tran t_settle when error=0.01 cross=last
    meas tran vref_peak max v(vref)
    let settle_us = 1e6*t_settle
    echo "vref_{$rise}us_v = $&vref_end"
    echo "settle_{$rise}us_us = $&settle_us"
    echo "peak_{$rise}us_v = $&vref_peak"
    if $rise eq 10
        let ramp_10 = vref_end
        echo "vref_v = $&vref_end"
    else
        let started = 0
        if abs(vref_end - ramp_10) lt 1m
            if ramp_10 gt 1
                let started = 1
            end
        end
        echo "vref_started = $&started"
    end
    destroy $curplot
end
.endc
.end
