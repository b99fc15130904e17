Bandgap reference
=================

The bandgap (xschem/bandgap.sch, ports vdd, vss and vref) gives vref, about 1.22 V, to the bias branch of
vc_dac and to the comparator of the power-on reset. Two matched lvt PMOS sources feed two branches of equal
current. Branch a ends in one vertical pnp (sky130_fd_pr__pnp_05v5_W3p40L3p40) below Rscale_a, and branch b
ends in eight pnp units below Rscale_b and Rptat. An NMOS-input error amplifier drives the common PMOS gate
until the tops of the two branches are equal, so Rptat carries the PTAT difference of the two emitter
voltages and branch_a sits at the emitter voltage plus the scaled PTAT drop, the bandgap voltage. The
amplifier's tail, the buffer's tail and the output sink are copies of the core current.

Branch_a drives vref through an RC filter and a unity-gain buffer. The buffer has a cascoded NMOS pair, a
PMOS mirror and a native NMOS source follower, whose gate sits only about 0.15 V above vref, so the stage
keeps its headroom at 1.71 V. The cascode gates are one native gate-source voltage above branch_a, which
holds both pair drains at the same level over the supply. A second native device in series with the
follower's drain has its gate on vdd through a 740 kohm resistor and a 1.8 pF capacitor, and keeps supply
ripple off the follower above about 100 kHz. The follower sinks into a 4.4 uA current source, so vref moves
by 0.25 mV or less when 5 uA is drawn from it, and it drives 1 pF.

Start-up is a weak PMOS pull-up on a sense node that an lvt NMOS, gated by branch_a, pulls low. While
branch_a is below about 0.5 V the sense node turns on a long NMOS that pulls the PMOS gate down, and the
core then settles on its own. Because the filter on branch_a draws current while its capacitor charges, an
equal filter sits on branch_b, so the amplifier sees balanced branches during start-up.

Sizes follow from the headroom at 1.71 V and from the offset of the error amplifier, which the resistor
ratio multiplies by about ten. The core PMOS devices are lvt and 4 um long, and the amplifier pair is 8 um by
4 um. Rscale is 168 um and Rptat 17 um of res_high_po_0p35, which puts the zero slope near 30 C with about
2.7 uA in each branch at 27 C. The buffer mirror is 8 um by 8 um, so that its output device stays saturated
at 1.71 V. The capacitors are cap_mim_m3_1 (0.8 pF on the core gate to vdd, 1.25 pF for each filter and for
the buffer's dominant pole, 1.8 pF for the quiet gate).

The figures below come from the schematic netlist and benches/bandgap_design.sp, run once at each corner
with the corner's header. Over the nine corner and temperature points vref lies between 1.2149 V and
1.2217 V, within 0.3% of 1.2183 V. Device mismatch is not included. Start-up runs from zero supply with no
initial conditions, and the settling time is counted from the start of the ramp.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt_027C_1v80
     - ss_100C_1v71
     - ff_n40C_1v89
   * - vref at the corner (V)
     - 1.2202
     - 1.2181
     - 1.2162
   * - vref at -40, 27 and 100 C (V)
     - 1.2179, 1.2202, 1.2169
     - 1.2193, 1.2217, 1.2186
     - 1.2162, 1.2183, 1.2149
   * - Spread over temperature (mV)
     - 3.2
     - 3.1
     - 3.4
   * - Supply current (uA)
     - 14.7
     - 15.7
     - 13.7
   * - Supply rejection at dc, 1.71 to 1.89 V (mV/V)
     - 3.0
     - 3.4
     - 2.7
   * - Supply rejection at 1 MHz (dB)
     - -41.3
     - -38.1
     - -41.8
   * - Supply rejection at 10 MHz (dB)
     - -48.0
     - -49.4
     - -47.5
   * - Worst supply rejection, 1 kHz to 100 MHz (dB)
     - -34.7 at 250 kHz
     - -30.0 at 220 kHz
     - -36.6 at 320 kHz
   * - Settling to 1%, 1 us ramp (us)
     - 4.9
     - 6.0
     - 4.0
   * - Settling to 1%, 10 us ramp (us)
     - 9.5
     - 10.8
     - 9.3
   * - Peak of vref, 10 us ramp (V)
     - 1.2202
     - 1.2181
     - 1.2293
   * - Shift of vref with 5 uA drawn (mV)
     - -0.08
     - -0.25
     - -0.04
