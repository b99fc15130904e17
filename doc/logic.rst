Loop logic
==========

pll_logic runs the loop filter, the sequencer and the code store on ref_clk, and the modulator and the band
counters on mod_clk (the oscillator divided by 8). Every register resets to a constant. The band and gear
lines, bypass, ring_enable and the divider reset come straight from registers, and bb, which arrives from
the detector's retime flop half a reference period after the rising edge, only selects between two next
states computed ahead of it.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 8 72

   * - Port
     - Dir
     - Function
   * - ref_clk, mod_clk
     - in
     - reference after ref_buf; oscillator divided by 8 from div_count
   * - rst_b
     - in
     - asynchronous reset, synchronised into each clock domain
   * - bb
     - in
     - detector call, high when fb is late
   * - state[2:0]
     - in
     - Gray code of the oscillator count modulo 8; state[2] is the level of mod_clk
   * - ratio[1:0]
     - in
     - 0, 1, 2 for 4, 6, 8; 3 is refused
   * - standby
     - in
     - holds the codes, returns vi to band 0 and then stops the ring; release relocks
   * - preset_load, preset_track, preset_band, preset_code
     - in
     - bench straps, loaded on the first clocked edge; a preset start skips the start order and the search
   * - coarse_hi_b[2:0], coarse_lo_b[6:0], fine_b[14:0], dither_b
     - out
     - active-low thermometer codes of the band and the fine code, and the modulator's bit
   * - bypass, gear[1:0]
     - out
     - C_F held when high; proportional pair (0 tracking, 1 middle, 2 acquisition, 3 none)
   * - ring_enable, div_rst_b, div_ratio[1:0]
     - out
     - ring enable; divider reset, low for one reference cycle; the divider's ratio
   * - lock, cal_fail, ratio_error
     - out
     - status flags

Sequence
--------

After reset the logic holds vi at band 0 for 0.26 us, raises ring_enable, and shows the codes one
reference cycle later. A cold start then runs a binary search over the 32 bands with the fine code at 8.0:
each trial settles for 15 reference cycles and counts oscillator cycles over 16. A trial band is kept while
its count is at most 1/64 above the target, so the target falls near the middle of the chosen band's fine
range. The divider is then restarted, so that the first feedback edge comes one reference period after the
release, within one oscillator period of a reference edge, and the gears run:

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 46

   * - Gear
     - Pair
     - Integral step
     - Leaves after
   * - acquisition
     - 1% of f
     - 1/8 fine unit
     - 32 balanced cycles, with the window's mean code and the pair's mean share as the new code
   * - middle
     - 0.1%
     - 1/64 unit
     - 32 balanced cycles, with the same hand-over
   * - tracking
     - 0.025%
     - 1/256 unit, 1/1024 in lock
     - 16 balanced cycles raise lock

Every window is a power of two, so that the mean code and the pair's share are shifts and no divider is
built. A cycle is balanced while the run of equal calls is at most four long. A gear that does not leave within
256 cycles falls back one gear, and acquisition falls back to the search. In acquisition a fine code within
a quarter unit of an end for 8 cycles moves the band by one and the code by 12 units the other way. The
integral steps are smaller than first planned because the fine path reaches the ring about seven reference
cycles after a step (design notes, gear dynamics).

In lock a run of 16 equal calls falls back to the middle gear with the lock flag held. Lock is lost when the
phase counted from the oscillator and reference edges passes a quarter of a reference period plus one
oscillator cycle (the count's uncertainty), or when the fine code reaches an end a second time after a band
hop; loss starts a relock from the present codes.

Relock
------

The code store keeps a band, a code and a valid bit for each ratio, written every cycle in lock. A ratio that
has held two cycles and differs from the active one loads its stored codes with bypass high, waits 13
reference cycles for vi, restarts the divider and pulls the phase in with the acquisition pair alone, with the
integral held. When bb reverses within the pull-in limit and answers within four calls, the stored code is
taken as fresh, and the middle pair settles the phase with the code held. Bypass falls there, so that C_F has
the middle gear's cycles to settle from the sample of the modulator's ripple that it takes when it is
connected; were bypass to fall at the hand-over to tracking, that sample would reach tracking as a frequency
step of up to one tracking pair. The middle gear hands over to tracking after 8 balanced cycles, or at the
reversal that ends its first run of more than four calls: that run pulls in the phase that the acquisition
pair left, up to one acquisition step, and at its reversal the phase lies within one middle step of the
turning point. Over twelve moments of the change from 400 to 300 MHz, 64 ns apart, the model bench relocks
within 1.141 to 1.297 us at the typical corner and 0.981 to 1.217 us at the fast corner (`signoff sim
signoff/pll.toml model`, model fitted on the schematic). A ratio without a valid entry is searched.

A reversal that is not answered within four calls, or no reversal within the pull-in limit, shows a stale
code. The pull-in limit is the time the 1% pair takes to pull in one oscillator period: 25 reference
cycles at ratio 4, 17 at ratio 6 and 13 at ratio 8. A stale code is then corrected in the steps below,
every window of them 16 cycles long, with bypass high.

.. list-table::
   :header-rows: 1
   :widths: 12 10 18 60

   * - Step
     - Pair
     - Integral step
     - Leaves after
   * - seek
     - 1%
     - 1/4 unit
     - the reversal that ends a run of more than four calls, at least five calls after the seek began; the
       code becomes the midpoint of its values at the run's two reversals, less the step times the fine
       path's lag of 7 cycles, plus the pair's share of the run (5 units)
   * - pull-in
     - 1%
     - 1/4 unit
     - a reversal answered within four calls, no sooner than 7 cycles after the code moved; a reversal that
       is not answered, or none within the pull-in limit, seeks again
   * - sweep
     - 0.1%
     - 1/8 unit
     - the reversal that ends a run of more than four calls, followed by a pull-in; the code becomes the
       code at the run's first reversal plus the pair's share (0.5 unit) and the run's error, 1/8 unit times
       (n - 7)^2 / 2n for a run of n calls, from a table. 16 balanced cycles instead hand over as the
       middle gear does
   * - middle
     - 0.1%
     - 1/64 unit
     - 16 balanced cycles, with the window's hand-over
   * - tracking
     - 0.025%
     - 1/128 unit
     - 16 balanced cycles raise lock

A hand-over code beyond an end of the fine range moves the band by one and the code by 12 units the other
way. A run of 16 equal calls in the middle gear of a fresh code, or of a stale code before its sweep, starts
the pull-in again, and a sweep follows it. After a sweep the middle gear keeps going, because its code only
needs the phase pulled in.

cal_fail rises, and the codes hold, when the search ends outside the band table (band 31 more than 1/16
slow, or band 1 more than 1/8 fast), when a band hop would pass band 0 or 31, or when the oscillator count
stops for 8 reference cycles while the ring is enabled; in the last case vi returns to band 0 and the ring
stops. In lock, a fine code at an end of band 0 or 31 first starts a relock, and cal_fail rises when its
acquisition meets the same end. The registers and the store keep the last band and fine code through the
failure and through standby, while the network shows band 0 whenever the ring is stopped. Standby and reset
clear cal_fail, and the release from standby relocks from the stored codes of the ratio then selected, or
searches when it has none.

Band count
----------

The count of oscillator cycles is read at each reference edge from the state bits and two 8-bit Gray
counters, one on each mod_clk edge, through equal two-flop synchronisers. While state[2] is high the falling
counter has been still for four oscillator cycles, and while it is low the rising one has, so the count is
the still counter times 8 plus the state. The counters leave reset on a falling mod_clk edge, so that the
rising counter always moves first. The count serves the search, the dead-ring check and the phase count in
lock.

Fine word
---------

A reference edge at which the fine code, the 4-bit word or the modulator enable changes writes them into the
next of eight slots and publishes that slot's Gray pointer on the same edge. An edge without a change
writes nothing. The modulator side reads the slot that its two-flop synchronised pointer names and registers
the fine thermometer and the dither bit from it on one mod_clk edge. A slot is rewritten eight changes
later, longer than the pointer takes to be read for any mod_clk above 17 MHz. A pointer held through reset
or standby therefore still names a slot that holds its own word when the ring starts at band 0, where
mod_clk runs below 17 MHz and the codes load.

Placement
---------

The logic fills a band of 380 x 140 um under the analog blocks (Floorplan), from a Yosys synthesis of 29,448
um2 of sky130_fd_sc_hd cells without timing constraints. Its code, gear, bypass, ring_enable and div_rst_b
outputs reach their blocks through the kit buffers of pll_core, and each line's route is a cwire_NET
there, from 3.54 fF (a fine line) to 27.64 fF (coarse_hi_b2).

Verification
------------

benches/logic/pll_logic_tb.sv closes the loops around an analog model in SystemVerilog with the parameter sets
of the three corners (tests/cases, written by pll/logic_cases.py from the model bench's measurements), and
benches/logic/pll_reset_tb.sv checks for unknown outputs after reset. Its ratio changes with stored codes run
both ways at seven moments 117 ns apart, so that the hand-overs meet the limit cycles at different points.
Besides its cases, the logic bench checks every mod_clk edge of every run: the slot that the modulator reads
must still hold the word published with its pointer (otherwise a write could meet the read at another phase of
the two clocks and tear the word), and every word held for a mod_clk period and a reference period must be
read. `make logic` runs both, and the logic bench of signoff/pll.toml prints logic.failures,
logic.count_failures and logic.unknown_outputs.
