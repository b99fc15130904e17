.subckt ring_core vc enable vdd vss node0 node1 node2 node3 node4 vmid

* five stages
* only stage 0 gets enable on its start input, so it alone holds its output high and launches the first edge
x0 node4 node0 enable enable vc vdd vss delay_cell
x1 node0 node1 enable vdd vc vdd vss delay_cell
x2 node1 node2 enable vdd vc vdd vss delay_cell
x3 node2 node3 enable vdd vc vdd vss delay_cell
x4 node3 node4 enable vdd vc vdd vss delay_cell

* supply bypass
* about 1 pf only, so a proportional current step still moves vc within 2 ns
xcc vc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1

* vmid divider
* 2 kohm/sq poly, 30 um a side, draws about 2 ua at vc 0.8 v
xrtop vc vmid vss sky130_fd_pr__res_xhigh_po_0p35 l=30 mult=1 m=1
xrbottom vmid vss vss sky130_fd_pr__res_xhigh_po_0p35 l=30 mult=1 m=1
* 1.25 pf holds vmid against the kickback of the five shifter inputs
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mf=1 m=1

.ends ring_core
