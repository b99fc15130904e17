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

The capacitors are light, about 1.3 times the capacitance of out and nbp, so beta is 0.21 to 0.40 and the worst
pair reaches 1.85 V only at vc 1.17 V at ss_100C_1v71. The worst pair is always the gate of MN2 against
nbn, the node's own swing, (1 + beta_high + beta_low) vc. The specification holds vc at or below 0.9 V, so the
top band sits at the lower of the stress-limited vc and 0.9 V, where the ring runs at 321.6 MHz at
ss_100C_1v71, short of the 485 MHz that the frequency plan asks for (design notes, two-chain ring core).
400 MHz needs vc above 0.9 V at every corner.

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
     - 7 x 7 (about 0.1 pF)
     - 1.3 times out and nbp, beta about 0.3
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
     - 0.8, 6
     - hold nop low and non at vc while disabled, MUN outweighs MNN in the stage held high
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
     - 0.26 / 0.37
     - 0.28 / 0.38
     - 0.21 / 0.34
   * - Top band, beta_high / beta_low
     - 0.27 / 0.38
     - 0.30 / 0.40
     - 0.22 / 0.35

Enable and start
----------------

While enable is low every stage holds nop low, non at vc, nbp at vc and nbn at ground, so both capacitors
are charged. Stage 0 of chain a holds its output low through MHL and stage 0 of chain b holds its output high
through MHH, the other stages settle as static inverters, so chain a rests at node0 low, node1 high, node2
low, node3 high and node4 low with stage 0 as its only inconsistent stage, and chain b at the inverse levels.

When enable rises, stage 0 of chain b falls through its NMOS side with a full boost. A rise from a static
input is too slow on the pfets, so stage 0 of chain a is kicked high through MHH by kick_b, a pulse of about
1 ns from rkick (res_xhigh_po_0p35, L 3 um), ckick (nfet_01v8, 2 x 2 um) and a NAND on vc. The kick must end
before the first edge comes round, and a kick of 2.7 ns stalled chain a at the typical corner. MUN and MHH
let go two gates after enable (late_enable and preset_gate), so the held-high stage keeps CBN's charge for its
launch. The two chains therefore start with one edge each, in antiphase, but at ss_100C_1v71 the chains drift
apart in the first cycles and settle into antiphase only 30 to 50 ns after enable (figures).

enable_ls converts ring_enable to the vc level. A thick-oxide inverter (nfet_g5v0d10v5 and pfet_g5v0d10v5,
W 1 um, L 0.5 um) gives in_b, and thick-oxide pull-downs MNA (W 1 um) and MNB (W 2 um) drive a cross-coupled
pair of pfet_01v8_lvt (MPA 0.42 um, MPB 8 um, L 0.35 um) on vc. Only the thick-oxide devices see vdd, so the
1.8 V limit binds MPA and MPB alone, whose terminals stay within 0 to vc. Their worst pair read
0.804 V at ff_n40C_1v89 over the start run. MPB is wide so that enable rises within about 1 ns at band 0.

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

C_C stays at 22 x 22 um of cap_mim_m3_1 (about 1 pF). Two chains draw twice the current at the same vc, so
the ring's own resistance on vc is halved and a proportional current step reaches the ring at least as fast
as with one chain.

Figures
-------

.. list-table:: Frequency (MHz) against vc (V), steady cycles 40 to 80 ns after enable, benches/ring_design.sp
   :header-rows: 1

   * - vc
     - tt_027C_1v80
     - ss_100C_1v71
     - ff_n40C_1v89
   * - 0.60
     - stopped
     - 77.0
     - stopped
   * - 0.65
     - stopped
     - stopped
     - stopped
   * - 0.70
     - 145.8
     - 157.3
     - 63.2
   * - 0.75
     - 196.7
     - 198.0
     - 147.4
   * - 0.80
     - 248.6
     - 239.9
     - 219.4
   * - 0.85
     - 300.3
     - 281.1
     - 290.0
   * - 0.90
     - 351.3
     - 321.6
     - 358.4
   * - 0.95
     - 400.9
     - 361.0
     - 424.3
   * - 1.00
     - 449.0
     - 399.3
     - 487.4
   * - 1.05
     - 495.5
     - 436.3
     - 547.7
   * - 1.10
     - aborted
     - 472.1
     - 605.1
   * - 1.15
     - 583.0
     - 506.5
     - 659.5
   * - 1.20
     - 624.1
     - 539.5
     - 711.2
   * - 1.25
     - 663.4
     - 571.2
     - 760.2
   * - 1.30
     - 700.9
     - 601.7
     - 806.8
   * - 1.35
     - 736.9
     - 630.8
     - 851.1

.. list-table:: Ring figures, benches/ring_design.sp, schematic
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_100C_1v71
     - ff_n40C_1v89
   * - vc at the stress limit, worst pair 1.85 V (V)
     - 1.233
     - 1.173
     - 1.334
   * - Top band's vc, the lower of that and 0.9 V (V)
     - 0.900
     - 0.900
     - 0.900
   * - Frequency at the top band (MHz)
     - 351.3
     - 321.6
     - 358.4
   * - Worst pair at the top band, steady (V)
     - 1.455
     - 1.505
     - 1.378
   * - Chain skew there, worst k (ps)
     - 37.2
     - 21.1
     - 51.5
   * - Current from vc there (uA)
     - 680
     - 645
     - 672
   * - vc for 400 MHz (V)
     - 0.949
     - 1.001
     - 0.932
   * - Chain skew at 400 MHz, worst k (ps)
     - 31.2
     - 14.7
     - 45.3
   * - Current from vc at 400 MHz (uA)
     - 820
     - 900
     - 777
   * - Worst pair at 400 MHz, steady (V)
     - 1.515
     - 1.633
     - 1.414
   * - vc for 180 MHz (V)
     - 0.734
     - 0.728
     - 0.773
   * - Lowest vc of the sweep above which every point runs (V)
     - 0.70
     - 0.70
     - 0.70
   * - Band-0 vc, 165 MHz (V)
     - 0.719
     - 0.709
     - 0.762
   * - Time to full swing after enable at band 0 (ns)
     - 16.2
     - 29.1
     - 8.5
   * - Worst pair in the first 50 ns after enable at band 0 (V)
     - 1.405
     - 1.463
     - 1.473
   * - Chain skew at band 0, 40 to 80 ns after enable, worst k (ps)
     - 262
     - 841
     - 115
   * - enable_ls thin-oxide worst pair over the start run (V)
     - 0.763
     - 0.752
     - 0.804

"Runs" means a steady full swing 40 to 80 ns after enable from the operating point, and "aborted" a run that
stopped at its first time point (timestep too small). The skew is node_k's
rising mid-swing crossing minus node_b_k's falling one, averaged over four cycles; it is the same at every k
within 0.1 ps and equals each node's distance from 50% duty.

A 1 us run at ff_n40C_1v89 and vc 0.76 V (band 0, benches/ring_lowend.sp) gives 161.759 MHz, a node swing of
1.2351 V (-0.275 to 0.960 V) and a chain skew of 117.1 ps both from 260 to 340 ns and from 800 ns to 1 us, so
the ring neither fades nor latches and the chains stay in antiphase.

A mismatch sample (tt_027C_1v80 with MC_MM_SWITCH=1, seed 7) runs at 164.8 MHz at vc 0.718 V and reaches
full swing 20.6 ns after enable, with a skew of 189 ps left 40 to 80 ns after enable.

Running the bench
-----------------

The benches need the cells netlisted as subcircuits, which `make design` does::

   mkdir -p $HOME/.xschem
   make design
   ngspice -b benches/ring_design.sp
   ngspice -b benches/ring_lowend.sp

The corner is set by the header on the deck's second line (build/header/tt_027C_1v80.spice, ss_100C_1v71.spice
or ff_n40C_1v89.spice). The design bench sweeps vc, finds the vc where the worst pair of any ring_core device
reaches 1.85 V, the vc for 180 MHz, 400 MHz and band 0 (165 MHz), and then runs the 400 MHz point, the top
band at the lower of that vc and 0.9 V, and the start at band 0. The low-end bench runs 1 us at ff_n40C_1v89
with vc set at the head of its control section. A mismatch sample uses a copy of the header with
MC_MM_SWITCH=1 and its own seed in the .option line. The kit draws the threshold shift of every MOSFET
instance from AGAUSS scaled by its mismatch coefficient over the square root of W L, so one seed gives one
sample of every device.
