v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=in}
C {opin.sym} -300 80 0 0 {name=p2 lab=out}
C {ipin.sym} -300 120 0 0 {name=p3 lab=enable}
C {ipin.sym} -300 160 0 0 {name=p4 lab=start}
C {ipin.sym} -300 200 0 0 {name=p5 lab=preset}
C {iopin.sym} -300 240 0 0 {name=p6 lab=nop}
C {iopin.sym} -300 280 0 0 {name=p7 lab=non}
C {iopin.sym} -300 320 0 0 {name=p8 lab=vc}
C {iopin.sym} -300 360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPP L=0.15 W=5.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nop}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vc}
T {pushes cbp on the rise, standard threshold and short, since its gate swings below ground} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=nop}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {returns nop, restores cbp with mp1} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPN L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=vc}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=non}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vc}
T {restores cbn with mn1, lvt so that non reaches vc within a half period at -40 C and band 0} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MNN L=0.15 W=1.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=non}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=in}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {pushes cbn on the fall} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CBP W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=nbp}
C {lab_pin.sym} 1600 30 0 1 {name=l18 lab=nop}
T {11 x 11 um (about 0.25 pF), about 2.5 times out and nbp, so that beta fills the stress limit at the 0.9 V ceiling on vc} 1640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=CBN W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l19 lab=nbn}
C {lab_pin.sym} 1600 430 0 1 {name=l20 lab=non}
T {as cbp} 1640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MP1 L=0.15 W=1.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 -30 0 1 {name=l21 lab=vc}
C {lab_pin.sym} 3180 0 0 0 {name=l22 lab=out}
C {lab_pin.sym} 3220 30 0 1 {name=l23 lab=nbp}
C {lab_pin.sym} 3220 0 0 1 {name=l24 lab=nbp}
T {restores cbp while out is low} 3260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=MP2 L=0.15 W=3.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 170 0 1 {name=l25 lab=nbp}
C {lab_pin.sym} 3180 200 0 0 {name=l26 lab=in}
C {lab_pin.sym} 3220 230 0 1 {name=l27 lab=out}
C {lab_pin.sym} 3220 200 0 1 {name=l28 lab=nbp}
T {rise driver} 3260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 400 0 0 {name=MN2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 370 0 1 {name=l29 lab=out}
C {lab_pin.sym} 3180 400 0 0 {name=l30 lab=in}
C {lab_pin.sym} 3220 430 0 1 {name=l31 lab=nbn}
C {lab_pin.sym} 3220 400 0 1 {name=l32 lab=nbn}
T {fall driver} 3260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 600 0 0 {name=MN1 L=0.15 W=1.85 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 570 0 1 {name=l33 lab=nbn}
C {lab_pin.sym} 3180 600 0 0 {name=l34 lab=out}
C {lab_pin.sym} 3220 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 3220 600 0 1 {name=l36 lab=nbn}
T {restores cbn while out is high} 3260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MG1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 1 {name=l37 lab=vc}
C {lab_pin.sym} -20 1000 0 0 {name=l38 lab=enable}
C {lab_pin.sym} 20 1030 0 1 {name=l39 lab=neutral}
C {lab_pin.sym} 20 1000 0 1 {name=l40 lab=vc}
T {enable to neutral} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MG2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l41 lab=neutral}
C {lab_pin.sym} -20 1200 0 0 {name=l42 lab=enable}
C {lab_pin.sym} 20 1230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l44 lab=vss}
T {lvt throughout the hold logic, whose gates see only 0 to vc} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MG3 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1370 0 1 {name=l45 lab=vc}
C {lab_pin.sym} -20 1400 0 0 {name=l46 lab=enable}
C {lab_pin.sym} 20 1430 0 1 {name=l47 lab=low}
C {lab_pin.sym} 20 1400 0 1 {name=l48 lab=vc}
T {enable to low} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MG4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 0 1 {name=l49 lab=low}
C {lab_pin.sym} -20 1600 0 0 {name=l50 lab=enable}
C {lab_pin.sym} 20 1630 0 1 {name=l51 lab=nbn}
C {lab_pin.sym} 20 1600 0 1 {name=l52 lab=nbn}
T {low follows nbn while running, so mhn stays off when nbn is below ground} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MG5 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1770 0 1 {name=l53 lab=nbp}
C {lab_pin.sym} -20 1800 0 0 {name=l54 lab=neutral}
C {lab_pin.sym} 20 1830 0 1 {name=l55 lab=high}
C {lab_pin.sym} 20 1800 0 1 {name=l56 lab=nbp}
T {high follows nbp while running, so mhb stays off when nbp is boosted} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=MG6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1970 0 1 {name=l57 lab=high}
C {lab_pin.sym} -20 2000 0 0 {name=l58 lab=neutral}
C {lab_pin.sym} 20 2030 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l60 lab=vss}
T {neutral to high} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MG7 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2170 0 1 {name=l61 lab=vc}
C {lab_pin.sym} -20 2200 0 0 {name=l62 lab=neutral}
C {lab_pin.sym} 20 2230 0 1 {name=l63 lab=late_enable}
C {lab_pin.sym} 20 2200 0 1 {name=l64 lab=vc}
T {enable two gates late, on vc so that mun stays off while nbp dips} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2300 0 0 {name=MG8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2270 0 1 {name=l65 lab=late_enable}
C {lab_pin.sym} -20 2300 0 0 {name=l66 lab=neutral}
C {lab_pin.sym} 20 2330 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 2300 0 1 {name=l68 lab=vss}
T {neutral to late_enable} 60 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1000 0 0 {name=MQP L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 970 0 1 {name=l69 lab=nop}
C {lab_pin.sym} 1580 1000 0 0 {name=l70 lab=neutral}
C {lab_pin.sym} 1620 1030 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l72 lab=vss}
T {holds nop low while disabled so that cbp stays charged, wide enough to outweigh mpp at a static input at band 0 and 100 C} 1660 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MUN L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1170 0 1 {name=l73 lab=vc}
C {lab_pin.sym} 1580 1200 0 0 {name=l74 lab=late_enable}
C {lab_pin.sym} 1620 1230 0 1 {name=l75 lab=non}
C {lab_pin.sym} 1620 1200 0 1 {name=l76 lab=vc}
T {holds non at vc while disabled so that cbn stays charged, wide enough to outweigh mnn in the stage held high, lets go with mhh} 1660 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1400 0 0 {name=MHN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1370 0 1 {name=l77 lab=nbn}
C {lab_pin.sym} 1580 1400 0 0 {name=l78 lab=low}
C {lab_pin.sym} 1620 1430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1620 1400 0 1 {name=l80 lab=nbn}
T {holds nbn at ground while disabled} 1660 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1600 0 0 {name=MHB L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1570 0 1 {name=l81 lab=vc}
C {lab_pin.sym} 1580 1600 0 0 {name=l82 lab=high}
C {lab_pin.sym} 1620 1630 0 1 {name=l83 lab=nbp}
C {lab_pin.sym} 1620 1600 0 1 {name=l84 lab=nbp}
T {holds nbp at vc while disabled} 1660 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MS1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2370 0 1 {name=l85 lab=vc}
C {lab_pin.sym} -20 2400 0 0 {name=l86 lab=start}
C {lab_pin.sym} 20 2430 0 1 {name=l87 lab=start_low}
C {lab_pin.sym} 20 2400 0 1 {name=l88 lab=vc}
T {start to start_low} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2570 0 1 {name=l89 lab=start_low}
C {lab_pin.sym} -20 2600 0 0 {name=l90 lab=start}
C {lab_pin.sym} 20 2630 0 1 {name=l91 lab=nbn}
C {lab_pin.sym} 20 2600 0 1 {name=l92 lab=nbn}
T {start_low follows nbn while running} 60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2800 0 0 {name=MS3 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2770 0 1 {name=l93 lab=vc}
C {lab_pin.sym} -20 2800 0 0 {name=l94 lab=preset}
C {lab_pin.sym} 20 2830 0 1 {name=l95 lab=preset_high}
C {lab_pin.sym} 20 2800 0 1 {name=l96 lab=vc}
T {preset to preset_high} 60 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3000 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2970 0 1 {name=l97 lab=preset_high}
C {lab_pin.sym} -20 3000 0 0 {name=l98 lab=preset}
C {lab_pin.sym} 20 3030 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=l100 lab=vss}
T {preset to preset_high} 60 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3200 0 0 {name=MS5 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3170 0 1 {name=l101 lab=nbp}
C {lab_pin.sym} -20 3200 0 0 {name=l102 lab=preset_high}
C {lab_pin.sym} 20 3230 0 1 {name=l103 lab=preset_gate}
C {lab_pin.sym} 20 3200 0 1 {name=l104 lab=nbp}
T {wide, so that mhh lets go before non falls in the stage held high} 60 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3400 0 0 {name=MS6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3370 0 1 {name=l105 lab=preset_gate}
C {lab_pin.sym} -20 3400 0 0 {name=l106 lab=preset_high}
C {lab_pin.sym} 20 3430 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 20 3400 0 1 {name=l108 lab=vss}
T {preset_gate follows nbp while running} 60 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2400 0 0 {name=MHL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2370 0 1 {name=l109 lab=out}
C {lab_pin.sym} 1580 2400 0 0 {name=l110 lab=start_low}
C {lab_pin.sym} 1620 2430 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1620 2400 0 1 {name=l112 lab=nbn}
T {holds out low when start is low, outweighs mp2 at a static input} 1660 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2800 0 0 {name=MHH L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2770 0 1 {name=l113 lab=vc}
C {lab_pin.sym} 1580 2800 0 0 {name=l114 lab=preset_gate}
C {lab_pin.sym} 1620 2830 0 1 {name=l115 lab=out}
C {lab_pin.sym} 1620 2800 0 1 {name=l116 lab=nbp}
T {holds out high when preset is low and kicks the held-low stage of chain a high at launch} 1660 2790 0 0 0.2 0.2 {}
C {capa.sym} 4800 0 0 0 {name=Cw1 value=1f m=1}
C {lab_pin.sym} 4800 -30 0 1 {name=l117 lab=nop}
C {lab_pin.sym} 4800 30 0 1 {name=l118 lab=vss}
T {cell wire, about 10 um of met1 to the capacitor's bottom plate} 4840 -10 0 0 0.2 0.2 {}
C {capa.sym} 4800 200 0 0 {name=Cw2 value=1f m=1}
C {lab_pin.sym} 4800 170 0 1 {name=l119 lab=non}
C {lab_pin.sym} 4800 230 0 1 {name=l120 lab=vss}
T {cell wire, about 10 um of met1 to the capacitor's bottom plate} 4840 190 0 0 0.2 0.2 {}
C {capa.sym} 4800 400 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 4800 370 0 1 {name=l121 lab=nbp}
C {lab_pin.sym} 4800 430 0 1 {name=l122 lab=vss}
T {cell wire, about 10 um of met1 and the via stack to the capacitor} 4840 390 0 0 0.2 0.2 {}
C {capa.sym} 4800 600 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 4800 570 0 1 {name=l123 lab=nbn}
C {lab_pin.sym} 4800 630 0 1 {name=l124 lab=vss}
T {cell wire, about 10 um of met1 and the via stack to the capacitor} 4840 590 0 0 0.2 0.2 {}
T {mn1, mn2, mhl, mhn and mg4, ms2 sit in an isolated p-well (deep n-well on vdd) tied to nbn} -300 3700 0 0 0.2 0.2 {}
T {mp1, mp2, mhh, mhb and mg5, ms5 sit in an n-well tied to nbp} -300 3740 0 0 0.2 0.2 {}
T {while enable is low every stage holds nop low and non at vc, nbp at vc and nbn at ground} -300 3780 0 0 0.2 0.2 {}
T {start low holds out low and preset low holds out high, so one stage of each chain holds the inconsistent level} -300 3820 0 0 0.2 0.2 {}
T {every signal of the cell swings within -beta vc to (1 + beta) vc, so its stress follows vc} -300 3860 0 0 0.2 0.2 {}
