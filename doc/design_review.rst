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
     - Middle and tracking gears exist in the logic and the behavioural loop (`make behavioural`); cold start
       over search residuals comes with the model and the band search.
   * - DR-5
     - A 64-cycle lock window and a divider restarted while vi settles give relock times of 2.1 to 4.7 us.
     - serious
     - 16-cycle lock window; on relock the codes load, vi settles for 0.25 us, the divider restarts on a
       reference edge and the loop enters the middle gear.
     - The 16-cycle window and the divider release on a reference edge exist in the logic. `make step` and the
       relock row come with the code store.
   * - DR-6
     - The band count samples a Gray counter that changes up to 1.2 ns after the divider's state bits and reads
       8 counts low in a quarter to half of all searches.
     - serious
     - Gray state bits and two Gray counters on opposite mod_clk edges, chosen by the sampled state's top bit.
     - div_count gives Gray state bits (block bench div_design.sp, sequence 7, 5, 4, 0, 1, 3, 2, 6 with no
       error up to 2.2 GHz at the typical corner). The band counter and its 50 ps sweep come with the band
       search.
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
     - The loop bench logs its CPU and wall time (loop.cpu_s, loop.wall_s). Exists at the typical corner. The
       full lock run would take about four hours, so the bench uses the two-run form (design notes).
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
     - Listed in signoff/pending (relock_phase_restart); comes with the code store.
   * - 4
     - The fine code changes on ref_clk while the modulator word follows three mod_clk cycles later, about
       64 ps of wander around a carry.
     - The fine code and the word cross to the mod_clk domain together through one handshake, and the fine
       units and the word change on the same mod_clk edge (pll_fine_path).
     - An in-lock run that crosses an integer boundary is listed in signoff/pending (carry_crossing_wander).
   * - 5
     - The first change to a ratio that never locked loads empty codes and cannot lock.
     - A valid bit for each ratio, with the band search when it is clear or when relock fails.
     - Listed in signoff/pending (first_ratio_change); comes with the sequencer.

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
     - Oscillator bench: range_high met at the typical and slow corners, missed at the fast corner
       (392 MHz), open with three recorded attempts; stress met at every corner.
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
