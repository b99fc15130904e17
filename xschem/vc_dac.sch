v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {opin.sym} -400 40 0 0 {name=p3 lab=vi}
C {ipin.sym} -400 60 0 0 {name=p4 lab=coarse_hi_b0}
C {ipin.sym} -400 80 0 0 {name=p5 lab=coarse_hi_b1}
C {ipin.sym} -400 100 0 0 {name=p6 lab=coarse_hi_b2}
C {ipin.sym} -400 120 0 0 {name=p7 lab=coarse_lo_b0}
C {ipin.sym} -400 140 0 0 {name=p8 lab=coarse_lo_b1}
C {ipin.sym} -400 160 0 0 {name=p9 lab=coarse_lo_b2}
C {ipin.sym} -400 180 0 0 {name=p10 lab=coarse_lo_b3}
C {ipin.sym} -400 200 0 0 {name=p11 lab=coarse_lo_b4}
C {ipin.sym} -400 220 0 0 {name=p12 lab=coarse_lo_b5}
C {ipin.sym} -400 240 0 0 {name=p13 lab=coarse_lo_b6}
C {ipin.sym} -400 260 0 0 {name=p14 lab=fine_b0}
C {ipin.sym} -400 280 0 0 {name=p15 lab=fine_b1}
C {ipin.sym} -400 300 0 0 {name=p16 lab=fine_b2}
C {ipin.sym} -400 320 0 0 {name=p17 lab=fine_b3}
C {ipin.sym} -400 340 0 0 {name=p18 lab=fine_b4}
C {ipin.sym} -400 360 0 0 {name=p19 lab=fine_b5}
C {ipin.sym} -400 380 0 0 {name=p20 lab=fine_b6}
C {ipin.sym} -400 400 0 0 {name=p21 lab=fine_b7}
C {ipin.sym} -400 420 0 0 {name=p22 lab=fine_b8}
C {ipin.sym} -400 440 0 0 {name=p23 lab=fine_b9}
C {ipin.sym} -400 460 0 0 {name=p24 lab=fine_b10}
C {ipin.sym} -400 480 0 0 {name=p25 lab=fine_b11}
C {ipin.sym} -400 500 0 0 {name=p26 lab=fine_b12}
C {ipin.sym} -400 520 0 0 {name=p27 lab=fine_b13}
C {ipin.sym} -400 540 0 0 {name=p28 lab=fine_b14}
C {ipin.sym} -400 560 0 0 {name=p29 lab=dither_b}
C {ipin.sym} -400 580 0 0 {name=p30 lab=bypass}
T {bias} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MRC L=2 W=1 nf=1 mult=16 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -190 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -160 0 0 {name=l2 sig_type=std_logic lab=bias_coarse}
C {lab_pin.sym} 20 -130 0 0 {name=l3 sig_type=std_logic lab=bias_coarse}
C {lab_pin.sym} 20 -160 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {same cell and density as the units} 40 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 -60 0 0 {name=RRC L=118 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -90 0 0 {name=l5 sig_type=std_logic lab=bias_coarse}
C {lab_pin.sym} 20 -30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -60 0 0 {name=l7 sig_type=std_logic lab=vss}
T {same poly as R_L so unit steps track it} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MDC L=10 W=10 nf=1 mult=4 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -190 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -160 0 0 {name=l9 sig_type=std_logic lab=bias_coarse}
C {lab_pin.sym} 220 -130 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -160 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {gate to vdd keeps vsg quiet} 240 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MRF L=2 W=1 nf=1 mult=16 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -190 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -160 0 0 {name=l13 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 420 -130 0 0 {name=l14 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 420 -160 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -60 0 0 {name=RRF L=118 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -90 0 0 {name=l16 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 420 -30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -60 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=MDF L=10 W=10 nf=1 mult=4 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -190 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -160 0 0 {name=l20 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 620 -130 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -160 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {coarse units} 800 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=MBH0 L=2 W=1 nf=1 mult=96 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -190 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -160 0 0 {name=l24 sig_type=std_logic lab=bias_coarse}
C {lab_pin.sym} 820 -130 0 0 {name=l25 sig_type=std_logic lab=drain_hi0}
C {lab_pin.sym} 820 -160 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {8 lo units} 840 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MSH0 L=0.15 W=0.5 nf=1 mult=96 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -90 0 0 {name=l27 sig_type=std_logic lab=drain_hi0}
C {lab_pin.sym} 780 -60 0 0 {name=l28 sig_type=std_logic lab=coarse_hi_b0}
C {lab_pin.sym} 820 -30 0 0 {name=l29 sig_type=std_logic lab=vi}
C {lab_pin.sym} 820 -60 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {one switch per cell} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -160 0 0 {name=MBH1 L=2 W=1 nf=1 mult=96 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 -190 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -160 0 0 {name=l32 sig_type=std_logic lab=bias_coarse}
C {lab_pin.sym} 1080 -130 0 0 {name=l33 sig_type=std_logic lab=drain_hi1}
C {lab_pin.sym} 1080 -160 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -60 0 0 {name=MSH1 L=0.15 W=0.5 nf=1 mult=96 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 -90 0 0 {name=l35 sig_type=std_logic lab=drain_hi1}
C {lab_pin.sym} 1040 -60 0 0 {name=l36 sig_type=std_logic lab=coarse_hi_b1}
C {lab_pin.sym} 1080 -30 0 0 {name=l37 sig_type=std_logic lab=vi}
C {lab_pin.sym} 1080 -60 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -160 0 0 {name=MBH2 L=2 W=1 nf=1 mult=96 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 -190 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -160 0 0 {name=l40 sig_type=std_logic lab=bias_coarse}
C {lab_pin.sym} 1340 -130 0 0 {name=l41 sig_type=std_logic lab=drain_hi2}
C {lab_pin.sym} 1340 -160 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -60 0 0 {name=MSH2 L=0.15 W=0.5 nf=1 mult=96 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 -90 0 0 {name=l43 sig_type=std_logic lab=drain_hi2}
C {lab_pin.sym} 1300 -60 0 0 {name=l44 sig_type=std_logic lab=coarse_hi_b2}
C {lab_pin.sym} 1340 -30 0 0 {name=l45 sig_type=std_logic lab=vi}
C {lab_pin.sym} 1340 -60 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -160 0 0 {name=MBL0 L=2 W=1 nf=1 mult=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1600 -190 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -160 0 0 {name=l48 sig_type=std_logic lab=bias_coarse}
C {lab_pin.sym} 1600 -130 0 0 {name=l49 sig_type=std_logic lab=drain_lo0}
C {lab_pin.sym} 1600 -160 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {12 fine cells} 1620 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -60 0 0 {name=MSL0 L=0.15 W=0.5 nf=1 mult=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1600 -90 0 0 {name=l51 sig_type=std_logic lab=drain_lo0}
C {lab_pin.sym} 1560 -60 0 0 {name=l52 sig_type=std_logic lab=coarse_lo_b0}
C {lab_pin.sym} 1600 -30 0 0 {name=l53 sig_type=std_logic lab=vi}
C {lab_pin.sym} 1600 -60 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -160 0 0 {name=MBL1 L=2 W=1 nf=1 mult=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 -190 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -160 0 0 {name=l56 sig_type=std_logic lab=bias_coarse}
C {lab_pin.sym} 1860 -130 0 0 {name=l57 sig_type=std_logic lab=drain_lo1}
C {lab_pin.sym} 1860 -160 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -60 0 0 {name=MSL1 L=0.15 W=0.5 nf=1 mult=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 -90 0 0 {name=l59 sig_type=std_logic lab=drain_lo1}
C {lab_pin.sym} 1820 -60 0 0 {name=l60 sig_type=std_logic lab=coarse_lo_b1}
C {lab_pin.sym} 1860 -30 0 0 {name=l61 sig_type=std_logic lab=vi}
C {lab_pin.sym} 1860 -60 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -160 0 0 {name=MBL2 L=2 W=1 nf=1 mult=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -190 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -160 0 0 {name=l64 sig_type=std_logic lab=bias_coarse}
C {lab_pin.sym} 2120 -130 0 0 {name=l65 sig_type=std_logic lab=drain_lo2}
C {lab_pin.sym} 2120 -160 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -60 0 0 {name=MSL2 L=0.15 W=0.5 nf=1 mult=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -90 0 0 {name=l67 sig_type=std_logic lab=drain_lo2}
C {lab_pin.sym} 2080 -60 0 0 {name=l68 sig_type=std_logic lab=coarse_lo_b2}
C {lab_pin.sym} 2120 -30 0 0 {name=l69 sig_type=std_logic lab=vi}
C {lab_pin.sym} 2120 -60 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -160 0 0 {name=MBL3 L=2 W=1 nf=1 mult=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2380 -190 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 -160 0 0 {name=l72 sig_type=std_logic lab=bias_coarse}
C {lab_pin.sym} 2380 -130 0 0 {name=l73 sig_type=std_logic lab=drain_lo3}
C {lab_pin.sym} 2380 -160 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -60 0 0 {name=MSL3 L=0.15 W=0.5 nf=1 mult=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2380 -90 0 0 {name=l75 sig_type=std_logic lab=drain_lo3}
C {lab_pin.sym} 2340 -60 0 0 {name=l76 sig_type=std_logic lab=coarse_lo_b3}
C {lab_pin.sym} 2380 -30 0 0 {name=l77 sig_type=std_logic lab=vi}
C {lab_pin.sym} 2380 -60 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -160 0 0 {name=MBL4 L=2 W=1 nf=1 mult=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2640 -190 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 -160 0 0 {name=l80 sig_type=std_logic lab=bias_coarse}
C {lab_pin.sym} 2640 -130 0 0 {name=l81 sig_type=std_logic lab=drain_lo4}
C {lab_pin.sym} 2640 -160 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -60 0 0 {name=MSL4 L=0.15 W=0.5 nf=1 mult=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2640 -90 0 0 {name=l83 sig_type=std_logic lab=drain_lo4}
C {lab_pin.sym} 2600 -60 0 0 {name=l84 sig_type=std_logic lab=coarse_lo_b4}
C {lab_pin.sym} 2640 -30 0 0 {name=l85 sig_type=std_logic lab=vi}
C {lab_pin.sym} 2640 -60 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -160 0 0 {name=MBL5 L=2 W=1 nf=1 mult=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2900 -190 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 -160 0 0 {name=l88 sig_type=std_logic lab=bias_coarse}
C {lab_pin.sym} 2900 -130 0 0 {name=l89 sig_type=std_logic lab=drain_lo5}
C {lab_pin.sym} 2900 -160 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -60 0 0 {name=MSL5 L=0.15 W=0.5 nf=1 mult=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2900 -90 0 0 {name=l91 sig_type=std_logic lab=drain_lo5}
C {lab_pin.sym} 2860 -60 0 0 {name=l92 sig_type=std_logic lab=coarse_lo_b5}
C {lab_pin.sym} 2900 -30 0 0 {name=l93 sig_type=std_logic lab=vi}
C {lab_pin.sym} 2900 -60 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -160 0 0 {name=MBL6 L=2 W=1 nf=1 mult=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3160 -190 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 -160 0 0 {name=l96 sig_type=std_logic lab=bias_coarse}
C {lab_pin.sym} 3160 -130 0 0 {name=l97 sig_type=std_logic lab=drain_lo6}
C {lab_pin.sym} 3160 -160 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -60 0 0 {name=MSL6 L=0.15 W=0.5 nf=1 mult=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3160 -90 0 0 {name=l99 sig_type=std_logic lab=drain_lo6}
C {lab_pin.sym} 3120 -60 0 0 {name=l100 sig_type=std_logic lab=coarse_lo_b6}
C {lab_pin.sym} 3160 -30 0 0 {name=l101 sig_type=std_logic lab=vi}
C {lab_pin.sym} 3160 -60 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {fine and dither units} 800 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 140 0 0 {name=MBF0 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 110 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 140 0 0 {name=l104 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 820 170 0 0 {name=l105 sig_type=std_logic lab=drain_fine0}
C {lab_pin.sym} 820 140 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {weak inversion, saturated to 1.5 V} 840 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=MSF0 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 210 0 0 {name=l107 sig_type=std_logic lab=drain_fine0}
C {lab_pin.sym} 780 240 0 0 {name=l108 sig_type=std_logic lab=fine_b0}
C {lab_pin.sym} 820 270 0 0 {name=l109 sig_type=std_logic lab=fine}
C {lab_pin.sym} 820 240 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 140 0 0 {name=MBF1 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 110 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 140 0 0 {name=l112 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 1080 170 0 0 {name=l113 sig_type=std_logic lab=drain_fine1}
C {lab_pin.sym} 1080 140 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 240 0 0 {name=MSF1 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 210 0 0 {name=l115 sig_type=std_logic lab=drain_fine1}
C {lab_pin.sym} 1040 240 0 0 {name=l116 sig_type=std_logic lab=fine_b1}
C {lab_pin.sym} 1080 270 0 0 {name=l117 sig_type=std_logic lab=fine}
C {lab_pin.sym} 1080 240 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 140 0 0 {name=MBF2 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 110 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 140 0 0 {name=l120 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 1340 170 0 0 {name=l121 sig_type=std_logic lab=drain_fine2}
C {lab_pin.sym} 1340 140 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 240 0 0 {name=MSF2 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 210 0 0 {name=l123 sig_type=std_logic lab=drain_fine2}
C {lab_pin.sym} 1300 240 0 0 {name=l124 sig_type=std_logic lab=fine_b2}
C {lab_pin.sym} 1340 270 0 0 {name=l125 sig_type=std_logic lab=fine}
C {lab_pin.sym} 1340 240 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1580 140 0 0 {name=MBF3 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1600 110 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 140 0 0 {name=l128 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 1600 170 0 0 {name=l129 sig_type=std_logic lab=drain_fine3}
C {lab_pin.sym} 1600 140 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1580 240 0 0 {name=MSF3 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1600 210 0 0 {name=l131 sig_type=std_logic lab=drain_fine3}
C {lab_pin.sym} 1560 240 0 0 {name=l132 sig_type=std_logic lab=fine_b3}
C {lab_pin.sym} 1600 270 0 0 {name=l133 sig_type=std_logic lab=fine}
C {lab_pin.sym} 1600 240 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1840 140 0 0 {name=MBF4 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 110 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 140 0 0 {name=l136 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 1860 170 0 0 {name=l137 sig_type=std_logic lab=drain_fine4}
C {lab_pin.sym} 1860 140 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1840 240 0 0 {name=MSF4 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 210 0 0 {name=l139 sig_type=std_logic lab=drain_fine4}
C {lab_pin.sym} 1820 240 0 0 {name=l140 sig_type=std_logic lab=fine_b4}
C {lab_pin.sym} 1860 270 0 0 {name=l141 sig_type=std_logic lab=fine}
C {lab_pin.sym} 1860 240 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 140 0 0 {name=MBF5 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 110 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 140 0 0 {name=l144 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 2120 170 0 0 {name=l145 sig_type=std_logic lab=drain_fine5}
C {lab_pin.sym} 2120 140 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=MSF5 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 210 0 0 {name=l147 sig_type=std_logic lab=drain_fine5}
C {lab_pin.sym} 2080 240 0 0 {name=l148 sig_type=std_logic lab=fine_b5}
C {lab_pin.sym} 2120 270 0 0 {name=l149 sig_type=std_logic lab=fine}
C {lab_pin.sym} 2120 240 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2360 140 0 0 {name=MBF6 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2380 110 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 140 0 0 {name=l152 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 2380 170 0 0 {name=l153 sig_type=std_logic lab=drain_fine6}
C {lab_pin.sym} 2380 140 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2360 240 0 0 {name=MSF6 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2380 210 0 0 {name=l155 sig_type=std_logic lab=drain_fine6}
C {lab_pin.sym} 2340 240 0 0 {name=l156 sig_type=std_logic lab=fine_b6}
C {lab_pin.sym} 2380 270 0 0 {name=l157 sig_type=std_logic lab=fine}
C {lab_pin.sym} 2380 240 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2620 140 0 0 {name=MBF7 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2640 110 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 140 0 0 {name=l160 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 2640 170 0 0 {name=l161 sig_type=std_logic lab=drain_fine7}
C {lab_pin.sym} 2640 140 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2620 240 0 0 {name=MSF7 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2640 210 0 0 {name=l163 sig_type=std_logic lab=drain_fine7}
C {lab_pin.sym} 2600 240 0 0 {name=l164 sig_type=std_logic lab=fine_b7}
C {lab_pin.sym} 2640 270 0 0 {name=l165 sig_type=std_logic lab=fine}
C {lab_pin.sym} 2640 240 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 140 0 0 {name=MBF8 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2900 110 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 140 0 0 {name=l168 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 2900 170 0 0 {name=l169 sig_type=std_logic lab=drain_fine8}
C {lab_pin.sym} 2900 140 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 240 0 0 {name=MSF8 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2900 210 0 0 {name=l171 sig_type=std_logic lab=drain_fine8}
C {lab_pin.sym} 2860 240 0 0 {name=l172 sig_type=std_logic lab=fine_b8}
C {lab_pin.sym} 2900 270 0 0 {name=l173 sig_type=std_logic lab=fine}
C {lab_pin.sym} 2900 240 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3140 140 0 0 {name=MBF9 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3160 110 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 140 0 0 {name=l176 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 3160 170 0 0 {name=l177 sig_type=std_logic lab=drain_fine9}
C {lab_pin.sym} 3160 140 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3140 240 0 0 {name=MSF9 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3160 210 0 0 {name=l179 sig_type=std_logic lab=drain_fine9}
C {lab_pin.sym} 3120 240 0 0 {name=l180 sig_type=std_logic lab=fine_b9}
C {lab_pin.sym} 3160 270 0 0 {name=l181 sig_type=std_logic lab=fine}
C {lab_pin.sym} 3160 240 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3400 140 0 0 {name=MBF10 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 110 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 140 0 0 {name=l184 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 3420 170 0 0 {name=l185 sig_type=std_logic lab=drain_fine10}
C {lab_pin.sym} 3420 140 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3400 240 0 0 {name=MSF10 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 210 0 0 {name=l187 sig_type=std_logic lab=drain_fine10}
C {lab_pin.sym} 3380 240 0 0 {name=l188 sig_type=std_logic lab=fine_b10}
C {lab_pin.sym} 3420 270 0 0 {name=l189 sig_type=std_logic lab=fine}
C {lab_pin.sym} 3420 240 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3660 140 0 0 {name=MBF11 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3680 110 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3640 140 0 0 {name=l192 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 3680 170 0 0 {name=l193 sig_type=std_logic lab=drain_fine11}
C {lab_pin.sym} 3680 140 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3660 240 0 0 {name=MSF11 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3680 210 0 0 {name=l195 sig_type=std_logic lab=drain_fine11}
C {lab_pin.sym} 3640 240 0 0 {name=l196 sig_type=std_logic lab=fine_b11}
C {lab_pin.sym} 3680 270 0 0 {name=l197 sig_type=std_logic lab=fine}
C {lab_pin.sym} 3680 240 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3920 140 0 0 {name=MBF12 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3940 110 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3900 140 0 0 {name=l200 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 3940 170 0 0 {name=l201 sig_type=std_logic lab=drain_fine12}
C {lab_pin.sym} 3940 140 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3920 240 0 0 {name=MSF12 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3940 210 0 0 {name=l203 sig_type=std_logic lab=drain_fine12}
C {lab_pin.sym} 3900 240 0 0 {name=l204 sig_type=std_logic lab=fine_b12}
C {lab_pin.sym} 3940 270 0 0 {name=l205 sig_type=std_logic lab=fine}
C {lab_pin.sym} 3940 240 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4180 140 0 0 {name=MBF13 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4200 110 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4160 140 0 0 {name=l208 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 4200 170 0 0 {name=l209 sig_type=std_logic lab=drain_fine13}
C {lab_pin.sym} 4200 140 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4180 240 0 0 {name=MSF13 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4200 210 0 0 {name=l211 sig_type=std_logic lab=drain_fine13}
C {lab_pin.sym} 4160 240 0 0 {name=l212 sig_type=std_logic lab=fine_b13}
C {lab_pin.sym} 4200 270 0 0 {name=l213 sig_type=std_logic lab=fine}
C {lab_pin.sym} 4200 240 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4440 140 0 0 {name=MBF14 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4460 110 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 140 0 0 {name=l216 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 4460 170 0 0 {name=l217 sig_type=std_logic lab=drain_fine14}
C {lab_pin.sym} 4460 140 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4440 240 0 0 {name=MSF14 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4460 210 0 0 {name=l219 sig_type=std_logic lab=drain_fine14}
C {lab_pin.sym} 4420 240 0 0 {name=l220 sig_type=std_logic lab=fine_b14}
C {lab_pin.sym} 4460 270 0 0 {name=l221 sig_type=std_logic lab=fine}
C {lab_pin.sym} 4460 240 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4700 140 0 0 {name=MBD L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4720 110 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4680 140 0 0 {name=l224 sig_type=std_logic lab=bias_fine}
C {lab_pin.sym} 4720 170 0 0 {name=l225 sig_type=std_logic lab=drain_dither}
C {lab_pin.sym} 4720 140 0 0 {name=l226 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4700 240 0 0 {name=MSD L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4720 210 0 0 {name=l227 sig_type=std_logic lab=drain_dither}
C {lab_pin.sym} 4680 240 0 0 {name=l228 sig_type=std_logic lab=dither_b}
C {lab_pin.sym} 4720 270 0 0 {name=l229 sig_type=std_logic lab=fine}
C {lab_pin.sym} 4720 240 0 0 {name=l230 sig_type=std_logic lab=vdd}
T {divider and coarse filter} 0 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 440 0 0 {name=RB L=28.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 20 410 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l232 sig_type=std_logic lab=vi}
C {lab_pin.sym} 0 440 0 0 {name=l233 sig_type=std_logic lab=vss}
T {sets band 0 with R_L} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 560 0 0 {name=RL L=21.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 20 530 0 0 {name=l234 sig_type=std_logic lab=vi}
C {lab_pin.sym} 20 590 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 560 0 0 {name=l236 sig_type=std_logic lab=vss}
T {few kohm for low noise} 60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MCI L=10 W=10 nf=1 mult=26 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 470 0 0 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 500 0 0 {name=l238 sig_type=std_logic lab=vi}
C {lab_pin.sym} 320 530 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 0 {name=l240 sig_type=std_logic lab=vss}
T {C_I, inverted over the vi range} 340 490 0 0 0.2 0.2 {}
C {capa.sym} 600 500 0 0 {name=Cw1 value=50f m=1}
C {lab_pin.sym} 600 470 0 0 {name=l241 sig_type=std_logic lab=vi}
C {lab_pin.sym} 600 530 0 0 {name=l242 sig_type=std_logic lab=vss}
T {wire estimate} 620 490 0 0 0.2 0.2 {}
T {fine filter} 800 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 440 0 0 {name=RF L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 820 410 0 0 {name=l243 sig_type=std_logic lab=fine}
C {lab_pin.sym} 820 470 0 0 {name=l244 sig_type=std_logic lab=vi}
C {lab_pin.sym} 800 440 0 0 {name=l245 sig_type=std_logic lab=vss}
T {stays in series in every gear} 860 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 440 0 0 {name=CF model=cap_mim_m3_1 W=25 L=25 MF=10 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 0 {name=l246 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1100 470 0 0 {name=l247 sig_type=std_logic lab=vss}
T {C_F, 250 ns with R_F} 1140 430 0 0 0.2 0.2 {}
C {capa.sym} 1400 440 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 1400 410 0 0 {name=l248 sig_type=std_logic lab=fine}
C {lab_pin.sym} 1400 470 0 0 {name=l249 sig_type=std_logic lab=vss}
T {wire estimate} 1420 430 0 0 0.2 0.2 {}
T {C_F switches} 1700 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 440 0 0 {name=MCN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 410 0 0 {name=l250 sig_type=std_logic lab=fine}
C {lab_pin.sym} 1680 440 0 0 {name=l251 sig_type=std_logic lab=bypass_n}
C {lab_pin.sym} 1720 470 0 0 {name=l252 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1720 440 0 0 {name=l253 sig_type=std_logic lab=vss}
T {equal halves cancel injection} 1740 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 440 0 0 {name=MCP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 410 0 0 {name=l254 sig_type=std_logic lab=fine}
C {lab_pin.sym} 1880 440 0 0 {name=l255 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1920 470 0 0 {name=l256 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1920 440 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 440 0 0 {name=MHN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 410 0 0 {name=l258 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 2080 440 0 0 {name=l259 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 2120 470 0 0 {name=l260 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2120 440 0 0 {name=l261 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 440 0 0 {name=MHP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 410 0 0 {name=l262 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 2280 440 0 0 {name=l263 sig_type=std_logic lab=bypass_n}
C {lab_pin.sym} 2320 470 0 0 {name=l264 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2320 440 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 440 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 410 0 0 {name=l266 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 440 0 0 {name=l267 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 2520 470 0 0 {name=l268 sig_type=std_logic lab=bypass_n}
C {lab_pin.sym} 2520 440 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 560 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 530 0 0 {name=l270 sig_type=std_logic lab=bypass_n}
C {lab_pin.sym} 2480 560 0 0 {name=l271 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 2520 590 0 0 {name=l272 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 560 0 0 {name=l273 sig_type=std_logic lab=vss}
T {hold buffer} 0 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MO3 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l275 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 830 0 0 {name=l276 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 800 0 0 {name=l277 sig_type=std_logic lab=vdd}
T {lvt keeps the pair saturated at 1.3 V} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=MO4 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 770 0 0 {name=l278 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l279 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 830 0 0 {name=l280 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 320 800 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 920 0 0 {name=MO1 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 890 0 0 {name=l282 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 920 0 0 {name=l283 sig_type=std_logic lab=fine}
C {lab_pin.sym} 20 950 0 0 {name=l284 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 920 0 0 {name=l285 sig_type=std_logic lab=vss}
T {lvt for input range down to 0.75 V} 40 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 920 0 0 {name=MO2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 890 0 0 {name=l286 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 280 920 0 0 {name=l287 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 320 950 0 0 {name=l288 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 920 0 0 {name=l289 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 1040 0 0 {name=MOT L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 170 1010 0 0 {name=l290 sig_type=std_logic lab=tail}
C {lab_pin.sym} 130 1040 0 0 {name=l291 sig_type=std_logic lab=bias_tail}
C {lab_pin.sym} 170 1070 0 0 {name=l292 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 1040 0 0 {name=l293 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MOB L=2 W=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 770 0 0 {name=l294 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l295 sig_type=std_logic lab=bias_coarse}
C {lab_pin.sym} 620 830 0 0 {name=l296 sig_type=std_logic lab=bias_tail}
C {lab_pin.sym} 620 800 0 0 {name=l297 sig_type=std_logic lab=vdd}
T {about 3 uA} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 920 0 0 {name=MON L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 890 0 0 {name=l298 sig_type=std_logic lab=bias_tail}
C {lab_pin.sym} 580 920 0 0 {name=l299 sig_type=std_logic lab=bias_tail}
C {lab_pin.sym} 620 950 0 0 {name=l300 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 920 0 0 {name=l301 sig_type=std_logic lab=vss}
