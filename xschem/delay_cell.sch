v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {ipin.sym} -200 80 0 0 {name=p3 lab=enable}
C {ipin.sym} -200 120 0 0 {name=p4 lab=start}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vc}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPP L=0.15 W=8.07 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nop}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vc}
T {pushes cbp on the rise, carries the rising edge} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=nop}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {resets nop while out is low, in series with mp1 when cbp is restored} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPN L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=vc}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=non}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vc}
T {lifts cbn on the rise and restores it with mn1, below 8 um the ring fades at the low end} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MNN L=0.15 W=3.09 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=non}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=in}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {pushes cbn on the fall, carries the falling edge} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CBP W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=nbp}
C {lab_pin.sym} 1600 30 0 1 {name=l18 lab=nop}
T {0.8 pF, ten times the boosted node, small enough to be restored within a half cycle} 1640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=CBN W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l19 lab=nbn}
C {lab_pin.sym} 1600 430 0 1 {name=l20 lab=non}
T {0.8 pF, as cbp} 1640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MP1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 -30 0 1 {name=l21 lab=vc}
C {lab_pin.sym} 3180 0 0 0 {name=l22 lab=out}
C {lab_pin.sym} 3220 30 0 1 {name=l23 lab=nbp}
C {lab_pin.sym} 3220 0 0 1 {name=l24 lab=nbp}
T {restores cbp while out is low, within a half cycle at 400 MHz} 3260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=MP2 L=0.15 W=3.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 170 0 1 {name=l25 lab=nbp}
C {lab_pin.sym} 3180 200 0 0 {name=l26 lab=in}
C {lab_pin.sym} 3220 230 0 1 {name=l27 lab=out}
C {lab_pin.sym} 3220 200 0 1 {name=l28 lab=nbp}
T {rise driver, sized with mpp} 3260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 400 0 0 {name=MN2 L=0.15 W=1.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 370 0 1 {name=l29 lab=out}
C {lab_pin.sym} 3180 400 0 0 {name=l30 lab=in}
C {lab_pin.sym} 3220 430 0 1 {name=l31 lab=nbn}
C {lab_pin.sym} 3220 400 0 1 {name=l32 lab=nbn}
T {fall driver, sized with mnn} 3260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 600 0 0 {name=MN1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 570 0 1 {name=l33 lab=nbn}
C {lab_pin.sym} 3180 600 0 0 {name=l34 lab=out}
C {lab_pin.sym} 3220 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 3220 600 0 1 {name=l36 lab=nbn}
T {restores cbn while out is high, within a half cycle at 400 MHz} 3260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPE L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l38 lab=enable}
C {lab_pin.sym} 20 1030 0 1 {name=l39 lab=hold}
C {lab_pin.sym} 20 1000 0 1 {name=l40 lab=vdd}
T {enable to hold} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNE L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l41 lab=hold}
C {lab_pin.sym} -20 1200 0 0 {name=l42 lab=enable}
C {lab_pin.sym} 20 1230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l44 lab=vss}
T {wide, so that hold stays at ground while the ring swings nop and non under mqp and mun} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1000 0 0 {name=MCE L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 970 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 3180 1000 0 0 {name=l46 lab=hold}
C {lab_pin.sym} 3220 1030 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 3220 1000 0 1 {name=l48 lab=vss}
T {about 35 fF keeps the enable edge from kicking hold past vdd} 3260 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MQP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 970 0 1 {name=l49 lab=nop}
C {lab_pin.sym} 1580 1000 0 0 {name=l50 lab=hold}
C {lab_pin.sym} 1620 1030 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l52 lab=vss}
T {holds nop low while disabled so that cbp stays charged, outweighs mpp at a static input} 1660 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MUN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1170 0 1 {name=l53 lab=vc}
C {lab_pin.sym} 1580 1200 0 0 {name=l54 lab=hold}
C {lab_pin.sym} 1620 1230 0 1 {name=l55 lab=non}
C {lab_pin.sym} 1620 1200 0 1 {name=l56 lab=vss}
T {holds non at vc while disabled so that cbn stays charged} 1660 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPT L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l58 lab=start}
C {lab_pin.sym} 20 1630 0 1 {name=l59 lab=hstart}
C {lab_pin.sym} 20 1600 0 1 {name=l60 lab=vdd}
T {start to hstart} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNT L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1770 0 1 {name=l61 lab=hstart}
C {lab_pin.sym} -20 1800 0 0 {name=l62 lab=start}
C {lab_pin.sym} 20 1830 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l64 lab=vss}
T {wide, as mne, against the swing of out under mhu} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MHU L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1570 0 1 {name=l65 lab=vc}
C {lab_pin.sym} 1580 1600 0 0 {name=l66 lab=hstart}
C {lab_pin.sym} 1620 1630 0 1 {name=l67 lab=out}
C {lab_pin.sym} 1620 1600 0 1 {name=l68 lab=nbn}
T {holds out at vc in the stage whose start is low, 0.5 um keeps it off while out is below ground} 1660 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1600 0 0 {name=MCH L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 1570 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 3180 1600 0 0 {name=l70 lab=hstart}
C {lab_pin.sym} 3220 1630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 3220 1600 0 1 {name=l72 lab=vss}
T {as mce, for hstart} 3260 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3200 2800 0 0 {name=RD L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 2770 0 1 {name=l73 lab=rc}
C {lab_pin.sym} 3200 2830 0 1 {name=l74 lab=start}
C {lab_pin.sym} 3180 2800 0 0 {name=l75 lab=vss}
T {about 46 kohm, with mcs ends the kick about 1 ns after start rises} 3240 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2200 0 0 {name=MCS L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 2170 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 3180 2200 0 0 {name=l77 lab=rc}
C {lab_pin.sym} 3220 2230 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 3220 2200 0 1 {name=l79 lab=vss}
T {about 35 fF for the kick delay} 3260 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MPS L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2170 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l81 lab=rc}
C {lab_pin.sym} 20 2230 0 1 {name=l82 lab=late}
C {lab_pin.sym} 20 2200 0 1 {name=l83 lab=vdd}
T {late falls when rc crosses its threshold and ends the kick} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2370 0 1 {name=l84 lab=late}
C {lab_pin.sym} -20 2400 0 0 {name=l85 lab=rc}
C {lab_pin.sym} 20 2430 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l87 lab=vss}
T {holds late at ground against the swing of non under mk1} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2400 0 0 {name=MCL L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 2370 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 3180 2400 0 0 {name=l89 lab=late}
C {lab_pin.sym} 3220 2430 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 3220 2400 0 1 {name=l91 lab=vss}
T {about 9 fF, as mce, for late} 3260 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2600 0 0 {name=MK1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2570 0 1 {name=l92 lab=non}
C {lab_pin.sym} 1580 2600 0 0 {name=l93 lab=late}
C {lab_pin.sym} 1620 2630 0 1 {name=l94 lab=kick}
C {lab_pin.sym} 1620 2600 0 1 {name=l95 lab=vss}
T {pulls non low for the kick, so the held stage falls with a full boost} 1660 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MPR L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2570 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l97 lab=hstart}
C {lab_pin.sym} 20 2630 0 1 {name=l98 lab=run}
C {lab_pin.sym} 20 2600 0 1 {name=l99 lab=vdd}
T {run rises once hstart has fallen, so the kick never meets mhu on} 60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MNR L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2770 0 1 {name=l100 lab=run}
C {lab_pin.sym} -20 2800 0 0 {name=l101 lab=hstart}
C {lab_pin.sym} 20 2830 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l103 lab=vss}
T {holds run low against the coupling of the falling hstart} 60 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2600 0 0 {name=MCR L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 2570 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 3180 2600 0 0 {name=l105 lab=run}
C {lab_pin.sym} 3220 2630 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 3220 2600 0 1 {name=l107 lab=vss}
T {as mce, for run} 3260 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2800 0 0 {name=MK2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2770 0 1 {name=l108 lab=kick}
C {lab_pin.sym} 1580 2800 0 0 {name=l109 lab=run}
C {lab_pin.sym} 1620 2830 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1620 2800 0 1 {name=l111 lab=vss}
T {kick only after mhu has let go} 1660 2790 0 0 0.2 0.2 {}
C {capa.sym} 4800 0 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 4800 -30 0 1 {name=l112 lab=nop}
C {lab_pin.sym} 4800 30 0 1 {name=l113 lab=vss}
T {wire estimate} 4840 -10 0 0 0.2 0.2 {}
C {capa.sym} 4800 200 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 4800 170 0 1 {name=l114 lab=non}
C {lab_pin.sym} 4800 230 0 1 {name=l115 lab=vss}
T {wire estimate} 4840 190 0 0 0.2 0.2 {}
C {capa.sym} 4800 400 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 4800 370 0 1 {name=l116 lab=nbp}
C {lab_pin.sym} 4800 430 0 1 {name=l117 lab=vss}
T {wire estimate} 4840 390 0 0 0.2 0.2 {}
C {capa.sym} 4800 600 0 0 {name=Cw4 value=3f m=1}
C {lab_pin.sym} 4800 570 0 1 {name=l118 lab=nbn}
C {lab_pin.sym} 4800 630 0 1 {name=l119 lab=vss}
T {wire estimate} 4840 590 0 0 0.2 0.2 {}
C {capa.sym} 4800 800 0 0 {name=Cw5 value=4f m=1}
C {lab_pin.sym} 4800 770 0 1 {name=l120 lab=out}
C {lab_pin.sym} 4800 830 0 1 {name=l121 lab=vss}
T {wire estimate} 4840 790 0 0 0.2 0.2 {}
T {mn1, mn2 and mhu sit in an isolated p-well (deep n-well on vdd) tied to nbn, mp1 and mp2 sit in an n-well on nbp} -200 3100 0 0 0.2 0.2 {}
T {while enable is low every stage holds nop low and non at vc, so both bootstrap capacitors stay charged} -200 3140 0 0 0.2 0.2 {}
T {the stage whose start input follows enable also holds out at vc, so the ring rests with exactly one inconsistent stage} -200 3180 0 0 0.2 0.2 {}
T {the other stages get start tied to vdd and keep mhu, mk1 and mk2 off, with the same load on out and non} -200 3220 0 0 0.2 0.2 {}
T {once start is high and mhu is off, non is pulled low until rc crosses the threshold of mps, so the held stage launches one boosted falling edge} -200 3260 0 0 0.2 0.2 {}
