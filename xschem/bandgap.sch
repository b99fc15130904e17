v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -400 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {lab_pin.sym} -400 40 0 0 {name=l2 sig_type=std_logic lab=vss}
C {opin.sym} -400 80 0 0 {name=p3 lab=vref}
C {lab_pin.sym} -400 80 0 0 {name=l3 sig_type=std_logic lab=vref}
T {core} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -40 0 0 {name=Mcore_a L=4 W=4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -70 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=l5 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 -10 0 0 {name=l6 sig_type=std_logic lab=branch_a}
C {lab_pin.sym} 20 -40 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {lvt and long, saturated at 1.71 v with branch_a at 1.22 v} 40 -4 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -40 0 0 {name=Mcore_b L=4 W=4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -70 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -40 0 0 {name=l9 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 620 -10 0 0 {name=l10 sig_type=std_logic lab=branch_b}
C {lab_pin.sym} 620 -40 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {matches mcore_a} 640 -4 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 30 140 0 0 {name=Rscale_a L=168 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 30 110 0 0 {name=l12 sig_type=std_logic lab=branch_a}
C {lab_pin.sym} 30 170 0 0 {name=l13 sig_type=std_logic lab=emitter_a}
C {lab_pin.sym} 10 140 0 0 {name=l14 sig_type=std_logic lab=vss}
T {ratio to rptat sets zero slope near 30 c} 70 176 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 630 140 0 0 {name=Rscale_b L=168 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 630 110 0 0 {name=l15 sig_type=std_logic lab=branch_b}
C {lab_pin.sym} 630 170 0 0 {name=l16 sig_type=std_logic lab=ptat_top}
C {lab_pin.sym} 610 140 0 0 {name=l17 sig_type=std_logic lab=vss}
T {matches rscale_a} 670 176 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 630 320 0 0 {name=Rptat L=17 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 630 290 0 0 {name=l18 sig_type=std_logic lab=ptat_top}
C {lab_pin.sym} 630 350 0 0 {name=l19 sig_type=std_logic lab=emitter_b}
C {lab_pin.sym} 610 320 0 0 {name=l20 sig_type=std_logic lab=vss}
T {18 kohm, about 2.7 ua a branch at 27 c} 670 356 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 320 0 0 {name=Qunit model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l21 sig_type=std_logic lab=emitter_a}
C {lab_pin.sym} -20 320 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 350 0 0 {name=l23 sig_type=std_logic lab=vss}
T {one unit} 40 356 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 600 500 0 0 {name=Qeight model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l24 sig_type=std_logic lab=emitter_b}
C {lab_pin.sym} 580 500 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 530 0 0 {name=l26 sig_type=std_logic lab=vss}
T {eight units, 54 mv of delta vbe at 300 k} 640 536 0 0 0.2 0.2 {}
T {error amplifier} 1200 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=Mamp_a L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 110 0 0 {name=l27 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1180 140 0 0 {name=l28 sig_type=std_logic lab=branch_a}
C {lab_pin.sym} 1220 170 0 0 {name=l29 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 1220 140 0 0 {name=l30 sig_type=std_logic lab=vss}
T {large pair, its offset is gained up about tenfold} 1240 176 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=Mamp_b L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 110 0 0 {name=l31 sig_type=std_logic lab=amp_mirror}
C {lab_pin.sym} 1780 140 0 0 {name=l32 sig_type=std_logic lab=branch_b}
C {lab_pin.sym} 1820 170 0 0 {name=l33 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 1820 140 0 0 {name=l34 sig_type=std_logic lab=vss}
T {matches mamp_a} 1840 176 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -40 0 0 {name=Mamp_mirror L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -70 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -40 0 0 {name=l36 sig_type=std_logic lab=amp_mirror}
C {lab_pin.sym} 1820 -10 0 0 {name=l37 sig_type=std_logic lab=amp_mirror}
C {lab_pin.sym} 1820 -40 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {core current density, so gate_p rests at the mirror level} 1840 -4 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -40 0 0 {name=Mamp_out L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -70 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -40 0 0 {name=l40 sig_type=std_logic lab=amp_mirror}
C {lab_pin.sym} 1220 -10 0 0 {name=l41 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1220 -40 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {matches mamp_mirror} 1240 -4 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=Mamp_tail L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 290 0 0 {name=l43 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 1480 320 0 0 {name=l44 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1520 350 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 320 0 0 {name=l46 sig_type=std_logic lab=vss}
T {about 0.7 ua, follows the core current} 1540 356 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -40 0 0 {name=Cgate model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -70 0 0 {name=l47 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2400 -10 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {0.8 pf, dominant pole, and gate_p follows vdd at high frequency} 2440 -4 0 0 0.2 0.2 {}
T {bias} 3000 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -40 0 0 {name=Mbias_p L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -70 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -40 0 0 {name=l50 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 3020 -10 0 0 {name=l51 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 3020 -40 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {quarter of a core branch} 3040 -4 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 140 0 0 {name=Mbias_n L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 110 0 0 {name=l53 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 2980 140 0 0 {name=l54 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 3020 170 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 140 0 0 {name=l56 sig_type=std_logic lab=vss}
T {reference for every tail and the sink} 3040 176 0 0 0.2 0.2 {}
T {cascode bias} 3600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -40 0 0 {name=Mshift_p L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 -70 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -40 0 0 {name=l58 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 3620 -10 0 0 {name=l59 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 3620 -40 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {about 0.4 ua} 3640 -4 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3600 140 0 0 {name=Mshift L=0.9 W=10 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 110 0 0 {name=l61 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 3580 140 0 0 {name=l62 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 3620 170 0 0 {name=l63 sig_type=std_logic lab=branch_a}
C {lab_pin.sym} 3620 140 0 0 {name=l64 sig_type=std_logic lab=vss}
T {native, one vgs above branch_a, near the follower gate} 3640 176 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -40 0 0 {name=Mshift_dummy_p L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -70 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 -40 0 0 {name=l66 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 4220 -10 0 0 {name=l67 sig_type=std_logic lab=cascode_dummy}
C {lab_pin.sym} 4220 -40 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {same current into branch_b keeps the branches equal} 4240 -4 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4200 140 0 0 {name=Mshift_dummy L=0.9 W=10 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 110 0 0 {name=l69 sig_type=std_logic lab=cascode_dummy}
C {lab_pin.sym} 4180 140 0 0 {name=l70 sig_type=std_logic lab=cascode_dummy}
C {lab_pin.sym} 4220 170 0 0 {name=l71 sig_type=std_logic lab=branch_b}
C {lab_pin.sym} 4220 140 0 0 {name=l72 sig_type=std_logic lab=vss}
T {matches mshift} 4240 176 0 0 0.2 0.2 {}
T {filter} 4800 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4800 -40 0 0 {name=Rfilter L=75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4800 -70 0 0 {name=l73 sig_type=std_logic lab=branch_a}
C {lab_pin.sym} 4800 -10 0 0 {name=l74 sig_type=std_logic lab=filtered}
C {lab_pin.sym} 4780 -40 0 0 {name=l75 sig_type=std_logic lab=vss}
T {550 kohm} 4840 -4 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 140 0 0 {name=Cfilter model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 110 0 0 {name=l76 sig_type=std_logic lab=filtered}
C {lab_pin.sym} 4800 170 0 0 {name=l77 sig_type=std_logic lab=vss}
T {1.25 pf, 0.7 us, takes core noise and ripple off the buffer} 4840 176 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5400 -40 0 0 {name=Rfilter_dummy L=75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5400 -70 0 0 {name=l78 sig_type=std_logic lab=branch_b}
C {lab_pin.sym} 5400 -10 0 0 {name=l79 sig_type=std_logic lab=filtered_dummy}
C {lab_pin.sym} 5380 -40 0 0 {name=l80 sig_type=std_logic lab=vss}
T {equal load on branch_b while cfilter charges at start-up} 5440 -4 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 140 0 0 {name=Cfilter_dummy model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 110 0 0 {name=l81 sig_type=std_logic lab=filtered_dummy}
C {lab_pin.sym} 5400 170 0 0 {name=l82 sig_type=std_logic lab=vss}
T {matches cfilter} 5440 176 0 0 0.2 0.2 {}
T {buffer} 0 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 820 0 0 {name=Mbuffer_mirror L=8 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 790 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 820 0 0 {name=l84 sig_type=std_logic lab=buffer_mirror}
C {lab_pin.sym} 20 850 0 0 {name=l85 sig_type=std_logic lab=buffer_mirror}
C {lab_pin.sym} 20 820 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {wide and long, saturated with 0.35 v at 1.71 v} 40 856 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 820 0 0 {name=Mbuffer_out L=8 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 790 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 820 0 0 {name=l88 sig_type=std_logic lab=buffer_mirror}
C {lab_pin.sym} 620 850 0 0 {name=l89 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 620 820 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {matches mbuffer_mirror} 640 856 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=Mbuffer_cascode_a L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 0 {name=l91 sig_type=std_logic lab=buffer_mirror}
C {lab_pin.sym} -20 1000 0 0 {name=l92 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 20 1030 0 0 {name=l93 sig_type=std_logic lab=buffer_a}
C {lab_pin.sym} 20 1000 0 0 {name=l94 sig_type=std_logic lab=vss}
T {lvt cascode holds both pair drains equal over the supply} 40 1036 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=Mbuffer_cascode_b L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 970 0 0 {name=l95 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 580 1000 0 0 {name=l96 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 620 1030 0 0 {name=l97 sig_type=std_logic lab=buffer_b}
C {lab_pin.sym} 620 1000 0 0 {name=l98 sig_type=std_logic lab=vss}
T {matches mbuffer_cascode_a} 640 1036 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=Mbuffer_a L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1150 0 0 {name=l99 sig_type=std_logic lab=buffer_a}
C {lab_pin.sym} -20 1180 0 0 {name=l100 sig_type=std_logic lab=filtered}
C {lab_pin.sym} 20 1210 0 0 {name=l101 sig_type=std_logic lab=buffer_tail}
C {lab_pin.sym} 20 1180 0 0 {name=l102 sig_type=std_logic lab=vss}
T {offset adds straight to vref} 40 1216 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1180 0 0 {name=Mbuffer_b L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1150 0 0 {name=l103 sig_type=std_logic lab=buffer_b}
C {lab_pin.sym} 580 1180 0 0 {name=l104 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 1210 0 0 {name=l105 sig_type=std_logic lab=buffer_tail}
C {lab_pin.sym} 620 1180 0 0 {name=l106 sig_type=std_logic lab=vss}
T {matches mbuffer_a} 640 1216 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1360 0 0 {name=Mbuffer_tail L=4 W=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1330 0 0 {name=l107 sig_type=std_logic lab=buffer_tail}
C {lab_pin.sym} 280 1360 0 0 {name=l108 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 320 1390 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1360 0 0 {name=l110 sig_type=std_logic lab=vss}
T {about 2 ua, slews ccomp at start-up} 340 1396 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1180 0 0 {name=Ccomp model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1150 0 0 {name=l111 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 1200 1210 0 0 {name=l112 sig_type=std_logic lab=vss}
T {1.25 pf, dominant pole with 1 pf on vref} 1240 1216 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1800 1000 0 0 {name=Mfollower L=0.9 W=30 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 970 0 0 {name=l113 sig_type=std_logic lab=follower_drain}
C {lab_pin.sym} 1780 1000 0 0 {name=l114 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 1820 1030 0 0 {name=l115 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1820 1000 0 0 {name=l116 sig_type=std_logic lab=vss}
T {native, gate only 0.15 v above vref} 1840 1036 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1800 820 0 0 {name=Mshield L=0.9 W=30 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 790 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 820 0 0 {name=l118 sig_type=std_logic lab=quiet_gate}
C {lab_pin.sym} 1820 850 0 0 {name=l119 sig_type=std_logic lab=follower_drain}
C {lab_pin.sym} 1820 820 0 0 {name=l120 sig_type=std_logic lab=vss}
T {native cascode on a filtered gate, keeps ripple off the follower drain} 1840 856 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 820 0 0 {name=Rquiet L=100 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 790 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 850 0 0 {name=l122 sig_type=std_logic lab=quiet_gate}
C {lab_pin.sym} 2380 820 0 0 {name=l123 sig_type=std_logic lab=vss}
T {740 kohm, no dc current} 2440 856 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1000 0 0 {name=Cquiet model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 970 0 0 {name=l124 sig_type=std_logic lab=quiet_gate}
C {lab_pin.sym} 2400 1030 0 0 {name=l125 sig_type=std_logic lab=vss}
T {1.8 pf, 1.3 us} 2440 1036 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1180 0 0 {name=Msink L=4 W=1 nf=1 mult=6 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1150 0 0 {name=l126 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1780 1180 0 0 {name=l127 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1820 1210 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1180 0 0 {name=l129 sig_type=std_logic lab=vss}
T {about 4.4 ua, biases the follower and sinks load current} 1840 1216 0 0 0.2 0.2 {}
T {start-up} 3000 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 820 0 0 {name=Mpullup L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 790 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 820 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 850 0 0 {name=l132 sig_type=std_logic lab=sense}
C {lab_pin.sym} 3020 820 0 0 {name=l133 sig_type=std_logic lab=vdd}
T {longest kit pfet, about 0.6 ua} 3040 856 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1000 0 0 {name=Msense L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 970 0 0 {name=l134 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2980 1000 0 0 {name=l135 sig_type=std_logic lab=branch_a}
C {lab_pin.sym} 3020 1030 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1000 0 0 {name=l137 sig_type=std_logic lab=vss}
T {lvt, releases with branch_a near 0.5 v} 3040 1036 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1000 0 0 {name=Mstart L=10 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 970 0 0 {name=l138 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 3580 1000 0 0 {name=l139 sig_type=std_logic lab=sense}
C {lab_pin.sym} 3620 1030 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1000 0 0 {name=l141 sig_type=std_logic lab=vss}
T {long, a gentle kick so vref does not overshoot} 3640 1036 0 0 0.2 0.2 {}
