v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -500 0 0 {name=p_in lab=in}
C {ipin.sym} 100 -500 0 0 {name=p_in_b lab=in_b}
C {opin.sym} 200 -500 0 0 {name=p_out lab=out}
C {opin.sym} 300 -500 0 0 {name=p_out_b lab=out_b}
C {iopin.sym} 400 -500 0 0 {name=p_vc lab=vc}
C {iopin.sym} 500 -500 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 600 -500 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -300 2 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -380 -270 0 0 {name=l3 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -380 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {quarter of the tail, long for matching} -340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -380 -180 0 0 {name=R1 L=12 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -380 -210 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -380 -150 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -180 2 0 {name=l7 sig_type=std_logic lab=vss}
T {sets the tail current} -340 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 2 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -270 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -300 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {4x bias} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -150 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -180 0 0 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} -120 -150 2 0 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} -80 -120 0 0 {name=l14 sig_type=std_logic lab=left}
C {lab_pin.sym} -80 -150 0 0 {name=l15 sig_type=std_logic lab=tail}
T {well on tail keeps -vc gates inside 1.89 V} -40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -180 0 0 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 -150 2 0 {name=l17 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 220 -120 0 0 {name=l18 sig_type=std_logic lab=right}
C {lab_pin.sym} 220 -150 0 0 {name=l19 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -30 0 0 {name=l20 sig_type=std_logic lab=left}
C {lab_pin.sym} -120 0 2 0 {name=l21 sig_type=std_logic lab=left}
C {lab_pin.sym} -80 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 0 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 0 {name=l24 sig_type=std_logic lab=right}
C {lab_pin.sym} 180 0 2 0 {name=l25 sig_type=std_logic lab=right}
C {lab_pin.sym} 220 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M7 L=0.15 W=2.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 70 0 0 {name=l28 sig_type=std_logic lab=true}
C {lab_pin.sym} 480 100 2 0 {name=l29 sig_type=std_logic lab=left}
C {lab_pin.sym} 520 130 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l31 sig_type=std_logic lab=vss}
T {sized against the slower mirrored pull-up} 560 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 70 0 0 {name=l32 sig_type=std_logic lab=mirror_true}
C {lab_pin.sym} 780 100 2 0 {name=l33 sig_type=std_logic lab=right}
C {lab_pin.sym} 820 130 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -50 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -80 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -50 2 0 {name=l37 sig_type=std_logic lab=mirror_true}
C {lab_pin.sym} 820 -20 0 0 {name=l38 sig_type=std_logic lab=mirror_true}
C {lab_pin.sym} 820 -50 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -50 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -80 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -50 2 0 {name=l41 sig_type=std_logic lab=mirror_true}
C {lab_pin.sym} 520 -20 0 0 {name=l42 sig_type=std_logic lab=true}
C {lab_pin.sym} 520 -50 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {2x mirror} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M11 L=0.15 W=2.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 70 0 0 {name=l44 sig_type=std_logic lab=comp}
C {lab_pin.sym} 1080 100 2 0 {name=l45 sig_type=std_logic lab=right}
C {lab_pin.sym} 1120 130 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 70 0 0 {name=l48 sig_type=std_logic lab=mirror_comp}
C {lab_pin.sym} 1380 100 2 0 {name=l49 sig_type=std_logic lab=left}
C {lab_pin.sym} 1420 130 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -50 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -80 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -50 2 0 {name=l53 sig_type=std_logic lab=mirror_comp}
C {lab_pin.sym} 1420 -20 0 0 {name=l54 sig_type=std_logic lab=mirror_comp}
C {lab_pin.sym} 1420 -50 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -50 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -80 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -50 2 0 {name=l57 sig_type=std_logic lab=mirror_comp}
C {lab_pin.sym} 1120 -20 0 0 {name=l58 sig_type=std_logic lab=comp}
C {lab_pin.sym} 1120 -50 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M15 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -30 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 0 2 0 {name=l61 sig_type=std_logic lab=out}
C {lab_pin.sym} 1720 30 0 0 {name=l62 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1720 0 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {weak, aligns the two crossings} 1760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 120 0 0 {name=M16 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 90 0 0 {name=l64 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1680 120 2 0 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 1720 150 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 120 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1950 0 0 0 {name=M17 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1970 -30 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 0 2 0 {name=l69 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1970 30 0 0 {name=l70 sig_type=std_logic lab=out}
C {lab_pin.sym} 1970 0 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1950 120 0 0 {name=M18 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1970 90 0 0 {name=l72 sig_type=std_logic lab=out}
C {lab_pin.sym} 1930 120 2 0 {name=l73 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1970 150 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 120 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=M20 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 270 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 300 2 0 {name=l77 sig_type=std_logic lab=true}
C {lab_pin.sym} 520 330 0 0 {name=l78 sig_type=std_logic lab=true_b}
C {lab_pin.sym} 520 300 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {p/n ratio trims the edge skew} 560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 420 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 390 0 0 {name=l80 sig_type=std_logic lab=true_b}
C {lab_pin.sym} 480 420 2 0 {name=l81 sig_type=std_logic lab=true}
C {lab_pin.sym} 520 450 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 420 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 300 0 0 {name=M22 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 270 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 300 2 0 {name=l85 sig_type=std_logic lab=true_b}
C {lab_pin.sym} 770 330 0 0 {name=l86 sig_type=std_logic lab=out}
C {lab_pin.sym} 770 300 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {drives 5 fF and wire} 810 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 420 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 390 0 0 {name=l88 sig_type=std_logic lab=out}
C {lab_pin.sym} 730 420 2 0 {name=l89 sig_type=std_logic lab=true_b}
C {lab_pin.sym} 770 450 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 420 0 0 {name=l91 sig_type=std_logic lab=vss}
C {capa.sym} 1100 380 0 0 {name=C1 value=10f m=1}
C {lab_pin.sym} 1100 350 0 0 {name=l92 sig_type=std_logic lab=out}
C {lab_pin.sym} 1100 410 0 0 {name=l93 sig_type=std_logic lab=vss}
T {wire estimate} 1120 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M24 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 270 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 300 2 0 {name=l95 sig_type=std_logic lab=comp}
C {lab_pin.sym} 1120 330 0 0 {name=l96 sig_type=std_logic lab=comp_b}
C {lab_pin.sym} 1120 300 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 390 0 0 {name=l98 sig_type=std_logic lab=comp_b}
C {lab_pin.sym} 1080 420 2 0 {name=l99 sig_type=std_logic lab=comp}
C {lab_pin.sym} 1120 450 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 420 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 300 0 0 {name=M26 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 270 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1330 300 2 0 {name=l103 sig_type=std_logic lab=comp_b}
C {lab_pin.sym} 1370 330 0 0 {name=l104 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1370 300 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 420 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 390 0 0 {name=l106 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1330 420 2 0 {name=l107 sig_type=std_logic lab=comp_b}
C {lab_pin.sym} 1370 450 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 420 0 0 {name=l109 sig_type=std_logic lab=vss}
C {capa.sym} 1700 380 0 0 {name=C2 value=10f m=1}
C {lab_pin.sym} 1700 350 0 0 {name=l110 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1700 410 0 0 {name=l111 sig_type=std_logic lab=vss}
T {wire estimate} 1720 370 0 0 0.2 0.2 {}
