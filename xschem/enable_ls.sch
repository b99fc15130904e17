v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=in}
C {opin.sym} -300 80 0 0 {name=p2 lab=out}
C {iopin.sym} -300 120 0 0 {name=p3 lab=vc}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPI L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=in_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {thick oxide, since its drain swings the full supply} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MNI L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=in_b}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {thick oxide, as mpi} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MNA L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=gate}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 1620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=vss}
T {thick oxide pull-down, its gate sees vdd, outweighs mpa at the lowest vc} 1660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=MNB L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1580 200 0 0 {name=l14 lab=in_b}
C {lab_pin.sym} 1620 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l16 lab=vss}
T {thick oxide pull-down of out, as mna} 1660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=MPA L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 -30 0 1 {name=l17 lab=vc}
C {lab_pin.sym} 3180 0 0 0 {name=l18 lab=out}
C {lab_pin.sym} 3220 30 0 1 {name=l19 lab=gate}
C {lab_pin.sym} 3220 0 0 1 {name=l20 lab=vc}
T {latches gate at vc while out is low} 3260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 200 0 0 {name=MPB L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 170 0 1 {name=l21 lab=vc}
C {lab_pin.sym} 3180 200 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 3220 230 0 1 {name=l23 lab=out}
C {lab_pin.sym} 3220 200 0 1 {name=l24 lab=vc}
T {wide, so that enable rises within about 1 ns at band 0 and the two held stages let go together} 3260 190 0 0 0.2 0.2 {}
T {only the thick oxide devices see vdd, so the 1.8 V limit binds mpa and mpb alone, whose terminals stay within 0 to vc} -300 400 0 0 0.2 0.2 {}
