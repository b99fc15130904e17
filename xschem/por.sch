v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -400 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {opin.sym} -400 40 0 0 {name=p3 lab=rst_b}
C {lab_pin.sym} -400 40 0 0 {name=l4 sig_type=std_logic lab=rst_b}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vss}
C {lab_pin.sym} -400 80 0 0 {name=l6 sig_type=std_logic lab=vss}
T {supply level detector} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=Mdiode L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -10 0 0 {name=l7 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 -40 0 0 {name=l8 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 -70 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -40 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {one pfet drop plus Mdetect sets the trip} 40 -4 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 160 0 0 {name=Rsense L=350 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 0 {name=l11 sig_type=std_logic lab=sense}
C {lab_pin.sym} 0 190 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l13 sig_type=std_logic lab=vss}
T {long xhigh_po for a small sense current} 40 196 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 160 0 0 {name=Mdetect L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 130 0 0 {name=l14 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 220 160 0 0 {name=l15 sig_type=std_logic lab=sense}
C {lab_pin.sym} 260 190 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 160 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 -40 0 0 {name=Rpullup L=350 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -70 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -10 0 0 {name=l19 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 220 -40 0 0 {name=l20 sig_type=std_logic lab=vss}
T {long xhigh_po, sets most of the static current} 280 -4 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -40 0 0 {name=Mena L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -10 0 0 {name=l21 sig_type=std_logic lab=enable}
C {lab_pin.sym} 460 -40 0 0 {name=l22 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 500 -70 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -40 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {long, limits crowbar on the slow low_b edge} 520 -4 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=Mena_n L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 70 0 0 {name=l25 sig_type=std_logic lab=enable}
C {lab_pin.sym} 460 100 0 0 {name=l26 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 500 130 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 100 0 0 {name=l28 sig_type=std_logic lab=vss}
T {release delay} 720 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 -40 0 0 {name=Rdelay L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -70 0 0 {name=l29 sig_type=std_logic lab=enable}
C {lab_pin.sym} 720 -10 0 0 {name=l30 sig_type=std_logic lab=timer}
C {lab_pin.sym} 700 -40 0 0 {name=l31 sig_type=std_logic lab=vss}
T {sets the release delay with Mcap} 760 -4 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 160 0 0 {name=Mcap L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 130 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 160 0 0 {name=l33 sig_type=std_logic lab=timer}
C {lab_pin.sym} 740 190 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 160 0 0 {name=l35 sig_type=std_logic lab=vss}
T {mos capacitor, 100 um2 of gate} 760 196 0 0 0.2 0.2 {}
T {schmitt and output} 1000 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=Mp_top L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -10 0 0 {name=l36 sig_type=std_logic lab=sp}
C {lab_pin.sym} 980 -40 0 0 {name=l37 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1020 -70 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -40 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=Mp_bot L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 130 0 0 {name=l40 sig_type=std_logic lab=hold}
C {lab_pin.sym} 980 100 0 0 {name=l41 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1020 70 0 0 {name=l42 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1020 100 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=Mn_top L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 210 0 0 {name=l44 sig_type=std_logic lab=hold}
C {lab_pin.sym} 980 240 0 0 {name=l45 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1020 270 0 0 {name=l46 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 240 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 0 {name=Mn_bot L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 350 0 0 {name=l48 sig_type=std_logic lab=sn}
C {lab_pin.sym} 980 380 0 0 {name=l49 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1020 410 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 380 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=Mp_fb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 130 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l53 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1260 70 0 0 {name=l54 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1260 100 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {strong feedback, wide hysteresis on the slow ramp} 1280 136 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 240 0 0 {name=Mn_fb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 210 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 240 0 0 {name=l57 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1260 270 0 0 {name=l58 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1260 240 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -40 0 0 {name=Mout_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -10 0 0 {name=l60 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1480 -40 0 0 {name=l61 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1520 -70 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -40 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {drives the logic reset buffer} 1540 -4 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=Mout_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 70 0 0 {name=l64 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1480 100 0 0 {name=l65 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1520 130 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l67 sig_type=std_logic lab=vss}
