.subckt ring_phases vc enable vdd vss phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9

* the enable reaches the ring at vc level, so that every device of ring_core sees a stress that follows vc
xenable_ls enable enable_vc vc vdd vss enable_ls
xring vc enable_vc vdd vss node0 node1 node2 node3 node4 node_b0 node_b1 node_b2 node_b3 node_b4 ring_core

* phase j rises at j tenths of a period, at a crossing of node k and its complement
* node k rises at k tenths for even k and falls there for odd k
xphase_ls0 node0 node_b0 phase0 vc vdd vss phase_ls
xphase_ls1 node_b1 node1 phase1 vc vdd vss phase_ls
xphase_ls2 node2 node_b2 phase2 vc vdd vss phase_ls
xphase_ls3 node_b3 node3 phase3 vc vdd vss phase_ls
xphase_ls4 node4 node_b4 phase4 vc vdd vss phase_ls
xphase_ls5 node_b0 node0 phase5 vc vdd vss phase_ls
xphase_ls6 node1 node_b1 phase6 vc vdd vss phase_ls
xphase_ls7 node_b2 node2 phase7 vc vdd vss phase_ls
xphase_ls8 node3 node_b3 phase8 vc vdd vss phase_ls
xphase_ls9 node_b4 node4 phase9 vc vdd vss phase_ls

* phase wires
* every phase runs 100 um of met2 (0.3 um wide) from its cell to the divider or to its dummy, which sits at
* the divider's distance so that the ten loads match: 0.3 x 16.94 + 2 x 37.76 = 80.6 aF/um
cwire_phase0 phase0 vss 8.1f
cwire_phase1 phase1 vss 8.1f
cwire_phase2 phase2 vss 8.1f
cwire_phase3 phase3 vss 8.1f
cwire_phase4 phase4 vss 8.1f
cwire_phase5 phase5 vss 8.1f
cwire_phase6 phase6 vss 8.1f
cwire_phase7 phase7 vss 8.1f
cwire_phase8 phase8 vss 8.1f
cwire_phase9 phase9 vss 8.1f

.ends ring_phases
