.subckt ring_core vc vdd vss node0 node1 node2 node3 node4 node_b0 node_b1 node_b2 node_b3 node_b4

* five stages
x0 node4 node0 vc vdd vss vnw delay_cell
x1 node0 node1 vc vdd vss vnw delay_cell
x2 node1 node2 vc vdd vss vnw delay_cell
x3 node2 node3 vc vdd vss vnw delay_cell
x4 node3 node4 vc vdd vss vnw delay_cell

* complement taps
* minimum devices, the same on every node, so each node carries the same load
* the pmos well is tied to vc because its gate swings from -vc to 2vc
xmtp0 node_b0 node0 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xmtn0 node_b0 node0 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xmtp1 node_b1 node1 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xmtn1 node_b1 node1 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xmtp2 node_b2 node2 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xmtn2 node_b2 node2 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xmtp3 node_b3 node3 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xmtn3 node_b3 node3 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xmtp4 node_b4 node4 vc vc sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1
xmtn4 node_b4 node4 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 m=1

* supply bypass
* about 1 pf only, so a proportional current step still moves vc within 2 ns
xcc vc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1

* n-well bias
* 2 kohm/sq poly, 5.4 um over 12 um sets vnw at 0.69 vdd with 12 to 17 ua
xrtop vdd vnw vss sky130_fd_pr__res_xhigh_po_0p35 l=5.4 mult=1 m=1
xrbottom vnw vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12 mult=1 m=1
* 0.8 pf holds vnw against the well current of the precharge devices
xcnw vnw vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1

.ends ring_core
