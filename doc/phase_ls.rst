Phase level shifter
===================

phase_ls turns one ring node into a pair of complementary 1.8 V clocks. A PMOS differential pair compares the
ring node (in) with vmid, half of vc, and steers its tail current into two NMOS diodes. Each diode current is
copied twice. The true node is pulled down by a copy of the in side and pulled up, through a PMOS mirror, by a
copy of the vmid side. The complement node is the mirror image, so both outputs come from one decision through
paths of equal stage count and edge sense, and no complement tap loads the ring. Two inverters bring each node
to its output. The phases are taken on rising edges only, so a rising ring node gives its phase at out and a
falling ring node gives its phase at out_b.

The input pair is standard-threshold PMOS with its well on the tail. The tail follows the ring node down to
about 1.07 V while the node sits at -0.73 vc, which keeps the gate within 1.67 V of every other terminal. The
diodes, the copies and the PMOS mirrors are low-threshold devices, because the standard PMOS needs about
1.1 V of gate drive at these currents and leaves the mirror nodes too slow. A small bleed current from the
bias keeps each diode near threshold while its side is off. The vc port is not used inside the cell.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Dir
     - Function
   * - in
     - in
     - ring node, swinging from about -0.73 vc to 1.73 vc
   * - vmid
     - in
     - vc / 2 from the decoupled divider in ring_core
   * - out
     - out
     - rises when in rises through vmid
   * - out_b
     - out
     - rises when in falls through vmid
   * - vc
     - in
     - not connected inside the cell
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - Devices
     - Size (W / L, um)
     - Reason
   * - R1, M1
     - res_xhigh_po_0p35 12 um, pfet 1 / 0.5
     - about 10 uA of bias from the supply
   * - M2
     - pfet 6 / 0.25
     - tail of about 120 uA, short so that its drain adds little to the tail node, which must follow the node's
       7 mV/ps rise
   * - M3, M4
     - pfet 2 / 0.15
     - input pair, 10.7 mV of threshold spread each by the kit's matching constant, against its load on the ring
   * - M5, M6
     - nfet_01v8_lvt 1.5 / 0.15
     - diodes low enough to leave the tail source its headroom at 1.71 V
   * - M7, M8
     - pfet 1 / 0.5
     - bleed of about 10 uA into each diode
   * - M9, M10, M13, M14
     - nfet_01v8_lvt 1.5 / 0.15
     - copies 1:1 with the diodes
   * - M11, M12, M15, M16
     - pfet_01v8_lvt 4 / 0.35
     - two-hop pull-ups, 0.35 um being the kit's shortest low-threshold PMOS
   * - M17 to M24
     - pfet 2 and 2.5, nfet 0.5 and 1, all 0.15
     - first inverter p/n 4:1 for the slow mirror edges, second drives the divider clock input and 10 fF of wire

Results
-------

The figures come from benches/phase_ls_design.sp on the schematic with estimated wire loads, one run at each
corner. Five cells sit on ring_core (five delay cells with enable, and its own vmid divider of res_xhigh_po with
1.25 pF of cap_mim_m3_1), with vc held at 0.72 V by an ideal source and every output loaded by the divider's
clock input. At a fixed vc the ring runs at 404, 360 and 439 MHz, not at 400 MHz. Delays are from the node's
vmid crossing to the output's mid-supply crossing, averaged over the five cells. The rise-to-rise difference is
the out_b delay on a falling node less the out delay on a rising node, which is the cell's share of the even
and odd steps. The mismatch figures come from eight cells with mismatch on a trapezoid of the node's swing and
edges (270 ps up, 180 ps down) at 400 MHz, with the header's fixed seed.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt_027C_1v80
     - ss_100C_1v71
     - ff_n40C_1v89
   * - in rising to out rising (ps)
     - 269.9
     - 343.8
     - 197.9
   * - in rising to out_b falling (ps)
     - 273.1
     - 331.8
     - 224.4
   * - in falling to out falling (ps)
     - 234.4
     - 301.1
     - 183.8
   * - in falling to out_b rising (ps)
     - 258.9
     - 351.9
     - 187.5
   * - true against complement, rising node / falling node (ps)
     - -3.3 / 24.6
     - 12.0 / 50.8
     - -26.5 / 3.6
   * - rise-to-rise difference (ps)
     - -10.9
     - 8.1
     - -10.4
   * - even step error of the ten phases (ps)
     - -42.3
     - -18.7
     - -45.6
   * - even step error of the ring nodes alone (ps)
     - -31.3
     - -26.7
     - -35.2
   * - supply current a cell with its loads (uA)
     - 288.1
     - 242.3
     - 377.0
   * - input capacitance, charge of one edge over the swing (fF)
     - 1.6
     - 1.7
     - 1.5
   * - stress of m1 to m8, bulk included (V)
     - 1.653
     - 1.665
     - 1.637
   * - stress of every device (V)
     - 1.857
     - 1.764
     - 1.945
   * - mismatch, standard deviation of the two rising delays (ps)
     - 36.3 / 9.6
     - 44.6 / 12.0
     - 27.7 / 8.3
   * - vmid ripple (mV)
     - 0.72
     - 0.52
     - 0.97

Against the plan's spacing budget at 400 MHz the cell misses both shares. Its rise-to-rise difference of
-10.9, 8.1 and -10.4 ps exceeds the 5 ps of systematic error on its own, before the ring's own even and odd
error of about 30 ps. The mismatch samples have a long tail. One of the eight is 97 ps late at the typical
corner, and an earlier draw of the same deck with five bare delay cells in place of ring_core gave 14.5 and
16.7 ps. Either way 3 sigma for one step is far above the 13 ps that ring and shifters share. Five cells draw
2.6 mW at the typical corner against 2 mW in the plan. The worst stress of every device at ff_n40C_1v89 is
1.945 V, on the output inverter, because out overshoots the 1.89 V supply by 55 mV when the inverter's input
rises. The devices that follow the ring node stay at or below 1.67 V.

Design record
-------------

Each item is a failure met on the way to the present sizes, with its cause and its fix or the reason for none.
Unless a bench is named, the figures come from design runs that are not kept, of the cell alone on the
trapezoid input or of five cells on a bare ring of delay cells, at vc 0.72 V.

* With the earlier cell and vmid in place of node_b (pfet_01v8 mirrors, 60 uA of tail) the delays were 590 to
  760 ps and the rise-to-rise difference -103 ps at the typical corner. A dc sweep gives the cause: a
  pfet_01v8 of 4 / 0.3 um carries 1.3 uA at 0.9 V of gate drive where a pfet_01v8_lvt of 4 / 0.35 um carries
  107 uA, so the PMOS mirror nodes moved slowly, and each diode whose side turned off discharged only through
  itself. Low-threshold mirrors and diodes, the bleed and twice the tail current brought the delays to 250 to
  350 ps.
* A low-threshold input pair never turns the vmid side off, because the tail cannot fall below the diode
  voltage. Its rise-to-rise difference was 30 to 240 ps over the corners, so the pair stays standard-threshold.
* The rise-to-rise difference moves from -26 ps at -40 C to +19 ps at 100 C (typical process, 1.8 V) and by
  about 10 ps for each 0.1 V of supply. The pair itself is symmetric, since the diode nodes cross 19 to 22 ps
  after the input on both edges at every temperature. The error arises where the true and complement nodes
  compare the copied currents. The diode of the side turning off decays through itself while the other is
  driven, and the tail source, with 0.2 to 0.3 V left when the vmid side conducts at 1.71 V, gives the two
  states different currents. More bleed narrows the spread from about 70 ps to 40 ps and then saturates.
* A cap_mim_m3_1 of 1.5 by 1.5 um from in to the tail, meant to supply the tail's charge on a rising node,
  moved the difference by +43 ps at the typical and +78 ps at the slow corner, so it was dropped.
* Mismatch, switched on one group of devices at a time at the typical corner, gives 12.2 ps for the four NMOS
  copies, 5.9 ps for the diodes, 5.4 ps for the inverters, 4.8 ps for the PMOS mirrors, 3.0 ps for the input
  pair, 2.2 ps for the bias and tail and 0.8 ps for the bleed. The true and complement nodes take about 110 ps
  to slew, so a copy whose current is off by a fraction shifts the edge by about that fraction of 110 ps, and
  a 1.5 / 0.15 um low-threshold copy at 0.2 V of overdrive is off by about 11% at one sigma. Copies of
  3 / 0.5 um slowed the stage and left 11 to 14 ps. The fix is a different second stage, with voltage gain
  ahead of the conversion to one output, so that the copies' errors are divided by the first stage's gain. A
  second NMOS pair on the diode nodes with resistor loads did not steer fully, because the diode nodes swing
  only 0.2 V.
* Degenerating the diodes and the NMOS copies with 0.9 to 1.7 kohm of res_xhigh_po_0p69 raised the mismatch
  spread to 18 to 21 ps and moved the slow corner's difference to +28 to +56 ps.
* The weak cross-coupled pair that the earlier cell had across its outputs made the rise-to-rise difference
  about 4 ps worse at the typical corner, and one across the true and complement nodes took it to -48 to
  -77 ps at -40 C, so the cell has neither.
* The output overshoot above 1.89 V at the fast corner is not yet addressed.
* With a high time of 1.025 ns the bench's trapezoid sources stopped the run at 16.795 ns with a time step too
  small, whatever the integration method. A high time of 1.03 ns runs.
