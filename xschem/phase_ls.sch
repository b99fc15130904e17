v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -600 0 0 {name=p_in_p lab=in_p}
C {ipin.sym} 100 -600 0 0 {name=p_in_n lab=in_n}
C {opin.sym} 200 -600 0 0 {name=p_out lab=out}
C {iopin.sym} 300 -600 0 0 {name=p_vc lab=vc}
C {iopin.sym} 400 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 500 -600 0 0 {name=p_vss lab=vss}
T {vc is not used inside the cell} 0 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -400 0 0 {name=R1 L=18 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -400 -430 0 0 {name=l1 sig_type=std_logic lab=bias}
C {lab_pin.sym} -400 -370 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 -400 2 0 {name=l3 sig_type=std_logic lab=vss}
T {about 5 uA of bias into m1, so the tail stays low enough that the boosted input never sees 1.89 V against it} -340 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -430 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -370 0 0 {name=l5 sig_type=std_logic lab=bias}
C {lab_pin.sym} 280 -400 2 0 {name=l6 sig_type=std_logic lab=bias}
C {lab_pin.sym} 320 -400 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {bias diode, long for a steady mirror} 360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M2 L=0.25 W=11 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -430 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -370 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 -400 2 0 {name=l10 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1020 -400 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {tail of about 135 uA at the crossing} 1060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -430 0 0 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1720 -370 0 0 {name=l13 sig_type=std_logic lab=left}
C {lab_pin.sym} 1680 -400 2 0 {name=l14 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1720 -400 0 0 {name=l15 sig_type=std_logic lab=tail}
T {input, well on the tail so the boosted gate never faces vdd, 2 um because its gate and miller charge load the ring node} 1760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 -230 0 0 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} -380 -170 0 0 {name=l17 sig_type=std_logic lab=right}
C {lab_pin.sym} -420 -200 2 0 {name=l18 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -380 -200 0 0 {name=l19 sig_type=std_logic lab=tail}
T {matches m3, 3 um keeps the input near 4 fF} -340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M5 L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -230 0 0 {name=l20 sig_type=std_logic lab=left}
C {lab_pin.sym} 320 -170 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -200 2 0 {name=l22 sig_type=std_logic lab=left}
C {lab_pin.sym} 320 -200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {load diode, 0.3 um for matching} 360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -230 0 0 {name=l24 sig_type=std_logic lab=right}
C {lab_pin.sym} 1020 -170 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -200 2 0 {name=l26 sig_type=std_logic lab=right}
C {lab_pin.sym} 1020 -200 0 0 {name=l27 sig_type=std_logic lab=vss}
T {matches m5} 1060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=M7 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -230 0 0 {name=l28 sig_type=std_logic lab=left}
C {lab_pin.sym} 1720 -170 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -200 2 0 {name=l30 sig_type=std_logic lab=right}
C {lab_pin.sym} 1720 -200 0 0 {name=l31 sig_type=std_logic lab=vss}
T {cross-coupled half of the load, gain of about 2 without hysteresis} 1760 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=M8 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 -30 0 0 {name=l32 sig_type=std_logic lab=right}
C {lab_pin.sym} -380 30 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 0 2 0 {name=l34 sig_type=std_logic lab=left}
C {lab_pin.sym} -380 0 0 0 {name=l35 sig_type=std_logic lab=vss}
T {matches m7} -340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M9 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l36 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 30 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 2 0 {name=l38 sig_type=std_logic lab=left}
C {lab_pin.sym} 320 0 0 0 {name=l39 sig_type=std_logic lab=vss}
T {half-size copy of the left side, about 60 uA in the mirror branch} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M10 L=0.3 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l40 sig_type=std_logic lab=compare}
C {lab_pin.sym} 1020 30 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 2 0 {name=l42 sig_type=std_logic lab=right}
C {lab_pin.sym} 1020 0 0 0 {name=l43 sig_type=std_logic lab=vss}
T {4:1 copy, pulls compare down well ahead of the mirror} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=M11 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -30 0 0 {name=l44 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1720 30 0 0 {name=l45 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1680 0 2 0 {name=l46 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1720 0 0 0 {name=l47 sig_type=std_logic lab=rail}
T {mirror diode on the local rail} 1760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 200 0 0 {name=M12 L=0.35 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 170 0 0 {name=l48 sig_type=std_logic lab=rail}
C {lab_pin.sym} -380 230 0 0 {name=l49 sig_type=std_logic lab=compare}
C {lab_pin.sym} -420 200 2 0 {name=l50 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -380 200 0 0 {name=l51 sig_type=std_logic lab=rail}
T {2.5 times m11, restores compare within the half period at 500 MHz} -340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M13 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 0 {name=l52 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 320 230 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 2 0 {name=l54 sig_type=std_logic lab=compare}
C {lab_pin.sym} 320 200 0 0 {name=l55 sig_type=std_logic lab=vss}
T {small, so compare carries little capacitance} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M14 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 170 0 0 {name=l56 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1020 230 0 0 {name=l57 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 980 200 2 0 {name=l58 sig_type=std_logic lab=compare}
C {lab_pin.sym} 1020 200 0 0 {name=l59 sig_type=std_logic lab=rail}
T {well on the rail, never on vdd} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M15 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 170 0 0 {name=l60 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1720 230 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 200 2 0 {name=l62 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 1720 200 0 0 {name=l63 sig_type=std_logic lab=vss}
T {pulls the thick gate down for the rising output} 1760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 400 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 370 0 0 {name=l64 sig_type=std_logic lab=rail}
C {lab_pin.sym} -380 430 0 0 {name=l65 sig_type=std_logic lab=drive}
C {lab_pin.sym} -420 400 2 0 {name=l66 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} -380 400 0 0 {name=l67 sig_type=std_logic lab=rail}
T {well on the rail, small so that drive rises slowly and out overshoots less} -340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=M17 L=0.5 W=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 430 0 0 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 400 2 0 {name=l70 sig_type=std_logic lab=drive}
C {lab_pin.sym} 320 400 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {thick oxide, off at the rail's level, drives the divider's clock and 20 fF} 360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=M18 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 370 0 0 {name=l72 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 430 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 400 2 0 {name=l74 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1020 400 0 0 {name=l75 sig_type=std_logic lab=vss}
T {thick oxide, the falling output is not timed but must finish within the half period} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 400 0 0 {name=R2 L=1.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 370 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 430 0 0 {name=l77 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1680 400 2 0 {name=l78 sig_type=std_logic lab=vss}
T {feeds the rail, 0.1 to 0.3 V below vdd while running} 1760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 600 0 0 {name=R3 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -400 570 0 0 {name=l79 sig_type=std_logic lab=rail}
C {lab_pin.sym} -400 630 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 600 2 0 {name=l81 sig_type=std_logic lab=vss}
T {bleed, keeps the idle rail at least 60 mV below vdd} -340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M19 L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 570 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 630 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 600 2 0 {name=l84 sig_type=std_logic lab=rail}
C {lab_pin.sym} 320 600 0 0 {name=l85 sig_type=std_logic lab=vss}
T {rail decoupling, about 0.5 pF} 360 590 0 0 0.2 0.2 {}
