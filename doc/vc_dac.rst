Tuning network
==============

vc_dac turns the band and fine codes into the control voltage vi, which the follower turns into the ring
supply vc. Every unit is an NMOS current sink that either pulls its current out of vi through R_L or steers it
to a dump path. R_L hangs from a regulated rail, and the rail is set by a replica of the follower whose
source is held at the clamp level, 0.6025 vref. The top code therefore puts vc near the clamp level at every
corner and supply, no code can take vc above it, and every lower code sits below the top by a number of units
times R_L. The unit current is the clamp level over a resistor of the same poly as R_L, so the span in volts
is a ratio of resistors times vref and does not follow the supply.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 28 8 64

   * - Port
     - Dir
     - Function
   * - vdd, vss
     - inout
     - supply, 1.71 to 1.89 V
   * - vref
     - in
     - bandgap voltage, about 1.22 V; the network loads it with 1.6 uA
   * - vi
     - out
     - control voltage to the follower's gate
   * - coarse_hi_b[2:0], coarse_lo_b[6:0]
     - in
     - active-low thermometer lines of the band, 1.8 V logic from kit buffers
   * - fine_b[14:0], dither_b
     - in
     - active-low thermometer lines of the fine code and the modulator's bit
   * - bypass
     - in
     - high in the fast gears: C_F is disconnected and held by the hold buffer

Circuit
-------

A unit cell is a sink of W = 0.42 um and L = 16 um with two minimum switches on its drain. While its code
line is high the NMOS switch passes the cell's current out of vi (coarse units) or out of the fine node
(fine and dither units). While the line is low the PMOS switch steers it to the rail instead, so every unit
draws the same current from the rail at every code. A band is 12 cells, a coarse-hi step 96 cells, and a fine
step one cell, so the band step is 12 fine units at every carry. The sinks' gates share one bias line,
bias_unit, which a diode of 32 cells sets.

The rail comes from a PMOS pass device, the second stage of a Miller-compensated amplifier on vdd. Its
feedback is the source of a replica follower, one finger of the follower's nfet_01v8_lvt with its own p-well
on its source, loaded by 30 unit cells, 1/40 of a 0.45 mA ring at the typical corner. The amplifier holds
that source at vclamp, so the rail is vclamp plus the follower's own drop, and vi can never exceed the rail.
The replica's drain is on vdd as the follower's is, so the supply moves both drops together and vc moves by
less than vi does.

The unit current comes from vclamp across R_S, 23 strips of the R_L poly in series, held by a PMOS-input
amplifier whose output drives a degenerated PMOS pair. One side of the pair feeds R_S, the other the 32-cell
diode. The pair runs from the rail with its well tied to it, so vdd never reaches the unit current. The fine
unit in vi is vclamp times R_L over 32 R_S, about 0.97 mV.

The schematic carries the floorplan's wire loads (Floorplan, Long nets and Internal nets): 98.98 fF on vi,
80.04 fF each on rail and bias_unit, 14.55 fF on vrep, 6.13 fF on fine, and 1.27 to 3.39 fF on vclamp,
ldo_first, set_out and hold. The follower's schematic carries vc's route, 33.47 fF.

R_L and C_I (MOS capacitance on vi) give the coarse path's time constant of about 60 ns. The fine and dither
units reach vi through R_F, with C_F giving about 250 ns. R_F stays in series in every gear, and C_F, its
switches and its hold buffer are unchanged from the first cut. The amplifier tails and the hold buffer run
from a resistor-set bias from vdd, which reaches no code level.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - Element
     - Size
     - Reason
   * - unit sink
     - nfet_01v8, W 0.42 um, L 16 um, 0.38 uA at the typical corner
     - 0.7% current sigma a cell, 0.10 unit sigma of a carry's step
   * - unit switches
     - nfet_01v8 and pfet_01v8, 0.42/0.15 um, one pair a cell
     - small charge, the NMOS is a cascode near the top codes
   * - R_L
     - res_high_po_1p41, 10 um, 2.6 kOhm
     - 0.38 V over the whole code range
   * - R_S
     - 23 strips of R_L in series
     - ratio to R_L sets the fine unit
   * - C_I
     - 27 nfet_01v8 of 10 x 10 um
     - 62 ns with R_L at the typical corner
   * - replica follower
     - nfet_01v8_lvt, W 5 um, L 0.5 um, 30 unit cells (11.3 uA typical)
     - one finger of the follower at the density of a 0.45 mA ring
   * - vclamp divider
     - res_xhigh_po_0p35, 41.74 and 63.26 um
     - 0.6025 vref, 0.735 V with the bandgap's 1.22 V
   * - rail pass device
     - pfet_01v8_lvt, 12 x 5/0.35 um
     - 0.2 mA with 0.4 V across it at 1.71 V
   * - unit bias pair
     - pfet_01v8_lvt, 2 x 8/2 um, 12.6 kOhm degeneration, 3.2 pF from gate to rail
     - 12.3 uA each, stable loop without a large capacitor

Figures
-------

Figures are from benches/dac_design.sp on the schematic, with the bandgap on vref and a ring stand-in whose
current follows the ring's at the typical corner (0.53 mA at vc 0.73 V). The fine unit is read in each band
as a fifteenth of its fine range, and the supply move is vi at 1.89 V less vi at 1.71 V in that unit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_100C_1v71
     - ff_n40C_1v89
   * - vref
     - 1.2201 V
     - 1.2180 V
     - 1.2162 V
   * - vclamp
     - 0.7352 V
     - 0.7340 V
     - 0.7329 V
   * - rail
     - 1.316 V
     - 1.297 V
     - 1.332 V
   * - vi, band 0 fine 0 to band 31 fine 15
     - 0.939 to 1.315 V
     - 0.925 to 1.296 V
     - 0.954 to 1.332 V
   * - vc, band 0 fine 0 to band 31 fine 15
     - 0.494 to 0.732 V
     - 0.498 to 0.721 V
     - 0.490 to 0.738 V
   * - fine unit in vi
     - 0.970 to 0.973 mV
     - 0.957 to 0.958 mV
     - 0.972 to 0.977 mV
   * - band step, every band
     - 12.000 to 12.008 units
     - 11.996 to 12.017 units
     - 12.001 to 12.011 units
   * - overlap, every band
     - 2.99 units, 24.9%
     - 2.98 units, 24.8%
     - 2.99 units, 24.9%
   * - supply move of vi, band 31 fine 8
     - -0.80 unit
     - -0.68 unit
     - -0.92 unit
   * - supply move of vi, band 16 fine 8
     - -0.99 unit
     - -0.82 unit
     - -1.16 units
   * - supply move of vi, band 0 fine 0
     - -0.99 unit
     - -0.81 unit
     - -1.23 units
   * - supply move of vc, band 31 fine 8
     - +0.97 mV
     - +1.04 mV
     - +0.94 mV
   * - coarse time constant
     - 62 ns
     - 74 ns
     - 52 ns
   * - fine time constant, C_F held
     - 64 ns
     - 76 ns
     - 53 ns
   * - fine time constant, tracking
     - 296 ns
     - 319 ns
     - 238 ns
   * - step when bypass falls
     - 0.001 unit
     - 0.09 unit
     - 0.005 unit
   * - vc_dac supply current and power, band 12
     - 0.23 mA, 0.42 mW
     - 0.20 mA, 0.34 mW
     - 0.28 mA, 0.52 mW

Mismatch
--------

Overlap under mismatch was estimated with the bench at the typical corner in eight samples, with
MC_MM_SWITCH=1 and .option seed 1 to 8, as its header describes. The kit's mismatch is a threshold shift of
each instance, scaled by 1/sqrt(W L mult), so a unit of m cells is one sample of m cells' worth. Note that
.option seed must come ahead of the header's include, because the header's own seed, read first, fixes
every later sample.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Eight samples, typical corner
   * - band step at the major carries (7/8, 15/16, 23/24)
     - 11.79 to 12.25 units, sigma 0.10 unit (12.00 to 12.01 without mismatch)
   * - overlap at the major carries
     - at least 2.75 units, 22.4% of the step (seed 7, bands 7/8)
   * - overlap at any band
     - at least 22.4%
   * - fine unit in vi
     - 0.93 to 1.07 mV, the spread of the bandgap and of the unit bias

Eight design runs of vc_dac alone, with vref at 1.2 V and ideal code levels, gave steps of 11.81 to 12.31
units at the same carries and at least 21.8% of overlap. Every sample keeps the 20% overlap with the 12-unit
step, so no carry needs the 11-unit step.

Follower drop and the span
--------------------------

The span is set as a vc range. Its top is the clamp, and its bottom follows from the fine unit and the
follower's drop at a light ring load. The follower's vi-to-vc drop, from operating points of the follower
alone with a current load at vi of 1.0 to 1.4 V, is:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Ring current
     - tt_027C_1v80
     - ss_100C_1v71
     - ff_n40C_1v89
   * - 0.05 mA
     - 0.46 V
     - 0.44 V
     - 0.49 V
   * - 0.3 mA
     - 0.55 V
     - 0.54 V
     - 0.56 V
   * - 0.45 mA
     - 0.57 V
     - 0.56 V
     - 0.58 V
   * - 0.6 mA
     - 0.59 V
     - 0.59 V
     - 0.60 V

The replica stands for a 0.45 mA ring at the typical corner. A lighter ring at the top raises vc by about
0.13 V/mA times the difference (0.02 V at 0.3 mA), and a heavier one lowers it. With the ring stopped the
follower's drop falls to about 0.46 V, which is why vi must be held at band 0 while ring_enable is low.

vc follows vi with a gain of about 0.3 at band 0, where the ring draws little current, and 0.8 at the top,
so the fine unit in vc is 0.29 mV at band 0 and 0.77 mV near 400 MHz at the typical corner. With the first-cut
ring (1.37 GHz/V at vc 0.715 V, typical) that is 0.26% of 400 MHz. At the fast corner the unit is 0.79 mV
near vc 0.70 V, where the ring gives 1.9 GHz/V, or 0.37% of 400 MHz.

The unit current is vclamp over R_S, so it follows the resistor corner (0.32 uA at the slow corner, 0.45 uA
at the fast corner), and so does the replica's load: it stands for a 0.38 mA ring at the slow corner and a
0.54 mA ring at the fast corner. That spread, not the follower's, sets the corner spread of the top code's vc
in the figures above (0.721 to 0.738 V with the same ring stand-in).

Band 0 fine 0 puts vc at 0.49 to 0.50 V at every corner, and the sequencer enables the ring there, so the
ring must start and run at that level at every corner. The top code gives 0.72 to 0.74 V, where the ring
must reach 420 MHz.

Span for the two-chain ring
---------------------------

The ring of two chains draws about twice the current of the single chain and runs from vc 0.60 to 0.63 V
upwards, and the specification holds vc at or below 0.9 V. The network was set for it as below. The figures
in the sections above were made before this change, with the single chain's span, and have not been rerun.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - Element
     - Size
     - Reason
   * - vclamp divider
     - res_xhigh_po_0p35, 30.00 and 75.00 um
     - 0.7143 vref, for the bandgap's 1.230 to 1.235 V, counting the replica's offset and prop's rest
       current, so the top code's running vc stays below 0.9 V (Top code's vc, below)
   * - R_S
     - 23 strips of the R_L poly, 14.2 um each
     - band 0 near vc 0.64 V, where the ring runs at every corner
   * - replica load
     - 34 unit cells
     - the follower's replica finger at the density of the two chains' 0.9 mA
   * - rail pass device
     - pfet_01v8_lvt, 20 x 5/0.35 um
     - the rail sits near 1.48 V, so less headroom is left at 1.71 V
   * - follower
     - nfet_01v8_lvt, 400/0.5 um in 80 fingers
     - about 70 ohm at the top band's current

With these values the oscillator bench at the typical corner (clean-clone CI run of 645195a, schematic) reads
vi from 1.129 V at band 0 to 1.467 V at the top, a lowest band of 158.6 MHz and a top band of 417.3 MHz, and
the smallest overlap 25.0%. The network's decks skip the direct trial for their operating point and run gmin
stepping ahead of source stepping (.option noopiter): the direct trial at the slow corner, and source stepping
alone at some codes and corners, drove a kit resistor of the clamp divider to 1e160 V or more, where the kit's
expression prints a range error (design notes, top code's vc and the clamp divider).

Top code's vc
-------------

The replica follower holds its source a little above vclamp, and on the running ring prop's rest current into
vc (the same in every gear) and the dither unit add a few millivolts more, the most at the fast process, hot
and at 1.89 V. The row vc_top reads the loop bench's top run (pll_core at band 31, fine 15 with the dither
unit held on, prop at its rest gear, mean vc 50 to 80 ns after the enable), and `make vc-top` the same run at
the corners and four crossings. With the divider of 0.7143 vref (design run of f3bf0a7, make vc-top,
schematic):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Point
     - vc at the top code
     - Top code's frequency
   * - tt_027C_1v80
     - 0.8881 V
     - 418.08 MHz
   * - ss_100C_1v71
     - 0.8843 V
     - 359.02 MHz
   * - ff_n40C_1v89
     - 0.8887 V
     - 475.72 MHz
   * - ss, -40 C, 1.71 V
     - 0.8880 V
     - 360.58 MHz
   * - ss, -40 C, 1.89 V
     - 0.8894 V
     - 360.91 MHz
   * - ff, 100 C, 1.71 V
     - 0.8890 V
     - 477.22 MHz
   * - ff, 100 C, 1.89 V
     - 0.8953 V
     - 482.07 MHz

The highest, at the fast process, hot and at 1.89 V, lies 4.7 mV below the specification's 0.9 V. vref's
spread under mismatch is not in these runs: the eight samples of the row vref_mismatch lie from 0.95% below to
0.74% above the typical value (sigma 7.7 mV). Scaled by the divider, the highest sample would take that point
about 2 mV over the ceiling and three sigma about 12 mV over (estimates; no mismatch sample of the top run has
been made; vc_top_mismatch in signoff/pending).
