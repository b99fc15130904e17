v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vc}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vnw}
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
T {resets nop while out is low; in series with mp1 when cbp is restored, so 2 um} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPN L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=vc}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=non}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vc}
T {lifts cbn on the rise and carries its restore with mn1; 8 um keeps the ring from fading at vc 0.5 V} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MNN L=0.15 W=3.09 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=non}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=in}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {pushes cbn on the fall, carries the falling edge} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CBP W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l17 lab=nbp}
C {lab_pin.sym} 600 30 0 1 {name=l18 lab=nop}
T {0.8 pF, ten times the boosted node, small enough to be restored within a half cycle} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CBN W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l19 lab=nbn}
C {lab_pin.sym} 600 430 0 1 {name=l20 lab=non}
T {0.8 pF, as cbp} 640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=vc}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=out}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=nbp}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=nbp}
T {restores cbp within a half cycle at 400 MHz, well on nbp keeps out to well within the limit} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MP2 L=0.15 W=3.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=nbp}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=in}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=out}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=nbp}
T {rise driver, sized with mpp} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=MN2 L=0.15 W=1.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 370 0 1 {name=l29 lab=out}
C {lab_pin.sym} 980 400 0 0 {name=l30 lab=in}
C {lab_pin.sym} 1020 430 0 1 {name=l31 lab=nbn}
C {lab_pin.sym} 1020 400 0 1 {name=l32 lab=nbn}
T {fall driver, sized with mnn} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MN1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 570 0 1 {name=l33 lab=nbn}
C {lab_pin.sym} 980 600 0 0 {name=l34 lab=out}
C {lab_pin.sym} 1020 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l36 lab=nbn}
T {restores cbn while out is high, within a half cycle at 400 MHz} 1060 590 0 0 0.2 0.2 {}
C {capa.sym} 1500 0 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l37 lab=nop}
C {lab_pin.sym} 1500 30 0 1 {name=l38 lab=vss}
T {wire estimate} 1540 -10 0 0 0.2 0.2 {}
C {capa.sym} 1500 200 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 1500 170 0 1 {name=l39 lab=non}
C {lab_pin.sym} 1500 230 0 1 {name=l40 lab=vss}
T {wire estimate} 1540 190 0 0 0.2 0.2 {}
C {capa.sym} 1500 400 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 1500 370 0 1 {name=l41 lab=nbp}
C {lab_pin.sym} 1500 430 0 1 {name=l42 lab=vss}
T {wire estimate} 1540 390 0 0 0.2 0.2 {}
C {capa.sym} 1500 600 0 0 {name=Cw4 value=3f m=1}
C {lab_pin.sym} 1500 570 0 1 {name=l43 lab=nbn}
C {lab_pin.sym} 1500 630 0 1 {name=l44 lab=vss}
T {wire estimate} 1540 590 0 0 0.2 0.2 {}
C {capa.sym} 1500 800 0 0 {name=Cw5 value=4f m=1}
C {lab_pin.sym} 1500 770 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1500 830 0 1 {name=l46 lab=vss}
T {wire estimate} 1540 790 0 0 0.2 0.2 {}
T {mn1 and mn2 sit in an isolated p-well (deep n-well on vdd) tied to nbn, mp1 and mp2 sit in an n-well on nbp} -200 800 0 0 0.2 0.2 {}
