v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -500 0 0 {name=p_in lab=in}
C {ipin.sym} 100 -500 0 0 {name=p_vmid lab=vmid}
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
T {bias diode, long for a steady mirror} -340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=M2 L=0.25 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -300 2 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -80 -270 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} -80 -300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail of 12x bias, short so its drain adds little to the tail} -40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -150 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -180 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -120 -150 2 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} -80 -120 0 0 {name=l11 sig_type=std_logic lab=left}
C {lab_pin.sym} -80 -150 0 0 {name=l12 sig_type=std_logic lab=tail}
T {input, 2 um from Pelgrom against ring load, well on tail for the -0.73 vc gate} -40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -180 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 -150 2 0 {name=l14 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 220 -120 0 0 {name=l15 sig_type=std_logic lab=right}
C {lab_pin.sym} 220 -150 0 0 {name=l16 sig_type=std_logic lab=tail}
T {matches m3} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 0 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -30 0 0 {name=l17 sig_type=std_logic lab=left}
C {lab_pin.sym} -120 0 2 0 {name=l18 sig_type=std_logic lab=left}
C {lab_pin.sym} -80 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {lvt diode, low so the tail keeps its headroom} -40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 0 {name=l21 sig_type=std_logic lab=right}
C {lab_pin.sym} 180 0 2 0 {name=l22 sig_type=std_logic lab=right}
C {lab_pin.sym} 220 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {matches m5} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 150 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 120 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 150 2 0 {name=l26 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -380 180 0 0 {name=l27 sig_type=std_logic lab=left}
C {lab_pin.sym} -380 150 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {bleed, keeps the off diode near threshold} -340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 150 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -230 120 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -270 150 2 0 {name=l30 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -230 180 0 0 {name=l31 sig_type=std_logic lab=right}
C {lab_pin.sym} -230 150 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {matches m7} -190 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 70 0 0 {name=l33 sig_type=std_logic lab=true}
C {lab_pin.sym} 480 100 2 0 {name=l34 sig_type=std_logic lab=left}
C {lab_pin.sym} 520 130 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l36 sig_type=std_logic lab=vss}
T {one-hop pull-down, 1:1 with m5} 560 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 70 0 0 {name=l37 sig_type=std_logic lab=mirror_true}
C {lab_pin.sym} 780 100 2 0 {name=l38 sig_type=std_logic lab=right}
C {lab_pin.sym} 820 130 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l40 sig_type=std_logic lab=vss}
T {1:1 with m6} 860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -50 0 0 {name=M11 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -80 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -50 2 0 {name=l42 sig_type=std_logic lab=mirror_true}
C {lab_pin.sym} 820 -20 0 0 {name=l43 sig_type=std_logic lab=mirror_true}
C {lab_pin.sym} 820 -50 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {lvt, 4 um keeps the two-hop path fast} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -50 0 0 {name=M12 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -80 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -50 2 0 {name=l46 sig_type=std_logic lab=mirror_true}
C {lab_pin.sym} 520 -20 0 0 {name=l47 sig_type=std_logic lab=true}
C {lab_pin.sym} 520 -50 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {two-hop pull-up, 1:1 with m11} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 100 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 70 0 0 {name=l49 sig_type=std_logic lab=comp}
C {lab_pin.sym} 1080 100 2 0 {name=l50 sig_type=std_logic lab=right}
C {lab_pin.sym} 1120 130 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=l52 sig_type=std_logic lab=vss}
T {mirror image of m9} 1160 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 100 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 70 0 0 {name=l53 sig_type=std_logic lab=mirror_comp}
C {lab_pin.sym} 1380 100 2 0 {name=l54 sig_type=std_logic lab=left}
C {lab_pin.sym} 1420 130 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l56 sig_type=std_logic lab=vss}
T {mirror image of m10} 1460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -50 0 0 {name=M15 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -80 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -50 2 0 {name=l58 sig_type=std_logic lab=mirror_comp}
C {lab_pin.sym} 1420 -20 0 0 {name=l59 sig_type=std_logic lab=mirror_comp}
C {lab_pin.sym} 1420 -50 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {mirror image of m11} 1460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -50 0 0 {name=M16 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -80 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -50 2 0 {name=l62 sig_type=std_logic lab=mirror_comp}
C {lab_pin.sym} 1120 -20 0 0 {name=l63 sig_type=std_logic lab=comp}
C {lab_pin.sym} 1120 -50 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {mirror image of m12} 1160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 270 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 300 2 0 {name=l66 sig_type=std_logic lab=true}
C {lab_pin.sym} 520 330 0 0 {name=l67 sig_type=std_logic lab=true_b}
C {lab_pin.sym} 520 300 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {p/n 4:1 places the threshold for the slow mirror edges} 560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 420 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 390 0 0 {name=l69 sig_type=std_logic lab=true_b}
C {lab_pin.sym} 480 420 2 0 {name=l70 sig_type=std_logic lab=true}
C {lab_pin.sym} 520 450 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 420 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 300 0 0 {name=M19 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 270 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 300 2 0 {name=l74 sig_type=std_logic lab=true_b}
C {lab_pin.sym} 770 330 0 0 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 770 300 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {drives the divider clock input and 10 fF of wire} 810 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 420 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 390 0 0 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 730 420 2 0 {name=l78 sig_type=std_logic lab=true_b}
C {lab_pin.sym} 770 450 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 420 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 270 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 300 2 0 {name=l82 sig_type=std_logic lab=comp}
C {lab_pin.sym} 1120 330 0 0 {name=l83 sig_type=std_logic lab=comp_b}
C {lab_pin.sym} 1120 300 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {as m17} 1160 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 390 0 0 {name=l85 sig_type=std_logic lab=comp_b}
C {lab_pin.sym} 1080 420 2 0 {name=l86 sig_type=std_logic lab=comp}
C {lab_pin.sym} 1120 450 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 420 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 300 0 0 {name=M23 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 270 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1330 300 2 0 {name=l90 sig_type=std_logic lab=comp_b}
C {lab_pin.sym} 1370 330 0 0 {name=l91 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1370 300 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {as m19} 1410 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 420 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 390 0 0 {name=l93 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1330 420 2 0 {name=l94 sig_type=std_logic lab=comp_b}
C {lab_pin.sym} 1370 450 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 420 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -150 0 0 {name=R1 L=12 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -400 -180 0 0 {name=l97 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -400 -120 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 -150 2 0 {name=l99 sig_type=std_logic lab=vss}
T {sets the bias, about 10 uA} -340 -160 0 0 0.2 0.2 {}
C {capa.sym} 1700 380 0 0 {name=C1 value=10f m=1}
C {lab_pin.sym} 1700 350 0 0 {name=l100 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 410 0 0 {name=l101 sig_type=std_logic lab=vss}
T {wire estimate} 1720 370 0 0 0.2 0.2 {}
C {capa.sym} 1900 380 0 0 {name=C2 value=10f m=1}
C {lab_pin.sym} 1900 350 0 0 {name=l102 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1900 410 0 0 {name=l103 sig_type=std_logic lab=vss}
T {wire estimate} 1920 370 0 0 0.2 0.2 {}
T {vc is not used inside the cell} 800 -510 0 0 0.2 0.2 {}
