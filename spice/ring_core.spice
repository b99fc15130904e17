.subckt ring_core vc enable vdd vss node0 node1 node2 node3 node4 node_b0 node_b1 node_b2 node_b3 node_b4

* chain a
* stage 0 holds its output low while enable is low, so the chain rests with one inconsistent stage
* at launch the kick pulls it high, because a rise from a static input is too slow on the pfets
xa0 node4 node0 enable enable kick_b nop_a0 non_a0 vc vdd vss delay_cell
xa1 node0 node1 enable vc vc nop_a1 non_a1 vc vdd vss delay_cell
xa2 node1 node2 enable vc vc nop_a2 non_a2 vc vdd vss delay_cell
xa3 node2 node3 enable vc vc nop_a3 non_a3 vc vdd vss delay_cell
xa4 node3 node4 enable vc vc nop_a4 non_a4 vc vdd vss delay_cell

* chain b
* stage 0 holds its output high while enable is low, the inverse of chain a
xb0 node_b4 node_b0 enable vc enable nop_b0 non_b0 vc vdd vss delay_cell
xb1 node_b0 node_b1 enable vc vc nop_b1 non_b1 vc vdd vss delay_cell
xb2 node_b1 node_b2 enable vc vc nop_b2 non_b2 vc vdd vss delay_cell
xb3 node_b2 node_b3 enable vc vc nop_b3 non_b3 vc vdd vss delay_cell
xb4 node_b3 node_b4 enable vc vc nop_b4 non_b4 vc vdd vss delay_cell

* cross-coupled pairs on the pre-driver outputs
* a coupler on the ring nodes would conduct backwards while they are boosted and drain the bootstrap charge
xcn_nop0a nop_a0 nop_b0 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcn_nop0b nop_b0 nop_a0 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcp_nop0a nop_a0 nop_b0 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcp_nop0b nop_b0 nop_a0 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcn_non0a non_a0 non_b0 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcn_non0b non_b0 non_a0 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcp_non0a non_a0 non_b0 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcp_non0b non_b0 non_a0 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcn_nop1a nop_a1 nop_b1 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcn_nop1b nop_b1 nop_a1 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcp_nop1a nop_a1 nop_b1 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcp_nop1b nop_b1 nop_a1 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcn_non1a non_a1 non_b1 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcn_non1b non_b1 non_a1 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcp_non1a non_a1 non_b1 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcp_non1b non_b1 non_a1 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcn_nop2a nop_a2 nop_b2 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcn_nop2b nop_b2 nop_a2 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcp_nop2a nop_a2 nop_b2 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcp_nop2b nop_b2 nop_a2 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcn_non2a non_a2 non_b2 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcn_non2b non_b2 non_a2 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcp_non2a non_a2 non_b2 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcp_non2b non_b2 non_a2 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcn_nop3a nop_a3 nop_b3 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcn_nop3b nop_b3 nop_a3 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcp_nop3a nop_a3 nop_b3 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcp_nop3b nop_b3 nop_a3 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcn_non3a non_a3 non_b3 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcn_non3b non_b3 non_a3 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcp_non3a non_a3 non_b3 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcp_non3b non_b3 non_a3 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcn_nop4a nop_a4 nop_b4 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcn_nop4b nop_b4 nop_a4 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcp_nop4a nop_a4 nop_b4 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcp_nop4b nop_b4 nop_a4 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcn_non4a non_a4 non_b4 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcn_non4b non_b4 non_a4 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xcp_non4a non_a4 non_b4 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xcp_non4b non_b4 non_a4 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1

* launch kick
* kick_b is low for about 1 ns after enable rises, set by rkick and ckick
* a kick still on when the first edge comes round charges nbn of stage 0 and stalls chain a, so it must end within one traversal
xrkick enable late vss sky130_fd_pr__res_xhigh_po_0p35 l=3 mult=1 m=1
xckick vss late vss vss sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xmlate1 late_b late vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xmlate2 late_b late vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xmkick1 kick_b enable vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xmkick2 kick_b late_b vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xmkick3 kick_b enable kick_mid vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 m=1
xmkick4 kick_mid late_b vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 m=1

* supply bypass
* about 3 pf, so the two chains' edges ripple vc by about a millivolt; with the follower's 70 ohm a proportional step still
* reaches the ring within 1 ns
xcc vc vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 mf=1 m=1

* floorplan wire loads
* ring nodes: 42 um of met2 and 30 um of met1, 5.81 ff
cw_node0 node0 vss 5.81f
cw_node1 node1 vss 5.81f
cw_node2 node2 vss 5.81f
cw_node3 node3 vss 5.81f
cw_node4 node4 vss 5.81f
cw_node_b0 node_b0 vss 5.81f
cw_node_b1 node_b1 vss 5.81f
cw_node_b2 node_b2 vss 5.81f
cw_node_b3 node_b3 vss 5.81f
cw_node_b4 node_b4 vss 5.81f
* pre-driver outputs to the couplers: 16 um of met1, 1.36 ff
cw_nop_a0 nop_a0 vss 1.36f
cw_nop_b0 nop_b0 vss 1.36f
cw_non_a0 non_a0 vss 1.36f
cw_non_b0 non_b0 vss 1.36f
cw_nop_a1 nop_a1 vss 1.36f
cw_nop_b1 nop_b1 vss 1.36f
cw_non_a1 non_a1 vss 1.36f
cw_non_b1 non_b1 vss 1.36f
cw_nop_a2 nop_a2 vss 1.36f
cw_nop_b2 nop_b2 vss 1.36f
cw_non_a2 non_a2 vss 1.36f
cw_non_b2 non_b2 vss 1.36f
cw_nop_a3 nop_a3 vss 1.36f
cw_nop_b3 nop_b3 vss 1.36f
cw_non_a3 non_a3 vss 1.36f
cw_non_b3 non_b3 vss 1.36f
cw_nop_a4 nop_a4 vss 1.36f
cw_nop_b4 nop_b4 vss 1.36f
cw_non_a4 non_a4 vss 1.36f
cw_non_b4 non_b4 vss 1.36f
* enable: 230 um of met2 along both rows, 17.9 ff
cw_enable enable vss 17.9f

.ends ring_core
