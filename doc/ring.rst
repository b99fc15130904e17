Ring core
=========

The oscillator is two rings of five inverting bootstrapped stages (delay_cell), chain a on node0 to node4
and chain b on node_b0 to node_b4, supplied from vc. Each stage drives its output from two boosted rails, so
a node swings from about -beta vc to (1 + beta) vc. The chains run in antiphase, held there by weak
cross-coupled pairs between the pre-driver outputs of each stage's two cells, and every phase is taken at a
crossing of node_k and node_b_k. The ring core also holds the launch kick and the supply bypass C_C. Every
device in it sees only nets that swing within the node swing, so its stress follows vc. The enable arrives
at the vc level from enable_ls, which sits outside. Figures below come from the schematic with the
floorplan's wire loads and two phase_ls stand-ins on every node, benches/ring_design.sp and
benches/ring_lowend.sp, vc from an ideal source through 10 ohm.

Ports
-----

.. list-table:: ring_core
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vc
     - supply
     - ring supply from the follower
   * - enable
     - input
     - 0 to vc from enable_ls, high to run
   * - vdd, vss
     - supply
     - 1.8 V supply (deep n-well bias only) and ground
   * - node0 to node4
     - output
     - chain a, each node the inverse of the one before, a tenth of a period later
   * - node_b0 to node_b4
     - output
     - chain b, node_b_k the inverse of node_k

.. list-table:: delay_cell
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in, out
     - input, output
     - stage input and output, boosted swing
   * - enable
     - input
     - 0 to vc, low holds the pre-drivers neutral and both capacitors charged
   * - start
     - input
     - 0 to vc, low holds out low (enable in stage 0 of chain a, vc elsewhere)
   * - preset
     - input
     - 0 to vc, low holds out high (enable in stage 0 of chain b, kick_b in stage 0 of chain a, vc elsewhere)
   * - nop, non
     - output
     - pre-driver outputs (0 to vc), the bottom plates of CBP and CBN, for the couplers
   * - vc, vdd, vss
     - supply
     - ring supply, deep n-well bias, ground

.. list-table:: enable_ls
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in
     - input
     - 1.8 V logic (ring_enable), high to run
   * - out
     - output
     - 0 to vc, to ring_core's enable
   * - vc, vdd, vss
     - supply
     - ring supply, 1.8 V supply, ground

Stage
-----

The pre-drivers MPP/MNP and MPN/MNN are inverters on vc that drive the bottom plates of CBP and CBN. When
in falls, nop and non rise, nbp is pushed above vc and MP2 pulls out up to it. When in rises, nop and non
fall, nbn is pushed below ground and MN2 pulls out down to it. MP1 restores nbp to vc while out is low, and
MN1 restores nbn to ground while out is high, each in series with the pre-driver that holds the capacitor's
bottom plate. MN1, MN2 and every NMOS whose terminals reach nbn sit in an isolated p-well, in a deep n-well on
vdd, tied to nbn. MP1, MP2 and every PMOS on nbp sit in an n-well tied to nbp.

The capacitors, about 2.5 times the capacitance of out and nbp, give beta_high of 0.39 to 0.44 and beta_low
of about 0.59 at vc 0.9 V. The worst pair is always the gate of MN2 against nbn, the node's own swing,
(1 + beta_high + beta_low) vc, and it reaches 1.85 V at vc 0.933 to 0.970 V, just above the 0.9 V that the
specification allows on vc. The top band therefore sits at vc 0.9 V, where the ring runs at 360.8 MHz at
ss_100C_1v71, short of the 485 MHz that the frequency plan asks for (design notes, two-chain ring core).
400 MHz needs vc 0.884 V at tt_027C_1v80, 0.955 V at ss_100C_1v71 and 0.841 V at ff_n40C_1v89.

.. list-table:: delay_cell sizes (L = 0.15 um unless stated)
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - Reason
   * - MPP
     - pfet_01v8
     - 5.1
     - pushes CBP, short because its gate swings below ground
   * - MNP
     - nfet_01v8_lvt
     - 1
     - returns nop and, with MP1, restores CBP
   * - MPN
     - pfet_01v8_lvt, L 0.35
     - 3
     - restores CBN with MN1 within a half period at -40 C and band 0 (design notes, two-chain ring core)
   * - MNN
     - nfet_01v8_lvt
     - 1.8
     - pushes CBN
   * - CBP, CBN
     - cap_mim_m3_1
     - 11 x 11 (about 0.25 pF)
     - 2.5 times out and nbp, so that the worst pair fills 1.85 V near vc 0.9 V
   * - MP1, MP2
     - pfet_01v8
     - 1.45, 3.7
     - restore of CBP, rise driver
   * - MN2, MN1
     - nfet_01v8_lvt
     - 1.5, 1.85
     - fall driver, restore of CBN
   * - MQP, MUN
     - nfet_01v8_lvt, pfet_01v8_lvt (L 0.35)
     - 3, 6
     - hold nop low and non at vc while disabled, MQP outweighs MPP and MUN outweighs MNN at a static input
   * - MHL, MHH
     - nfet_01v8_lvt, pfet_01v8_lvt (L 0.35)
     - 0.42, 2
     - hold out low or high while disabled, MHH also carries the kick
   * - MHN, MHB
     - nfet_01v8_lvt, pfet_01v8_lvt (L 0.35)
     - 0.42
     - hold nbn at ground and nbp at vc while disabled
   * - MG1 to MG8, MS1 to MS6
     - lvt, pfets at L 0.35
     - 0.42 (MS5 2)
     - hold gates on vc, nbn and nbp, so that every hold device is off while running

Coupling and beta
-----------------

Each stage k has two cross-coupled inverters, one between nop of its chain a cell and nop of its chain b cell
and one between the two non, each of an nfet_01v8_lvt of W 0.42 um and a pfet_01v8_lvt of W 1 um, L 0.35 um
on vc, about a quarter to a third of the pre-driver they load. These nets swing 0 to vc, so the couplers never
conduct against a boosted node, and no coupler sits on the boosted side. With the couplers in, beta read from
node0's swing (beta_high from its top, beta_low from its bottom) is:

.. list-table:: beta with the couplers in, benches/ring_design.sp
   :header-rows: 1

   * - Point
     - tt_027C_1v80
     - ss_100C_1v71
     - ff_n40C_1v89
   * - 400 MHz, beta_high / beta_low
     - 0.43 / 0.60
     - 0.43 / 0.58
     - 0.41 / 0.61
   * - Top band, beta_high / beta_low
     - 0.43 / 0.59
     - 0.44 / 0.59
     - 0.39 / 0.59

Enable and start
----------------

While enable is low every stage holds nop low, non at vc, nbp at vc and nbn at ground, so both capacitors
are charged. MQP and MUN must outweigh the pre-driver that a static input turns on (MPP or MNN), because a
stage whose capacitor is empty at enable gives an unboosted edge, and at band 0 an unboosted edge stalls the
next stage for many nanoseconds. Stage 0 of chain b holds its output high through MHH, and chain b rests at
node_b0 high, node_b1 low, node_b2 high, node_b3 low and node_b4 high. Stage 0 of chain a holds its output
low through MHL, which at band 0 holds node0 only at about 0.38 V against MP2, so chain a rests near its trip
point. This does no harm while every CBP is charged.

When enable rises, stage 0 of chain b falls through its NMOS side with a full boost. In stage 0 of chain a,
MQP lets go of nop, MPP pushes nbp to about 0.86 V (ss_100C_1v71, vc 0.635 V) and MP2 lifts node0 on that
boosted rail. The held-low stage is also kicked high through MHH by kick_b, a pulse of about 1 ns from
rkick (res_xhigh_po_0p35, L 3 um), ckick (nfet_01v8, 2 x 2 um) and a NAND on vc. The kick must end before
the first edge comes round, and a kick of 2.7 ns stalled chain a at the typical corner. MUN and MHH
let go two gates after enable (late_enable and preset_gate), so the held-high stage keeps CBN's charge for its
launch. At band 0 at ss_100C_1v71 the kick is too shallow to pass preset_gate, and the launch of chain a
rests on CBP alone. The two chains start with one edge each, in antiphase, and reach full swing within 10.4 ns
of enable at band 0 at every corner (figures).

enable_ls converts ring_enable to the vc level. A thick-oxide inverter (nfet_g5v0d10v5 and pfet_g5v0d10v5,
W 1 um, L 0.5 um) gives in_b, and thick-oxide pull-downs MNA (W 1 um) and MNB (W 2 um) drive a cross-coupled
pair of pfet_01v8_lvt (MPA 0.42 um, MPB 8 um, L 0.35 um) on vc. Only the thick-oxide devices see vdd, so the
1.8 V limit binds MPA and MPB alone, whose terminals stay within 0 to vc. Their worst pair read
0.697 V at ff_n40C_1v89 over the start runs. MPB is wide so that enable rises within about 1 ns at band 0.

Floorplan and wire loads
------------------------

A cell is about 18 um wide and 10 um tall with CBP and CBN side by side over its devices. Chain a fills the
top row and chain b the bottom row, mirrored about the channel between them, which holds each stage's two
couplers and its two phase_ls cells. The stages are placed in the order 0, 4, 1, 3, 2, so no hop is longer
than two pitches, and the one-pitch hops (node2 and node4) carry an 18 um dogleg, so every node and its
complement have the same length, the same neighbours and the same load::

   x (um)   0        18       36       54       72       90
            +--------+--------+--------+--------+--------+
   row a    |   a0   |   a4   |   a1   |   a3   |   a2   |   CBP, CBN over each cell
            +--------+--------+--------+--------+--------+
              ====== node tracks, met2, two pitches each ======
   channel  | c0  p0 | c4  p4 | c1  p1 | c3  p3 | c2  p2 |   couplers c, phase_ls pair p
              ====== node_b tracks, met2, mirrored ============
            +--------+--------+--------+--------+--------+
   row b    |   b0   |   b4   |   b1   |   b3   |   b2   |
            +--------+--------+--------+--------+--------+

Each node runs 36 um along its track plus a 6 um spur between the inputs of its phase_ls pair (42 um of
met2, 0.14 um wide), with met1 drops of 6 um at the driving cell, 6 um at the receiving cell, 10 um to the
phase_ls pair and 8 um inside the receiving cell to its six gates (30 um of met1). The capacitance per length
of a minimum-width wire is its width times the area capacitance plus two edges, from the kit's technology LEF
of sky130_fd_sc_hd, nominal corner, layer sections: 84.75 aF/um for met1 (25.78e-6 pF/um^2 and 40.57e-6
pF/um) and 77.89 aF/um for met2 (16.94e-6 pF/um^2 and 37.76e-6 pF/um).

.. list-table:: Wire loads in spice/ring_core.spice
   :header-rows: 1

   * - Net
     - Route
     - Capacitance (fF)
   * - node0 to node4, node_b0 to node_b4
     - 42 um met2, 30 um met1
     - 5.81 each
   * - nop and non of every cell, to its coupler
     - 16 um met1
     - 1.36 each
   * - enable
     - 230 um met2 along both rows
     - 17.9

Inside the cell nop and non carry 1 fF and nbp and nbn 2 fF for their routes to the capacitors.

C_C is 38 x 38 um of cap_mim_m3_1 (about 3 pF), so the two chains' edges ripple vc by about a millivolt, and
with the follower's 70 ohm a proportional step still reaches the ring within 1 ns.

Figures
-------

.. list-table:: Frequency (MHz) against vc (V), steady cycles 40 to 80 ns after enable, benches/ring_design.sp
   :header-rows: 1

   * - vc
     - tt_027C_1v80
     - ss_100C_1v71
     - ff_n40C_1v89
   * - 0.60
     - 124.5
     - 120.6
     - 98.0
   * - 0.65
     - 173.0
     - 164.3
     - 159.2
   * - 0.70
     - 222.2
     - 204.9
     - 223.2
   * - 0.75
     - 271.7
     - 245.1
     - 287.5
   * - 0.80
     - 320.7
     - 284.7
     - 350.6
   * - 0.85
     - 368.6
     - 323.3
     - 411.5
   * - 0.90
     - 414.7
     - 360.8
     - 469.7
   * - 0.95
     - 459.0
     - 396.8
     - 525.0
   * - 1.00
     - 501.3
     - 431.3
     - 577.3
   * - 1.05
     - 541.6
     - 464.3
     - 626.8
   * - 1.10
     - aborted
     - 495.7
     - 673.3
   * - 1.15
     - 615.9
     - 525.6
     - 717.1
   * - 1.20
     - 650.1
     - 554.0
     - 758.3
   * - 1.25
     - 682.5
     - 580.9
     - 797.0
   * - 1.30
     - 713.0
     - 606.4
     - 833.3
   * - 1.35
     - 741.8
     - 630.5
     - 867.6

.. list-table:: Ring figures, benches/ring_design.sp, schematic
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_100C_1v71
     - ff_n40C_1v89
   * - vc at the stress limit, worst pair 1.85 V (V)
     - 0.942
     - 0.933
     - 0.970
   * - Top band's vc, the lower of that and 0.9 V (V)
     - 0.900
     - 0.900
     - 0.900
   * - Frequency at the top band (MHz)
     - 414.7
     - 360.8
     - 469.7
   * - Worst pair at the top band, steady (V)
     - 1.784
     - 1.797
     - 1.747
   * - Chain skew there, worst k (ps)
     - 28.4
     - 16.8
     - 35.8
   * - Current from vc there (uA)
     - 974
     - 858
     - 1086
   * - vc for 400 MHz (V)
     - 0.884
     - 0.955
     - 0.841
   * - Chain skew at 400 MHz, worst k (ps)
     - 30.0
     - 14.0
     - 44.3
   * - Current from vc at 400 MHz (uA)
     - 922
     - 1015
     - 859
   * - Worst pair at 400 MHz, steady (V)
     - 1.760
     - 1.884
     - 1.660
   * - vc for 180 MHz (V)
     - 0.657
     - 0.669
     - 0.666
   * - Time to full swing after enable at vc 0.635 V (ns)
     - 8.0
     - 10.4
     - 8.5
   * - Time to full swing after enable at vc 0.65 V (ns)
     - 7.0
     - 9.0
     - 7.2
   * - Frequency at vc 0.635 V (MHz)
     - 158.4
     - 152.0
     - 140.4
   * - Frequency at vc 0.65 V (MHz)
     - 173.0
     - 164.3
     - 159.2
   * - Worst pair in the first 50 ns after enable, vc 0.635 / 0.65 V (V)
     - 1.594 / 1.616
     - 1.690 / 1.724
     - 1.564 / 1.581
   * - Chain skew 40 to 80 ns after enable, vc 0.635 / 0.65 V, worst k (ps)
     - 106 / 82
     - -186 / -80
     - 132 / 113
   * - enable_ls thin-oxide worst pair over the start runs (V)
     - 0.696
     - 0.694
     - 0.697

"Runs" means a steady full swing 40 to 80 ns after enable from the operating point, and "aborted" a run that
stopped at its first time point (timestep too small). The skew is node_k's
rising mid-swing crossing minus node_b_k's falling one, averaged over four cycles; it is the same at every k
within 0.1 ps and equals each node's distance from 50% duty.

A 1 us run at ff_n40C_1v89 and vc 0.635 V (band 0, benches/ring_lowend.sp) gives 140.368 MHz, a node swing of
1.3824 V (-0.435 to 0.948 V) and a chain skew of 123.7 ps both from 260 to 340 ns and from 800 ns to 1 us, so
the ring neither fades nor latches and the chains stay in antiphase.

A mismatch sample (tt_027C_1v80 with MC_MM_SWITCH=1, seed 7) reaches full swing 8.8 ns after enable at vc
0.635 V and 7.6 ns at 0.65 V, with a skew of 264 and 163 ps left 40 to 80 ns after enable. It runs at 415.4
MHz at vc 0.9 V with a worst pair of 1.797 V and a chain skew of 35.3 ps there.

Running the bench
-----------------

The benches need the cells netlisted as subcircuits, which `make design` does::

   mkdir -p $HOME/.xschem
   make design
   ngspice -b benches/ring_design.sp
   ngspice -b benches/ring_lowend.sp

The corner is set by the header on the deck's second line (build/header/tt_027C_1v80.spice, ss_100C_1v71.spice
or ff_n40C_1v89.spice). The design bench sweeps vc, finds the vc where the worst pair of any ring_core device
reaches 1.85 V and the vc for 180 MHz and 400 MHz, and then runs the 400 MHz point, the top band at the lower
of that vc and 0.9 V, and the start at vc 0.635 V (band 0 of the tuning network) and 0.65 V. The low-end
bench runs 1 us at ff_n40C_1v89 with vc set at the head of its control section. A mismatch sample uses a copy of the header with
MC_MM_SWITCH=1 and its own seed in the .option line. The kit draws the threshold shift of every MOSFET
instance from AGAUSS scaled by its mismatch coefficient over the square root of W L, so one seed gives one
sample of every device.
