Power-on reset
==============

por compares a kit-resistor divider of vdd with vref from the bandgap and checks vdd against a floor set by
a delta-vbe reference of its own. rst_b rises a timer delay after vdd passes 1.62 V, falls as soon as vdd
drops below about 1.53 V, and stays low while vref is below about 0.9 V or vdd is below the floor of 1.575
to 1.585 V. The block draws 5.8 to 7.9 uA from vdd, and vref sees only the gates of Mbias, Min_ref and
Mvalid.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Dir
     - Function
   * - vdd
     - inout
     - supply, also the sensed voltage
   * - vref
     - in
     - bandgap output, about 1.22 V, drives gates only
   * - rst_b
     - out
     - 1.8 V logic, low in reset, drives a kit buffer input
   * - vss
     - inout
     - ground

Circuit
-------

The divider (Rhys, Rtop, Rbot and Rlow, 532 units of res_xhigh_po_0p35 in all) gives sense at vdd/1.33
while rst_b is low, so the comparator trips at 1.33 vref, 1.62 V with the present bandgap. Once rst_b is
high, Mhys shorts Rhys and sense moves to vdd/1.27, which sets the falling trip and about 80 mV of hysteresis.
Cdiv_top and Cdiv_bot form a capacitive divider of the same ratio, so sense follows vdd/1.33 on fast ramps
and the gate of the input device does not delay it.

The comparator is an nfet pair with a mirror load of lvt pfets and a second stage (Mgain into Msink). Its
bias comes from vref alone. Mbias has vref on its gate and Rbias in its source, so the bias current is about
(vref - 0.7 V)/Rbias, 0.2 uA at the typical corner, and it is mirrored to the tail (twice), the second stage,
the floor comparator and the timer. With vref near zero the comparators, the timer current and therefore
rst_b are all off.

A comparator against vref cannot tell a low vref from a high vdd. On a supply ramp the bandgap's core starts
only when vdd is near 1.4 to 1.5 V and its output filter adds 0.7 us, so on a 10 us ramp vref is still 2 to
9% below its final value when vdd passes 1.62 V, and the comparator reads vdd as high from the moment it has
bias. The floor therefore comes from a reference that does not depend on vref. Rfloor_hys, Rfloor_top and
Rfloor_bot divide vdd to floor_in, which feeds two branches of equal resistance, Rfloor_a into one pnp and
Rfloor_b into eight pnp in parallel through Rfloor_ptat. The branch ends floor_a and floor_b are equal when
the branch current equals the delta vbe over Rfloor_ptat, and this happens at one vdd, the floor. The
resistor ratios give the floor zero slope over temperature, and since the pnp model and the ratio of like
resistors do not move with the process corners, the floor lies between 1.575 and 1.585 V everywhere, 25 to
35 mV below the vref trip. With a settled vref the vref comparator decides, and with a lagging one the floor
does. Once rst_b is high, Mfloor_hys shorts Rfloor_hys and the floor drops to 1.46 to 1.49 V, below the
falling trip.

floor_a and floor_b sit one vbe above ground, 0.5 to 0.8 V over temperature, so the floor comparator uses an
lvt pfet pair (Mfloor_in_a, Mfloor_in_b) with its well on the common source, a tail from bias_p and an nfet
mirror. The mirror's diode is on the floor_a side, so when the tail current first arrives floor_first is
pulled up and the comparator starts in the below-floor state. The second stage, Mfloor_gain, works against
Mfloor_load, a pfet copy of half the floor_a current through Mfloor_copy and Mfloor_return. Its load thus
appears only once the first stage runs, and floor_ok stays low while the comparator starts. A difference of
1 mV between floor_a and floor_b corresponds to about 17 mV of vdd. On the 10 us ramp the lag of the
comparator and of the check path puts the timer start 25 to 40 mV above the dc floor.

Mfloor conducts while floor_ok is high, and Mvalid, in series, while vref is above 0.86 to 0.95 V. Until both
conduct, Runder holds under high, which clears the timer and blocks its current.

The timer is Ctimer (cap_mim_m3_1, 8.5 um square) charged by a quarter of the bias current while the
comparator and the floor path agree, and cleared by Mclear or Mclear_floor within nanoseconds when either
does not. A Schmitt trigger on the timer drives reset, which switches Mhys and Mfloor_hys and drives the
output inverter. The timer must stay charged for the whole delay, so any drop of the comparator while vref
settles starts the delay again. The delay is 2.7 to 5.7 us over the corners below.

Below about 0.5 V of vdd the logic levels are not defined. Mreset_hold, Mdecision_hold and Mfloor_hold tie
reset, decision_b and under to vdd during the ramp, and the Schmitt feedback devices are weak, so rst_b
stays below 0.11 V while vdd rises. The output pfet is long to keep its leakage small at low vdd.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Device
     - Size
     - Reason
   * - Rhys, Rtop, Rbot, Rlow
     - L = 24, 108, 100, 300 um
     - trip at 1.33 vref rising and 1.27 vref falling, 0.45 uA at 1.8 V
   * - Cdiv_top, Cdiv_bot
     - 14 and 8 um square
     - same ratio as the resistors, large against the input gate
   * - Mbias, Rbias
     - 1/2 um, L = 350 um
     - 0.2 uA at vref 1.2 V, little below vref 0.7 V
   * - Min_ref, Min_sense
     - 2/1 um nfet_01v8
     - standard threshold keeps the lvt loads in saturation at 1.6 V
   * - Mload, Mload_out
     - 1/2 um pfet_01v8_lvt
     - low vsg for headroom, long for matching
   * - Mgain, Msink
     - 0.42/0.5 um, 1/4 um
     - small gate on the first stage's output, sink at half the tail current
   * - Rfloor_hys, Rfloor_top, Rfloor_bot
     - L = 36, 166, 700 um res_high_po_0p35
     - floor at 1.585 V rising and 1.48 V falling, the current in Rfloor_bot flattens it over temperature
   * - Rfloor_a, Rfloor_b, Rfloor_ptat
     - L = 514, 514, 80 um res_high_po_0p35
     - zero slope of the floor, about 0.7 uA a branch at the floor
   * - Qfloor_one, Qfloor_eight
     - 1 and 8 units of pnp_05v5_W3p40L3p40
     - 54 mV of delta vbe at 300 K, as in the bandgap
   * - Mfloor_tail
     - 4/4 um pfet_01v8_lvt
     - about three times the bias current
   * - Mfloor_in_a, Mfloor_in_b
     - 2/1 um pfet_01v8_lvt
     - well on the source, headroom with the gates one vbe up
   * - Mfloor_mirror, Mfloor_mirror_out
     - 1/1 um nfet_01v8
     - diode on the floor_a side, so a cold start reads below the floor
   * - Mfloor_gain, Mfloor_copy
     - 0.5/1 um nfet_01v8
     - half of the mirror device
   * - Mfloor_return, Mfloor_load
     - 1/1 um pfet_01v8
     - the second stage's load follows the first stage
   * - Mvalid
     - 0.42/15 um nfet_01v8
     - long, needs vref above about 0.9 V
   * - Mfloor
     - 0.42/0.5 um nfet_01v8
     - switch on floor_ok
   * - Runder
     - L = 310 um res_xhigh_po_0p35
     - holds under high while Mvalid or Mfloor is off
   * - Mcharge, Ctimer
     - 0.5/8 um, 8.5 um square
     - a quarter of the bias current, 2.7 us or more of delay
   * - Mp_fb, Mn_fb
     - 0.42/1 um
     - weak, so the Schmitt comes up in reset at low vdd
   * - Mout_p, Mout_n
     - 1/0.5 um, 1/0.15 um
     - low leakage while vdd is low, drive for a kit buffer

Results
-------

The figures are from benches/por_design.sp on the schematic netlists of por and of the bandgap cell, with a
kit buffer (sky130_fd_sc_hd__buf_2) and 5 fF on rst_b, one run with each header in build/header. The first
three rows are the design corners and the last four the crossings of temperature, supply and the resistor and
capacitor corners.

The rising trip comes from a dc sweep with the bandgap at every point, and the floor from the same sweep,
where under falls. The falling trip is where rst_b falls on a 5 mV/us fall from the corner's vdd, and the
hysteresis is the difference. The current is that of por alone with rst_b high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising trip (V)
     - Falling trip (V)
     - Hysteresis (mV)
     - Floor (V)
     - Current (uA)
   * - tt, 27 C, 1.80 V
     - 1.618
     - 1.539
     - 80
     - 1.585
     - 6.72
   * - ss, 100 C, 1.71 V
     - 1.616
     - 1.537
     - 79
     - 1.582
     - 5.95
   * - ff, -40 C, 1.89 V
     - 1.612
     - 1.532
     - 81
     - 1.581
     - 7.77
   * - ss, -40 C, 1.80 V
     - 1.615
     - 1.517
     - 98
     - 1.585
     - 6.49
   * - ff, 100 C, 1.71 V
     - 1.600
     - 1.524
     - 76
     - 1.575
     - 6.61
   * - ss, 100 C, 1.71 V, low R and C
     - 1.612
     - 1.527
     - 85
     - 1.581
     - 7.88
   * - ff, -40 C, 1.89 V, high R and C
     - 1.614
     - 1.537
     - 77
     - 1.582
     - 5.83

In the ramp runs vdd and the bandgap's supply rise together from 0 V to the corner's vdd. The timer start is
the last time the timer leaves ground (5 mV) before the release, and vref is given there and, over its final
value, at the release. The delay is given from the 1.62 V crossing and from the timer start. The last column
is where rst_b falls on a 25 mV/us fall after the 1 us ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 us ramp, delay after 1.62 V (us)
     - 10 us ramp, timer start (V)
     - vref at timer start (V)
     - 10 us ramp, delay after 1.62 V (us)
     - Timer delay (us)
     - vref at release
     - rst_b low at (V)
   * - tt, 27 C, 1.80 V
     - 5.40
     - 1.619
     - 1.156
     - 3.77
     - 3.78
     - 0.999
     - 1.534
   * - ss, 100 C, 1.71 V
     - 6.70
     - 1.622
     - 1.104
     - 4.65
     - 4.64
     - 0.998
     - 1.533
   * - ff, -40 C, 1.89 V
     - 4.52
     - 1.611
     - 1.186
     - 3.18
     - 3.23
     - 0.999
     - 1.527
   * - ss, -40 C, 1.80 V
     - 6.81
     - 1.677
     - 1.160
     - 5.56
     - 5.24
     - 1.000
     - 1.514
   * - ff, 100 C, 1.71 V
     - 4.34
     - 1.601
     - 1.167
     - 2.64
     - 2.76
     - 0.999
     - 1.519
   * - ss, 100 C, 1.71 V, low R and C
     - 4.20
     - 1.608
     - 1.202
     - 2.59
     - 2.66
     - 0.999
     - 1.523
   * - ff, -40 C, 1.89 V, high R and C
     - 7.40
     - 1.694
     - 1.124
     - 6.12
     - 5.73
     - 0.999
     - 1.533

On the 10 us ramp the floor sets the timer start at five of the corners. At -40 C at the slow corner, and at
the fast corner with high resistors and capacitors, the bandgap starts later still, and vref stays below
1.0 V until vdd reaches 1.60 to 1.64 V. The bias, which needs vref near 1.05 to 1.1 V at -40 C, then arrives
after vdd has passed the floor, and the timer starts at 1.677 and 1.694 V, set by vref rather than by the
floor.
On the 1 us ramp the timer always starts on vref, after vdd has reached its final value.

A 10 us ramp to 1.57 V never releases rst_b, and a 10 us ramp to 1.66 V releases it 2.5 to 5.4 us after the
1.62 V crossing, at every corner. While vdd rises to 0.9 V, rst_b stays below 0.11 V (0.10 V at the slow
corner at -40 C on the 1 us ramp), and from there it stays below 0.1 mV until the release.

Invalid vref
------------

The bench holds the bandgap's supply at 0 V in two runs. With the bandgap powered 20 us after vdd is up,
rst_b rises 2.5 to 5.3 us after the timer starts, with vref within 0.8% of its final value. With the bandgap
never powered, rst_b stays low. A vref that overshoots raises the rising trip, which only delays the release.
At the fast corner at -40 C the bandgap overshoots to 1.23 V, and on a 10 us ramp to 1.66 V the timer starts
at 1.638 V.

A vref that lags the supply ramp makes the comparator read vdd as high early. The floor then holds the timer
until vdd is above 1.575 to 1.585 V, so a lagging vref can bring the timer start forward by no more than the
25 to 35 mV between the floor and the vref trip, plus the lag of the floor comparator on a fast ramp.

A vref that stays between 0.95 V and its final value is not detected. The rising trip then moves with it, to
1.33 vref, but never below the floor.

Notes
-----

* The design runs used no mismatch. The input devices and the loads of the vref comparator have 2 um2 of
  gate each. The floor comparator's pair has as much, and an offset between floor_a and floor_b moves the
  floor about 17 times as far in vdd.
* The voltage coefficient in the kit's xhigh_po model admits operating points with the divider at hundreds
  of volts. ngspice settled in one at time zero at the slow corner at -40 C (sense near -1.1 kV), and in one
  at the start of a dc sweep from 1.9 V. The bench seeds top, sense and floor_tap at 0 V and checks sense in
  every run, and other decks that include por need the same seeds. The floor's resistors are res_high_po,
  whose model is linear, and need no seeds.
* floor_tap drives nothing now. It stays as the node between Rbot and Rlow because the decks seed it.
* Node timer keeps its name and its sense (high when released), so a deck that sets it to vdd starts with
  the reset released.
