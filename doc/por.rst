Power-on reset
==============

por compares a kit-resistor divider of vdd with vref from the bandgap. rst_b rises a timer delay after vdd
passes 1.62 V, falls as soon as vdd drops below about 1.53 V, and stays low while vref is below about 1.0 V
or vdd is below a floor of 1.3 to 1.5 V. The block draws 1.8 to 2.7 uA from vdd, and vref sees only the
gates of Mbias, Min_ref and Mvalid.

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
(vref - 0.7 V)/Rbias, 0.2 uA at the typical corner, and it is mirrored to the tail (twice), the second stage
and the timer. With vref near zero the comparator, the timer current and therefore rst_b are all off.

A comparator against vref cannot tell a low vref from a high vdd, so a second path checks both on an
absolute scale. Mfloor, narrow and long, sees the divider tap at 0.56 vdd and runs at 0.3 uA from Rfloor,
close to its zero temperature coefficient point, so it conducts above a floor of 1.33 to 1.47 V of vdd over
the corners. Mvalid, in series and longer, conducts only while vref is above 0.97 to 1.06 V. Until both
conduct, under stays high, which clears the timer and blocks its current. The floor lies above the bandgap's
dropout range, where vref follows vdd and the comparator alone would read vdd as high.

The timer is Ctimer (cap_mim_m3_1, 8.5 um square) charged by a quarter of the bias current while the
comparator and the floor path agree, and cleared by Mclear or Mclear_floor within nanoseconds when either
does not. A Schmitt trigger on the timer drives reset, which switches Mhys and drives the output inverter.
The timer must stay charged for the whole delay, so any drop of the comparator while vref settles starts the
delay again. The delay is 1.9 us at the fast corner at 100 C and 6.0 us at the slow corner at -40 C.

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
     - trip at 1.33 vref rising and 1.27 vref falling, floor tap at 0.56 vdd, 0.45 uA at 1.8 V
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
   * - Mfloor
     - 0.42/8 um nfet_01v8
     - 0.3 uA is near the zero temperature coefficient point, so the floor moves 0.16 V over the corners
   * - Mvalid
     - 0.42/15 um nfet_01v8
     - longer than Mfloor, so it needs vref above about 1.0 V at the same current
   * - Rfloor
     - L = 310 um
     - sets the current of Mfloor at the floor
   * - Mcharge, Ctimer
     - 0.5/8 um, 8.5 um square
     - a quarter of the bias current, 1.9 us or more of delay
   * - Mp_fb, Mn_fb
     - 0.42/1 um
     - weak, so the Schmitt comes up in reset at low vdd
   * - Mout_p, Mout_n
     - 1/0.5 um, 1/0.15 um
     - low leakage while vdd is low, drive for a kit buffer

Results
-------

The figures are from benches/por_design.sp on the schematic netlists of por and of the bandgap cell, with a
kit buffer (sky130_fd_sc_hd__buf_2) and 5 fF on rst_b. The runs at the typical, slow and fast corners use the
headers in build/header. The two extra corners, the slow corner at -40 C and the fast corner at 100 C, both at
1.71 V, use copies of those headers with .temp and vdd changed.

The rising trip and the floor come from a dc sweep with the bandgap at every point. The falling trip is where
rst_b falls on a 5 mV/us fall from the corner's vdd, and the hysteresis is the difference. The current is that
of por alone with rst_b high.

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
     - 1.39
     - 2.19
   * - ss, 100 C, 1.71 V
     - 1.616
     - 1.537
     - 79
     - 1.40
     - 1.93
   * - ff, -40 C, 1.89 V
     - 1.612
     - 1.531
     - 81
     - 1.39
     - 2.60
   * - ss, -40 C, 1.71 V
     - 1.617
     - 1.524
     - 93
     - 1.47
     - 1.79
   * - ff, 100 C, 1.71 V
     - 1.600
     - 1.521
     - 79
     - 1.33
     - 2.65

In the ramp runs vdd and the bandgap's supply rise together from 0 V to the corner's vdd. The bandgap's vref
stays low until vdd is near 1.4 to 1.55 V and settles after that, so on both ramps the timer starts on vref
rather than on the 1.62 V crossing. The delay is given from the 1.62 V crossing and from the last start of
the timer, and vref at the release is given over its final value. The last column is where rst_b falls on a
25 mV/us fall after the 1 us ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 us ramp, delay after 1.62 V (us)
     - 10 us ramp, timer start (V)
     - 10 us ramp, delay after 1.62 V (us)
     - Timer delay (us)
     - vref at release
     - rst_b low at (V)
   * - tt, 27 C, 1.80 V
     - 5.37
     - 1.66
     - 3.65
     - 3.43
     - 0.998
     - 1.534
   * - ss, 100 C, 1.71 V
     - 7.31
     - 1.71
     - 5.00
     - 4.16
     - 0.999
     - 1.533
   * - ff, -40 C, 1.89 V
     - 4.39
     - 1.62
     - 2.91
     - 2.93
     - 0.999
     - 1.527
   * - ss, -40 C, 1.71 V
     - 8.76
     - 1.71
     - 7.10
     - 6.01
     - 1.000
     - 1.521
   * - ff, 100 C, 1.71 V
     - 3.68
     - 1.56
     - 1.55
     - 1.88
     - 1.005
     - 1.516

A 10 us ramp to 1.57 V never releases rst_b, and a 10 us ramp to 1.66 V releases it 2.0 to 6.9 us after the
1.62 V crossing, at every corner. While vdd rises to 0.9 V, rst_b stays below 0.11 V (0.10 V at the slow
corner at -40 C on the 1 us ramp), and from there it stays below 0.2 mV until the release.

Invalid vref
------------

The bench holds the bandgap's supply at 0 V in two runs. With the bandgap powered 20 us after vdd is up,
rst_b rises 2.0 to 6.0 us after the bandgap starts, with vref within 0.5% of its final value. With the
bandgap never powered, rst_b stays low. A vref that overshoots raises the rising trip, which only delays the
release.

A vref that lags the supply ramp makes the comparator read vdd as high early. The timer then runs only above
the floor and with vref above 1.0 V, and as vref settles within the delay the comparator drops again if vdd is
still below 1.62 V and the delay restarts. At the fast corner at 100 C the timer started at 1.56 V on the 10 us
ramp with vref 2.6% low, and the release still came 1.55 us after the 1.62 V crossing. A bandgap that settles
more slowly than the timer delay (1.9 us at the fast corner) can shorten this margin.

A vref that stays between 1.06 V and its final value is not detected. The rising trip then moves with it, to
1.33 vref, but never below the floor.

Notes
-----

* The design runs used no mismatch. The input devices and the loads have 2 um2 of gate each.
* The voltage coefficient in the kit's xhigh_po model admits operating points with the divider at hundreds
  of volts. ngspice settled in one at time zero at the slow corner at -40 C (sense near -1.1 kV), and in one
  at the start of a dc sweep from 1.9 V. The bench seeds top, sense and floor_tap at 0 V and checks sense in
  every run, and other decks that include por need the same seeds.
* Node timer keeps its name and its sense (high when released), so a deck that sets it to vdd starts with
  the reset released.
