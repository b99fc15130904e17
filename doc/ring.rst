Ring core
=========

The oscillator is a ring of five inverting bootstrapped stages (delay_cell) supplied from vc. Each stage
drives its output from two boosted rails, so a node swings from about -0.75 vc to 1.7 vc while every
device sees well under three times vc. The ring core also holds the supply bypass C_C and the vmid divider
against which the phase level shifters compare the nodes. Figures below come from the schematic with
estimated wire loads, benches/ring_design.sp, vc from an ideal source through 10 ohm.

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
     - 1.8 V logic, high to run
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - node0 to node4
     - output
     - stage outputs, each the inverse of the one before, a tenth of a period later
   * - vmid
     - output
     - vc/2 from a decoupled divider, the shifters' reference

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
     - 1.8 V logic, high to run
   * - start
     - input
     - 1.8 V logic, tied to enable in stage 0 and to vdd in the other stages
   * - vc, vdd, vss
     - supply
     - ring supply, logic supply, ground

Stage
-----

The pre-drivers MPP/MNP and MPN/MNN are inverters on vc that drive the bottom plates of CBP and CBN. When
in falls, nop and non rise, nbp is pushed from vc towards 2 vc and MP2 pulls out up to it. When in rises,
nop and non fall, nbn is pushed from ground towards -vc and MN2 pulls out down to it. MP1 restores nbp to vc
while out is low, and MN1 restores nbn to ground while out is high. MP1 and MP2 sit in an n-well on nbp.
MN1, MN2 and MHU sit in an isolated p-well, in a deep n-well on vdd, tied to nbn.

.. list-table:: Sizes (L = 0.15 um unless stated)
   :header-rows: 1

   * - Device
     - Type
     - W (um)
   * - MPP, MPN
     - pfet_01v8
     - 8.07, 8
   * - MNP, MNN
     - nfet_01v8_lvt
     - 2, 3.09
   * - MP1, MP2
     - pfet_01v8
     - 4, 3.64
   * - MN2, MN1
     - nfet_01v8_lvt
     - 1.9, 3
   * - CBP, CBN
     - cap_mim_m3_1
     - 20 x 20 (0.8 pF)
   * - MQP, MUN
     - nfet_01v8
     - 1, 1
   * - MPE, MNE and MPT, MNT
     - pfet_01v8, nfet_01v8
     - 0.42, 2
   * - MHU
     - nfet_01v8
     - 1, L = 0.5
   * - MK1, MK2
     - nfet_01v8
     - 2, 2
   * - RD
     - res_xhigh_po_0p35
     - L = 8
   * - MPS, MNS and MPR, MNR
     - pfet_01v8, nfet_01v8
     - 0.42, 1 and 0.42, 0.84
   * - MCE, MCH, MCS, MCR and MCL
     - nfet_01v8 gate capacitors
     - 2 x 2 and 1 x 1

Enable and start
----------------

The ring has a stable dc point, so it is started by enable and never by a vc ramp. While enable is low,
every stage holds nop low (MQP) and non at vc (MUN), so both bootstrap capacitors of every stage stay
charged to vc with nbp at vc and nbn at ground. Stage 0, whose start input follows enable, also holds its
output at vc through MHU. The other stages settle as static inverters, so the ring rests at
node0 high, node1 low, node2 high, node3 low and node4 high, with stage 0 as the only inconsistent stage.

Static levels on vc cannot switch the pre-drivers quickly, because the PMOS threshold is close to vc at the
low end. When enable rises, MHU lets go first, and once hstart has fallen MK1 and MK2 pull non of stage 0
low until rc, delayed through RD and MCS, crosses the threshold of MPS (about 1 ns). Stage 0 therefore
launches a single boosted falling edge, and every following stage finds its capacitors charged for its
first transition. In stages 1 to 4, start is tied to vdd, which keeps MHU, MK1 and MK2 off with the same
load on out and non as in stage 0.

The first cycles after enable are boosted harder than steady cycles, because every capacitor starts fully
charged. The sequencer must raise enable with vi at band 0: started at vc 0.75 V the worst pair reaches
2.17 to 2.20 V in the first 20 ns, against about 1.72 V when started at 0.58 V.

vmid and bypass
---------------

vmid is taken from two res_xhigh_po_0p35 resistors of 30 um (about 170 kohm each), which draw about 2.2 uA
at vc 0.75 V, and is decoupled by 1.25 pF of cap_mim_m3_1. C_C is kept at 22 x 22 um (about 1 pF), so a
proportional current step still reaches the ring within 2 ns.

Figures
-------

Each node carries a pfet_01v8 gate of W = 2 um, L = 0.15 um with its source on a 1 V tail (about 3.5 fF)
and 5 fF of wire, in place of one phase level shifter input. The deck runs without signoff's .spiceinit,
and the design notes (Behavioural model) record the ring 1.3% faster there than under ngbehavior=hsa.

.. list-table:: Frequency (MHz) against vc (V), steady cycles 60 to 120 ns after enable
   :header-rows: 1

   * - vc
     - tt_027C_1v80
     - ss_100C_1v71
     - ff_n40C_1v89
   * - 0.50
     - 72.1
     - 102.3
     - stopped
   * - 0.55
     - 132.9
     - 150.1
     - below 60 or stopped
   * - 0.60
     - 199.1
     - 199.8
     - 144.0
   * - 0.65
     - 264.2
     - 248.7
     - 249.5
   * - 0.70
     - 325.8
     - 296.0
     - 340.2
   * - 0.75
     - 383.5
     - 341.0
     - 420.7
   * - 0.80
     - 437.2
     - 383.5
     - 492.5
   * - 0.85
     - 487.0
     - 423.6
     - 557.0
   * - 0.90
     - 533.2
     - 461.2
     - 614.9

.. list-table:: Ring figures, benches/ring_design.sp, schematic
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_100C_1v71
     - ff_n40C_1v89
   * - Frequency at vc 0.735 V (MHz, interpolated)
     - 366.2
     - 327.5
     - 396.6
   * - vc for 180 MHz (V)
     - 0.586
     - 0.580
     - 0.617
   * - vc for 420 MHz (V)
     - 0.784
     - 0.846
     - 0.750
   * - vc for 400 MHz (V)
     - 0.765
     - 0.821
     - 0.737
   * - Duty at 400 MHz, every node (%)
     - 48.71
     - 49.00
     - 48.39
   * - Current from vc at 400 MHz (uA)
     - 589
     - 651
     - 544
   * - Worst pair at vc 0.75 V, steady, bootstrapped devices (V)
     - 1.829
     - 1.833
     - 1.812
   * - Worst pair at vc 0.765 V and vdd 1.89 V, steady, bootstrapped devices (V), design runs
     - 1.861
     - 1.865
     - 1.845
   * - Worst pair in the first 50 ns after enable at vc 0.58 V, bootstrapped devices (V)
     - 1.713
     - 1.722
     - 1.701
   * - Time to full swing after enable at vc 0.58 V (ns)
     - 4.8
     - 4.8
     - 6.6

The worst pair of the bootstrapped devices is always the gate of MN2 against nbn, about 2.44 vc. The top
band's vc is taken as 0.75 V, so that vref 2% high (0.765 V) still leaves 25 mV at the slow corner. There
the ring runs at 341 MHz, and 420 MHz would need vc 0.846 V, where the worst pair is about 2.06 V. The logic
devices of the enable path see vdd itself, and their outputs are kicked 2 mV beyond the rails by the ring's
swing under MHU, MQP and MUN in steady cycles and by up to 25 mV at the enable edge (run under MPR), so the
whole cell reads 1.892 V steady and 1.915 V at the start at 1.89 V.

A mismatch sample (ff_n40C_1v89 with MC_MM_SWITCH=1, seed 7) reaches full swing 7.0 ns after enable at
vc 0.58 V, runs at 419.7 MHz at 0.75 V, and its duty at 400 MHz spreads from 47.93% to 48.81% over the five
nodes.

Running the bench
-----------------

The bench needs the cell netlisted as a subcircuit::

   mkdir -p $HOME/.xschem
   xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile xschem/xschemrc \
       -o build/netlist -N delay_cell.sub.spice xschem/delay_cell.sch
   ngspice -b benches/ring_design.sp

The corner is set by the header on the deck's second line (build/header/tt_027C_1v80.spice,
ss_100C_1v71.spice or ff_n40C_1v89.spice), and the top band's vc and the start vc by vtop and vstart at the
head of the control section. A mismatch sample uses a copy of the header with MC_MM_SWITCH=1 and its own
seed in the .option line. The kit draws the threshold shift of every MOSFET instance from AGAUSS scaled by
its mismatch coefficient over the square root of W L, so one seed gives one sample of every device.
