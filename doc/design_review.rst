Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, and a second reading of the plan
added five cases. Each finding below has its failing case, its severity, the fix taken and the test or run
that covers it. A state of "exists and passes" or "exists and fails" names a run of `signoff run` on
signoff/pll.toml; "comes with" names the later part that brings the test.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 38

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - DR-1
     - Proportional current into a resistive vc node grows 4 to 7.5 times as C_I charges, so the limit cycle
       reaches 57 to 168 ps.
     - serious
     - vc is driven by an nfet_01v8_lvt source follower and the proportional units inject into vc, which C_I
       never sees.
     - Row prop_step of signoff/pll.toml (bench prop): vc step 300 ns after a toggle of the tracking pair over
       the step 5 ns after, at most 1.2, at every corner. Exists; state in the README table and
       signoff/pending.
   * - DR-2
     - Two cycles of latency in the proportional path give a 27.5 ps limit cycle and 45 to 55 ps of wander.
     - serious
     - The detector's retime flop samples on the falling reference edge and drives the proportional units
       through kit gates; the logic register serves the integral path only.
     - Loop bench: the transistor run prints latency_ns, the time from a reference edge to the change of bb
       that drives the proportional units (half a period plus the retime delay). Exists at the typical corner;
       the wander row comes with an 80-cycle in-lock transistor run.
   * - DR-3
     - The fine unit is 0.11 to 0.31% of f, and the modulator's 1/16 pattern at 3.1 MHz passes a 30 to 60 ns
       pole, giving 38 to 60 ps of wander at the fast corner.
     - serious
     - Fine and dither units reach vi through their own R_F and C_F (about 250 ns). The integral's tracking
       step is 1/1024 unit.
     - Model wander over all 16 words comes with the model; the transistor loop at the fast corner with the
       word at 1/16 and 15/16 comes with the corner loop runs.
   * - DR-4
     - Acquisition with 1% proportional and a 1/16 unit integral step takes 11 to 25 us to lock.
     - serious
     - Acquisition integral step 1/2 unit, a middle gear (0.1%, 1/32 unit), one gear down after 16 balanced
       cycles with no slip.
     - Model bench, cold start from reset at ratio 8 over three start phases: 6.13 us at the typical corner,
       6.05 us at the fast corner; none at the slow corner, whose top band is 355 MHz. Logic bench: cold lock
       at each ratio and the gear shift at the worst phase. Changed in design: acquisition step 1/8 unit,
       middle step 1/64 unit and 32-cycle hand-over windows, for the fine path's latency (design notes).
       Exists; cold_lock passes at the typical and fast corners and fails at the slow one (signoff/pending)
       in the CI run of commit e553cf4.
   * - DR-5
     - A 64-cycle lock window and a divider restarted while vi settles give relock times of 2.1 to 4.7 us.
     - serious
     - 16-cycle lock window; on relock the codes load, vi settles for 0.25 us, the divider restarts on a
       reference edge and the loop enters the middle gear.
     - Model bench, relock 400 to 300 MHz over three ring phases: 1.13 us at the typical corner, 1.25 us at
       the fast corner. Logic bench: the order of codes, wait, release and gears on every ratio change.
       `make step` comes with the frequency step.
   * - DR-6
     - The band count samples a Gray counter that changes up to 1.2 ns after the divider's state bits and reads
       8 counts low in a quarter to half of all searches.
     - serious
     - Gray state bits and two Gray counters on opposite mod_clk edges, chosen by the sampled state's top bit.
     - div_count gives Gray state bits with mod_clk after state2 (benches/div_design.sp). Logic bench: the
       reference swept over a mod_clk period in 50 ps steps and every counting window of every run show no
       count error (row logic_band_count, and the logic fault reads the wrong counter). Exists and passes in
       the CI run of commit e553cf4, with the fault caught.
   * - DR-7
     - Single-output level shifters need an extra inverter for the complements, 20 to 85 ps of skew.
     - serious
     - Five phase_ls cells with a true and a complement output of equal stage count and edge sense.
     - Phase bench (bench phases) prints even and odd spacings near 400 MHz. Exists and fails: the complement
       taps skew even against odd, so the spacing row stays open.
   * - DR-8
     - PMOS n-wells on vdd see ring nodes at -0.54 V, 2.43 V across a junction.
     - serious
     - Boosted PMOS sit in n-wells on a 0.69 vdd divider or on their own boosted source; the stress figure
       includes bulk terminals.
     - Oscillator bench (bench osc) prints stress_max_v over every terminal pair of every ring device, bulk
       included, in the top band. Exists; state in the README table.
   * - DR-9
     - A transistor lock run that must show a held lock needs 35 to 52 minutes a corner.
     - serious
     - A lock run in the middle gear from preset codes, held for 32 cycles, and an in-lock stretch of at least
       80 cycles; the two-run form where a corner exceeds 30 minutes.
     - The loop bench runs the two-run form at every corner with an 80-cycle in-lock run on transistors in
       eight segments (design notes, loop bench at every corner). CI run of 2217865: locked at the typical
       corner (wander 21.5 ps, power 4.087 mW) and at the fast corner (wander 25.2 ps); no run at the slow
       corner (range_high). model_match open at the fast corner (28.6%).
   * - DR-10
     - Resistor and follower noise on vc were not in the jitter budget.
     - minor
     - R_L kept to a few kilohm and C_I sized for vc noise at or below -100 dBc/Hz at 1 MHz.
     - Comes with the budget bench.
   * - DR-11
     - A spread read as a factor of 0.7 puts the top band at 371 MHz at the slow corner.
     - minor
     - The span is set from the first oscillator bench's measured spread, with 5% margin at each end.
     - Oscillator bench range rows. Exists: range_low is met at every corner and range_high at the typical and
       fast corners; it fails at the slow corner (355.3 MHz), where the stress limit at the fast corner caps
       the span (design notes, ring speed and bootstrap charge drift).

Findings of the review of the first loop
----------------------------------------

After the first loop locked at the typical corner, its netlists, logic, benches and CI run were read again,
one reviewer each on circuits, logic, verification and structure, and a last reviewer read the changed plan
(DR-20 to DR-24).

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 38

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - DR-12
     - The network is ratioed to vdd, so the top band reaches 355 MHz at the slow corner, the ring is
       overstressed at 1.89 V, and a 1% supply drift in lock moves vi by about 21 fine units.
     - serious
     - Network rail and unit bias from a bandgap vref; ring speed at equal stress (DR-22); span reset from the
       measured spread.
     - Repaired: the network runs from vref with a replica clamp of the top band. Osc bench (signoff sim,
       schematic): vi at fine 8 of any band moves 1.08, 0.92 and 1.28 fine units over 1.71 to 1.89 V at the
       typical, slow and fast corners (row vi_supply_move); top band 414.3, 362.3 and 461.4 MHz; stress
       1.856 and 1.816 V at the typical and slow corners, 1.9415 V at the fast corner from a level shifter's
       output overshoot. range_high at the slow corner and stress at the fast corner stay open
       (signoff/pending); stress at 1.89 V at every process has its own row (stress_high_supply).
   * - DR-13
     - Phase spacing 50 to 160 ps: complement taps switching near 0.2 V, short shifter mirrors, and a phases
       bench at a fixed band.
     - serious
     - phase_ls against vmid with mirror-image true and complement paths, matched ring edges, long mirrors;
       the bench finds the 400 MHz codes at each corner.
     - Repaired in part: the phase bench finds the 400 MHz codes at each corner (band 30, fine 11,
       398.86 MHz at the typical corner) and prints even and odd steps apart; the systematic row
       spacing_systematic is added. With the shifters against vmid the error is 56.2 ps with no mismatch,
       from the ring's duty at vmid and the shifters' own even-odd error; spacing and spacing_systematic
       stay open (signoff/pending).
   * - DR-14
     - The ring has a stable dc point and never starts from a vc ramp.
     - serious
     - ring_enable from the sequencer.
     - Repaired: the ring has an enable and starts from it with no initial condition on the ring. Start
       bench (signoff sim, schematic): full swing 10.07, 9.80 and 13.51 ns after the enable at the typical,
       slow and fast corners (row ring_start).
   * - DR-15
     - The power-on reset trips at about 1.9 V when cold at the slow corner and releases early when hot.
     - serious
     - A divider of vdd against vref with hysteresis and a release delay.
     - Repaired: a divider against vref with hysteresis, a vref check, and a delta-vbe supply floor of the
       reset's own that sets the release on fast ramps, where vref is still low. Reset bench
       (benches/por.sp, signoff sim, schematic): timer start at 1.619, 1.622 and 1.611 V on a 10 us ramp,
       delay after 1.62 V of 3.77, 4.68 and 3.12 us, held low without the bandgap at every corner (rows
       reset_release, reset_delay, reset_needs_vref). At the crossings ss at -40 C and ff at -40 C with high
       passives the release is 1.677 and 1.694 V (design bench; corner_crossings in signoff/pending).
   * - DR-16
     - A coarse-hi step switches 180 unit cells and fails the 20% overlap in about one part in six at the
       major carries; coarse units have no dump path.
     - serious
     - Larger common-centroid units on one bias branch, an 11-unit band step where needed, dump paths.
     - Repaired: larger units on one bias branch with dump paths. Osc bench: smallest overlap 24.8, 25.0
       and 24.6% at the typical, slow and fast corners (row band_overlap); the overlap over eight mismatch
       samples at the typical corner has its own row (overlap_mismatch, overlap bench).
   * - DR-17
     - Straps as asynchronous reset values, bb through 14.7 ns of logic, mod_clk stopped through a relock, a
       fine word that crossed about 21 times in 100 cycles, and a code parked at an end for ever.
     - serious
     - Constant reset values and straps loaded in the first state; both next states computed ahead of bb;
       only div_tspc and the ratio counter reset, for one reference cycle; a new slot every reference cycle
       in the fine path; band hop and cal_fail rules.
     - Logic bench (bench logic): cold lock at each ratio, failed calibration, ratio changes, bad ratio,
       reset during a search and during a word transfer, the fine word at every ratio, and the reference
       swept over a mod_clk period; reset test in Icarus. The flow's slack rows come with the flow.
   * - DR-18
     - The ten transistor cycles cost 3.1 to 7.5 CPU seconds a simulated ns, and a CI run on a fresh clone
       timed out in the loop bench after 60 minutes.
     - serious
     - Only the read vectors saved, a time-out with room for a machine twice as slow, CPU and wall time of
       every bench in the log; reltol, the probe run and segmented in-lock runs come with the loop at every
       corner.
     - Every transistor bench saves only what it writes and prints cpu_s and wall_s; the in-lock run is
       segmented, each segment at most 377 s of CPU in the CI run of 2217865, with reltol 1e-3 for every
       bench and xtrtol 7 in the loop's decks (XSPICE devices otherwise cut trtol to 1, which is why trtol
       changed nothing in the review's measurement); the model and loop benches share the block
       measurements. That CI run took 55.5 minutes in all (design notes, tolerance of the sign-off).
   * - DR-19
     - The settling run was behavioural beyond the oscillator and dividers, and the sign check could pass a
       wrong loop; runs that ended early passed.
     - serious
     - Settling run with only the oscillator and dividers behavioural; the sign from late against early
       calls; runs must reach their stop time.
     - Built: benches/loop_settle.sp with vc_dac, follower, prop, bbpd, ref_buf, bandgap and por on
       transistors; the sign check from the change of error after late against early calls, with tests of
       a late-read detector, a stuck detector and a truncated trace (tests/test_loopcheck.py). The settling
       run locked at the typical and fast corners in the CI runs of 2aa4dbf and 2217865.
   * - DR-20
     - Enable released with every cell low launches the in-phase mode or nothing.
     - serious
     - Alternating levels with one stage inconsistent while enable is low.
     - Repaired: stage 0 alone holds the inconsistent level and launches one edge. Start bench as for DR-14,
       two mismatch samples at 10.37 and 10.68 ns (ring_start_mismatch). The planted slip fault_start_tied
       ties stage 0's start to vdd like the others and raises start_stress to 2.84 V at the typical corner;
       signoff cannot judge it while start_stress fails at the fast corner (signoff/pending).
   * - DR-21
     - In standby at the 400 MHz codes the unloaded follower lifts vc to 0.84 to 0.94 V, and the first
       boosted cycles after enable see up to 2.35 V.
     - serious
     - vi at band 0 whenever ring_enable is low; the codes load after enable within the wait for vi.
     - Logic bench: start order and standby cases check band 0 on the coarse lines whenever ring_enable is
       low, and the codes one cycle after enable. Start bench: stress over the first 50 ns after the enable
       with vi at band 0 is 1.885 and 1.860 V at the typical and slow corners and 1.9405 V at the fast
       corner, at a level shifter's output, which overshoots the 1.89 V supply; three recorded attempts
       leave it out of reach with the present shifter (start_stress, open in signoff/pending).
   * - DR-22
     - At the slow corner the first ring gives about 355 to 371 MHz at vc 0.74 V; the oscillator bench ran
       on an ideal vref.
     - serious
     - Ring resized or its worst pair lowered; top band limited by a replica follower; the bandgap in every
       bench with vc_dac.
     - The bandgap is in every bench that holds vc_dac. The top band is limited by vc through a replica of
       the follower. range_high: 414.3 MHz at the typical corner, 362.3 MHz at the slow corner
       (osc bench), open: the ring's resizing at the stress limit failed at the low end (attempt 6 in the
       design notes) and the pseudo-differential fallback is reviewed before it is built. In the phase
       bench's mismatch samples of the CI run of 7db22d5 the top band fell to 335 to 402 MHz at the typical
       corner and 263 to 400 MHz at the slow corner, so the clamp's spread under mismatch needs its own
       measurement.
   * - DR-23
     - A code stored at 1.71 V and reloaded at 1.89 V is up to four units stale, beyond the 1% pair, and
       relock with a frozen integral takes over 6 us.
     - serious
     - The acquisition integral runs while the pair acts, until bb first reverses. Changed in design: the
       pair first pulls the phase in alone for up to 25 cycles, because an integral running through the
       pull-in winds up by the phase error of the restart (design notes, gear dynamics); the integral runs
       when no reversal came.
     - Logic bench cases with a stored code six units off, and the model's stale relock row. Changed in
       design since: once an unanswered reversal or the pull-in limit shows a stale code, the acquisition
       integral runs from the end of the pull-in at 1/4 unit a cycle (the seek, doc/logic.rst). Exist and fail:
       3.225 us at the typical corner (signoff sim) and 3.345 us at the fast corner (design run) against
       1.5 us, model, after eight recorded attempts (design notes; signoff/pending).
   * - DR-24
     - A supply step of 4 to 6 mV in tracking gives 32 one-sign cycles while the phase has moved 9 ps, so
       lock is declared lost.
     - serious
     - A one-sign run of 16 in lock falls back to the middle gear with the flag held; loss only on a slip, a
       phase past a quarter period, or a code at an end after the band hop.
     - Logic bench cases for each rule; model supply steps and ramp. The logic bench cases exist and pass at
       the typical and fast sets; the model rows exist and fail, because the present network follows the
       supply (CI run of commit e553cf4; signoff/pending).

Findings of the review after the loop at every corner
-----------------------------------------------------

After the loop had run at the typical and fast corners, the ring core, phases, verification, logic and model,
and structure were read again, and one more reading covered the changes (DR-25 to DR-40).

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 38

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - DR-25
     - The cell's worst pair is (1+2β) vc, so vc stops at 0.757 V and the ring runs 341 to 347 MHz at the slow
       corner, about 324 MHz with wire loads.
     - serious
     - Light bootstrap capacitors, β about 0.55, pre-drivers shrunk with them, the low-end fade found and
       fixed, floorplan wire loads.
     - Built: two chains of the light cell (doc/ring.rst). The fade came from the standard-threshold
       pre-driver MPN at -40 C and is fixed with an lvt device; a 1 us run at band 0 at the fast corner runs
       without fade, latch or in-phase mode (benches/ring_lowend.sp). The top band at the 0.9 V ceiling on vc
       is 414.7, 360.8 and 469.7 MHz on the ring bench (tt, ss, ff) and 423.0 MHz in the core at the typical
       corner (loop bench's top-band run); range_high stays open at the slow corner after eight recorded
       attempts (design notes, two-chain ring core).
   * - DR-26
     - A single-ended ring sensed against vmid leaves 57 ps of spacing error with no mismatch and up to 150 ps
       with it; the shifter spreads 28 to 45 ps sigma.
     - serious
     - Pseudo-differential ring with weak couplers; ten identical phase_ls cells, each a crossing comparator
       with gain.
     - Built (spice/ring_phases.spice, doc/phase_ls.rst). Phases bench at the typical corner: 2.50 ps with no
       mismatch (spacing_systematic met there), 17.9 to 46.8 ps over the mismatch samples that gave a figure.
       The cell's delay sigma over 32 samples is 9.95 ps against 1.6 ps (make phase_ls_mismatch); spacing
       stays open.
   * - DR-27
     - Enable and start devices on vdd inside the cell read 1.89 V at any vc, so ring_fmax's rule would stop
       at vc = 0.
     - serious
     - ring_core holds only devices whose stress follows vc; the enable reaches it at vc level.
     - Built: enable_ls converts ring_enable to a vc-level enable with thick-oxide devices on vdd (at most
       0.80 V on its thin-oxide devices, ring bench); every signal of delay_cell swings within the node's
       range. The stress figure covers ring_core, enable_ls, phase_ls and the follower, 1.8 V devices only.
   * - DR-28
     - vref spreads from 1.085 to 1.430 V over eight mismatch samples.
     - serious
     - Core driven through its resistors from the amplifier's output, offset sigma at most 0.73 mV.
     - Built: the amplifier's output is vref and drives both branches through Rscale (doc/bandgap.rst). Rows
       vref_corners, vref_mismatch and vref_start of signoff/pll.toml (bench bandgap): vref 1.2354, 1.2300
       and 1.2331 V at the typical, slow and fast corners, and 1.2237 to 1.2446 V over eight mismatch samples
       at the typical corner, within ±2% of 1.2354 V (signoff sim, schematic). Exists and passes there.
   * - DR-29
     - The reset's floor and timer wait for vref, so it releases above 1.66 V at the cold crossings.
     - minor
     - Floor and timer biased from vdd, vref checked again at release.
     - Built: the floor, the comparator and the timer take their bias from Rbias on vdd, and vref's validity
       is checked again in the output gate (doc/por.rst). Rows reset_release, reset_delay and
       reset_needs_vref (bench por) pass at every corner: release 1.6174, 1.6172 and 1.6092 V (signoff sim,
       schematic). At the four crossings the timer leaves ground at 1.602 to 1.625 V (make crossings). Open:
       at the slow corner and two hot crossings rst_b rises while the slower-starting bandgap's vref is 0.85
       to 0.92 of its final value (signoff/pending, reset_vref_settle).
   * - DR-30
     - Wander and the carry figure come from ten-cycle segments restarted from the model.
     - serious
     - One continuous run of at least one modulator pattern.
     - Built: wander is read on one continuous transistor run of four cycles of lead and one pattern (16
       counted cycles), never restarted from the model, at every corner where the loop locks; make loop-long
       runs the run across a carry at the fast corner, which counts its crossings from the logic's
       thermometer bits. State in the README table (rows wander, wander_met_corners) and signoff/pending
       (carry_crossing_wander); the slow corner has no 400 MHz lock (range_high).
   * - DR-31
     - model_match from one 50 ps step resolves the slope only to one proportional call.
     - serious
     - An ensemble of steps, or the mean corrections after late and early calls.
     - Built over fewer cycles than the fix asks: the mean changes of error after late and after early calls
       over the 32 counted cycles of two one-pattern runs, against the model's runs from the same offsets to
       its turning point (row model_match). The figure does not repeat within the row's 20% (4.7% and 38.1% at
       the typical corner), so it stays open in signoff/pending and no own row holds it.
   * - DR-32
     - Benches share results through a cache, and pending rows hide regressions at the corners where a row is
       met.
     - serious
     - No shared results; rows of the project's own at the met corners.
     - Built: pll/shared.py is gone and every bench makes what it reads (design notes, benches without shared
       results); signoff/pll.toml holds a row of the project's own at the met corners of each row that is met
       only at some.
   * - DR-33
     - Relock from a code six units stale takes 3.7 to 4.6 us; cal_fail and the sequencer disagree on the
       codes.
     - serious
     - 16-cycle windows on every relock path; codes kept on cal_fail with the network at band 0.
     - Built for the stale path: 16-cycle windows in the seek, sweep, middle and tracking steps, and a pull-in
       limit of 25, 17 and 13 cycles at ratios 4, 6 and 8 in place of 25; the fresh path keeps its 8-cycle
       middle window, because 16 would put the fast corner's fresh relock (1.425 us) over 1.5 us. The codes
       kept on cal_fail exist and pass: the logic bench's failed-calibration cases compare the band and fine
       code in the registers and the store with their values before the failure, and again in standby with the
       network at band 0, at every parameter set (logic bench, model). model_stale_relock is still missed
       (signoff/pending), with the cycle count in the design notes.
   * - DR-34
     - A coupler on the boosted outputs conducts backwards and drains the light capacitors.
     - serious
     - Couplers between the pre-driver outputs, which swing 0 to vc.
     - Built: CMOS cross-coupled pairs on both pre-driver outputs of every stage. β read from the node swing
       with the couplers in is 0.39 to 0.44 on the high side and about 0.59 on the low side at the top band (ring bench,
       doc/ring.rst).
   * - DR-35
     - 460 MHz at the slow corner leaves 391 MHz after the 15% kept for extraction.
     - serious
     - At least 485 MHz at the slow corner with floorplan wire loads, couplers and both phase_ls inputs;
       feed-forward before anything else.
     - Missed: 360.8 MHz at the slow corner at vc 0.9 V (ring bench). Feed-forward pre-drivers gained about 3%
       and lowered the swing (attempt 7), heavier capacitors gain 1 to 2% each (attempts 6 and 8). range_high
       stays open at the slow corner.
   * - DR-36
     - A continuous wander run on the doubled ring may not fit 30 CPU minutes.
     - serious
     - Measure the doubled ring's CPU a cycle on a short run first.
     - Measured: the 36-cycle run takes 19.5 to 21.9 CPU s a cycle in design runs but took 1714 to 1899 s
       under the sign-off's full load, past the 30 CPU minutes. The carry run is the make target loop-long,
       and the sign-off's in-lock runs are two one-pattern runs side by side, 1300 and 1312 s at the typical
       corner (design notes, sign-off run time: operating points, in-lock runs and the slow corner's model).
   * - DR-37
     - Ten phase_ls with a 1.8 V output overshoot the 1.89 V supply by 40 to 55 mV.
     - serious
     - Output stage against its real load, or thick-oxide output devices driven by a stage within the limit.
     - Built: thick-oxide output inverter, the rest on a local rail below vdd. The stress bench at the typical
       corner and 1.89 V reads 1.863 V. The output itself goes up to 175 mV past vdd and 247 mV below ground
       into the divider's thin-oxide clock input, which no row covers yet (signoff/pending).
   * - DR-38
     - The systematic line is spent by the skew residue alone; 80 steps read at 3 sigma.
     - serious
     - Chain skew at most 10 ps; phase_ls sigma at most 1.6 ps, read at 3.5 sigma.
     - Chain skew 28 to 44 ps at 400 MHz (ring bench), missed after the attempts in the design notes; the
       phases at the typical corner still read 2.50 ps with no mismatch. phase_ls sigma 9.95 ps over 32
       samples, missed.
   * - DR-39
     - Stopped at the first reversal, the stale relock keeps about two units of error.
     - minor
     - Integral at the midpoint of the last two reversals, then the middle gear.
     - Built: at the seek's first long run the code is set to the midpoint of the integral at that run's two
       reversals, less the fine path's lag, plus the pair's share, followed by a pull-in and a sweep under the
       middle pair. model_stale_relock exists and fails: 3.225 us at the typical corner (signoff sim) and
       3.345 us at the fast corner (design run), model.
   * - DR-40
     - The bandgap's pair area holds the offset only for an nfet pair; the reset's window widens with vref's
       spread.
     - minor
     - nfet_01v8 pair or about 120 um² otherwise; reset window with mismatch 1.555 to 1.685 V.
     - Built with an nfet_01v8_lvt pair of 200 um² a side (nfet_01v8 lacks the gate drive at the emitter
       level at 100 C, and a 120 um² pfet_01v8_lvt pair spread 0.95 mV in a fixed-seed run of single
       devices), and a pfet_01v8_lvt load of 80 um² with 0.24 of the pair's gm; first-stage offset sigma 0.57
       to 0.64 mV (design notes). The vref row over eight samples passes. The reset's window with mismatch
       fails: make por_mismatch gives 1.397 to 1.781 V and one sample that never releases, set by the supply
       floor's comparator (signoff/pending, reset_mismatch).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Failing case
     - Fix
     - Test or run, and state
   * - 1
     - Opening a switch across R_F on entering tracking leaves the fine current charging C_F, so about 3.8 ns
       of phase is lost and lock is lost.
     - R_F stays in series in every gear. In the fast gears C_F is disconnected and held at the fine-node
       voltage by a two-stage transistor buffer; in tracking it is reconnected. Fine and dither units are
       current sources, so their weight does not depend on R_F.
     - vc_dac block bench: the step at vc when bypass falls is 0.011 mV (0.012 fine units) at the typical
       corner. The loop bench passes through this transition on every lock run.
   * - 2
     - A 1% supply drift after lock moves vi by about 13 fine units and the fine code runs to an end.
     - The network's units are current sources from a poly-resistor reference, which removes most of the
       supply term; a slow recentring path is still needed.
     - Listed in signoff/pending (supply_drift_tracking).
   * - 3
     - On relock the ring's phase at the restart is arbitrary, up to 3.3 ns of error for the middle gear.
     - Reset div_tspc as well and centre the restart; start with the 1% pair and a frozen integral.
     - div_tspc has a reset, and a relock releases div_tspc and the ratio counter one reference period after
       the reset on a reference edge; the logic bench checks the release on every ratio change. Exists and
       passes at the typical and fast sets in the CI run of commit e553cf4.
   * - 4
     - The fine code changes on ref_clk while the modulator word follows three mod_clk cycles later, about
       64 ps of wander around a carry.
     - The fine code and the word cross to the mod_clk domain together through eight slots and a Gray
       pointer, and the fine units and the dither change on the same mod_clk edge (pll_fine_path).
     - Model bench: wander across a carry of the fine code, 16.1 ps at the typical corner and 24.9 ps at the
       fast corner. The transistor run across a carry is listed in signoff/pending (carry_crossing_wander).
   * - 5
     - The first change to a ratio that never locked loads empty codes and cannot lock.
     - A valid bit for each ratio, with the band search when it is clear or when relock fails.
     - Logic bench case first_ratio_x6_searches: a first change to a ratio that never locked searches and
       locks. Exists and passes at the typical and fast sets, and fails at the slow set, which has no lock
       at ratio 8 to start from (CI run of commit e553cf4).

Findings of design work
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Id
     - Failing case
     - Fix or reason for none
     - Test or run, and state
   * - DW-1
     - The bootstrapped ring sized for vc at or below 0.6 V runs far slower than the plan's span of 150 to
       530 MHz: its pre-drivers switch the bootstrap capacitors from vc, and the boost needs capacitors many
       times the node capacitance.
     - The boost falls short of the ideal, so the worst terminal pair is about 2 vc and not 3 vc, and vc may
       rise to about 0.85 V with every pair under 1.89 V. A faster cell and a network span raised to match.
     - Oscillator bench on the repaired blocks (CI run of 09ec97c, schematic): range_high met at the
       typical and fast corners (414.3 and 461.4 MHz), missed at the slow corner (362.3 MHz), open with six
       recorded attempts in the design notes; stress met at the typical and slow corners, missed at the
       fast corner at a level shifter's output (1.942 V), open with three recorded attempts.
   * - DW-2
     - The ring has no start-up: from a vc ramp it rests at its dc point, because every driver gate sits below
       threshold there.
     - A start circuit driven by the sequencer; until then every bench starts the ring from initial
       conditions.
     - Listed in signoff/pending (ring_start).
   * - DW-3
     - The middle gear's integral hunts over several steps, so tracking starting from its last value inherits
       up to 0.2 MHz of frequency error and slips.
     - At the gear shift the integral takes the mean code of the balanced window plus the mean proportional
       contribution, and a slip before lock restarts the window instead of leaving tracking.
     - Behavioural loop (`make behavioural`) and the loop bench's fitted settling run lock from a 200 ps
       start through the shift.
   * - DW-4
     - Relock with stored codes missed 1.5 us at some ratio-change moments.
     - Bypass falls at the fresh middle gear, which also hands over when its pull-in ends.
     - relock_met_corners, slowest of twelve moments; exists and passes.
   * - DW-5
     - The top code's vc sat above 0.9 V: the clamp was set for a 1.22 V vref.
     - Clamp 0.7143 vref; network operating points by gmin stepping before source stepping.
     - vc_top, make vc-top: 0.8843 to 0.8953 V, schematic; passes. Mismatch open.
