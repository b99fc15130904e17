# elevatedswing-pll

elevatedswing-pll is the fabric clock IP of a network-on-chip switch on SKY130. It is a bang-bang digital PLL
that multiplies a 50 MHz reference by 4, 6 or 8 and gives ten phases of its output for mesochronous link
retiming. The oscillator is a five-stage bootstrapped ring whose supply vc follows, through a source follower,
a control voltage set by a 9-bit segmented network of PMOS current units. A sense-amplifier phase detector
drives small proportional current units straight into vc, and a proportional-integral filter in
SystemVerilog, with middle and tracking gears, sets the network's codes. A first-order modulator dithers the
fine unit.

```
 ref_in ─► ref_buf ─► ref_clk ────────────────────────────────────────┐
                        │                                              ▼
                        ▼                                   pll_logic (SystemVerilog)
 fb ◄── div_count ◄── div_tspc ◄── phase0                   integral, gears, lock,
  │        ├─► mod_clk (oscillator / 8) ─────────────────►  fine code and modulator
  │        └─► state[2:0] (Gray) ────────────────────────►      │ kit buffers
  ▼                                                             ▼
 bbpd: sense-amplifier flop, retime on the falling edge ─► bb ─► logic
                                   └─► prop (gear-enabled unit pairs) ──────┐
 vc_dac: coarse units ─► vi ◄─ R_F ◄─ fine + dither units, C_F held        │
                  vi ─► follower ─► vc ◄──────────────────────────────────┘
 phase[9:0] ◄── phase_ls x5 ◄── ring_core (5 bootstrapped delay cells)
```

## State of the design

The circuit repairs of the first loop's review are joined in pll_core: a bandgap (doc/bandgap.rst), the
network's rail and unit bias on its vref with a replica clamp of the top band (doc/vc_dac.rst), a power-on
reset that compares vdd against vref (doc/por.rst), the ring with an enable and a vmid divider
(doc/ring.rst), and level shifters that compare each node against vmid (doc/phase_ls.rst). Each has a design
bench under benches/ (`make design` writes what they include, `make crossings` runs them at four crossings).
The benches of the sign-off run at every corner on them: the oscillator bench over every band, with the
divider at the bands the search visits and the stress of every device of the ring core, the level shifters
and the follower; the phase bench at the codes that give 400 MHz at its corner; a start bench from the
ring's enable; a reset bench on supply ramps; an overlap bench under mismatch; and a stress bench at 1.89 V.
The network now follows vref (vi moves about one fine unit over the supply range), the ring starts from
its enable at every corner, and the reset releases at 1.61 to 1.62 V on a 10 us ramp at every corner through
a supply floor of its own (CI run of 09ec97c, schematic). Missed in that run: the top band at the slow corner
(362 MHz), the phase spacing (43 to 58 ps with no mismatch, from the ring's duty at vmid and the shifters),
and the stress at the fast corner, at
1.89 V and in the start, where a level shifter's output overshoots the 1.89 V supply by 40 to 55 mV through
its gate-drain capacitance (three recorded attempts, out of reach with a thin-oxide output stage at that
supply). The rows still open are in signoff/pending, and the design notes give the attempts.

Every analog block is a first-cut transistor schematic without wire loads (signoff/pending). No block is drawn yet. The
logic is complete: sequencer, band search with a Gray band count, three gears with hand-over, code store and
relock, lock rules, standby, and the failure flags (doc/logic.rst). It is checked by a self-checking bench in
Icarus around an analog model of each corner, and the loop is fitted at each corner into a behavioural
model, with a Verilog-A oscillator and the logic through d_cosim, whose block parameters the model bench
measures on the transistors at the same corner. The loop bench uses the specification's two-run
form at every corner: a settling run in which every block but the oscillator and the dividers is on
transistors, with the fitted Verilog-A oscillator and the behavioural divider, and an in-lock run of 80
reference cycles with every block on transistors, run as eight segments side by side, each started from the
model's state at its first cycle (design notes, loop bench at every corner). No single transistor run shows
the loop settling from a phase error; the settling run shows that with the fitted oscillator. The rows still open, and why, are
in signoff/pending; the design notes record the failures met and the attempts at missed limits.

## Results

Figures on schematics without wire loads, on the repaired blocks. Each names the bench that made it; model
means the fitted behavioural loop, schematic the transistor circuits. "CI" is the clean-clone CI run of
commit 09ec97c (every bench at once, SIGNOFF OPEN below); "sim" is `signoff sim signoff/pll.toml BENCH
--corner ...` one bench at a time.

| Figure | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
| Highest frequency, band 31, fine 15 | 414.3 MHz | 362.3 MHz | 461.4 MHz | at least 400 MHz | bench osc, schematic (CI) |
| Lowest frequency, band 0, fine 0 | 81.7 MHz | 101.6 MHz | 60.2 MHz | at most 200 MHz | bench osc, schematic (CI) |
| Smallest band overlap | 24.8% | 25.0% | 24.6% | at least 20% | bench osc, schematic (CI) |
| Smallest band overlap, eight mismatch samples, on vi | 21.7% | | | at least 20% (own row) | bench overlap, schematic (CI) |
| Divider miscounts at the bands the search visits | 0 | 0 | 0 | none | bench osc, schematic (CI) |
| Stress, every terminal pair, top band | 1.856 V | 1.816 V | 1.942 V | at most 1.89 V | bench osc, schematic (CI) |
| Stress, top band at 1.89 V | 1.942 V | 1.941 V | 1.942 V | at most 1.89 V (own row) | bench stress, schematic (CI) |
| Move of vi at fine 8 over 1.71 to 1.89 V | 1.08 units | 0.92 units | 1.28 units | at most 4 units (own row) | bench osc, schematic (CI) |
| Ring start to full swing after enable | 10.07 ns | 9.80 ns | 13.51 ns | at most 20 ns (own row) | bench start, schematic (CI) |
| Ring start, two mismatch samples | 10.76, 10.07 ns | | | at most 20 ns (own row) | bench start, schematic (CI) |
| Stress in the first 50 ns after enable | 1.885 V | 1.860 V | 1.9405 V | at most 1.89 V (own row) | bench start, schematic (CI) |
| Reset timer start on a 10 us ramp | 1.619 V | 1.622 V | 1.611 V | 1.58 to 1.66 V (own row) | bench por, schematic (CI) |
| Reset delay after 1.62 V, shorter ramp | 3.77 us | 4.68 us | 3.12 us | at least 0.5 us (own row) | bench por, schematic (CI) |
| Phase spacing error, no mismatch (at MHz) | 57.0 ps (398.7) | 44.4 ps (362.1) | 58.3 ps (400.3) | at most 5 ps (own row) | bench phases, schematic (CI of 71773a1) |
| Phase spacing error, mismatch samples at the corner's codes (runs that gave a value) | 69.1 to 140.4 ps (8) | 58.1 to 131.1 ps (7) | 66.9 to 150.7 ps (8) | at most 20 ps | bench phases, schematic (CI of 71773a1) |
| Proportional step, 300 ns over 5 ns | 0.994 | 1.005 | 0.982 | at most 1.2 | bench prop, schematic (CI of 71773a1) |
| Cold start to lock at 400 MHz, worst of 3 start phases | 7.25 us | no lock (top band 362 MHz) | 5.89 us | at most 8 us | bench model, model (CI) |
| Relock 400 to 300 MHz, stored codes | 1.325 us | no 400 MHz lock | 1.245 us | at most 1.5 us | bench model, model (CI) |
| Relock from a code six units stale | 4.29 us | none | 3.69 us | at most 1.5 us (own row) | bench model, model (CI) |
| Wander in lock, worst of 16 words (word); across a carry | 16.1 ps (5); 15.3 ps | none | 24.0 ps (14); 28.3 ps | | bench model, model (CI) |
| Reference spur | -82.2 dBc | none | -73.7 dBc | at most -35 dBc (stretch) | bench model, model (CI) |
| Lock held through 20 mV supply steps, and a 1.71 to 1.89 V ramp | yes, yes | no lock | yes, yes | held (own rows) | bench model, model (CI) |
| Lock at 400 MHz: settling run and 80-cycle in-lock run (lock_typical, lock_corners) | locked | no run (top band 362.9 MHz) | not locked (segments drift 25 ps a cycle early) | locked | bench loop, schematic with fitted oscillator and divider in the settling run (CI of 2aa4dbf) |
| Settling run from 200 ps in the middle gear: lock flag held from | 1.299 us | no run | 1.119 us | held 32 cycles | bench loop, schematic blocks with fitted oscillator and divider (CI of 2aa4dbf) |
| Wander in lock, 80 transistor cycles at the model's worst word (word) | 17.3 ps (2) | no run | 275.9 ps (7), drifting | at most 40 ps | bench loop, schematic (CI of 2aa4dbf) |
| Wander across a carry of the fine code | | | 61.1 ps, no crossing | at most 40 ps (own row) | bench loop, schematic (CI of 2aa4dbf) |
| Supply power in lock at 400 MHz | 4.082 mW | | | at most 14 mW | bench loop, schematic (CI of 2aa4dbf) |
| Model against transistors on a 50 ps step (slew, transistors against model) | 29.9% (7.41, 5.70 ps a cycle) | no run | no figure (no recovery) | at most 20% | bench loop, model and schematic (CI of 2aa4dbf) |

The phase bench finds the codes for 400 MHz once a corner, without mismatch, and reads every mismatch sample
at them; in the CI run of 71773a1 the samples ran there at 289 to 486 MHz at the typical corner, 263 to 433
MHz at the slow corner and 273 to 505 MHz at the fast corner, because the bandgap's vref spreads from about
1.07 to 1.43 V under mismatch and the network's span with it (design notes, bandgap under mismatch). One of
the 24 sample runs stopped on an operating point that the kit resistors' voltage coefficient sent out of range.

CI time: the clean-clone CI run of commit 09ec97c took about 122 minutes, over the 100 minutes that .ci/run
must keep, and the project's CI stopped the run of 5bc61b9 at its 7200 s. The benches now share the
network's table and the phase codes at each corner, and read shorter where the figures hold (design notes,
sign-off run time). The clean-clone CI run of commit 71773a1 took about 115 minutes in all, 6843 s of it in
the sign-off, SIGNOFF OPEN, on a day when the machine ran every bench markedly slower than in the earlier
runs (the oscillator bench at the typical corner took 3364 s of CPU for less work than the 2054 s of the run
of 589be38, and the loop bench's chain 5166 s of wall time against 3652 s); ci_time stays in signoff/pending.
The clean-clone CI run of commit 2aa4dbf, the first with the loop's in-lock run on transistors at the typical and fast corners, failed: the loop bench took 13498 and 21438 s of CPU there at a higher priority than the other benches, and the oscillator bench at every corner and the model bench at two corners were stopped at their time-outs (design notes, loop bench at every corner). Every bench now runs at the same priority, and the loop's rows of the table come from that run. The other rows of the table name the run of 09ec97c.

The model bench measures the network at all 512 codes (a staircase transient of the network and the bandgap,
since signoff's ngspice starts every point of a dc sweep cold), the ring against vc from six transient runs,
each gear's pair, the detector's offset and latency, and the dividers' delays, on the transistors. In the CI
run of 09ec97c it took 3260 s of simulator CPU and 2516 s of wall time at the typical corner beside every
other bench.

The logic bench (bench logic, `make logic`) runs 42 cases at each of the three parameter sets in about
150 s. At the typical and fast sets every case passes but the three relocks from a code six units stale,
which take longer than 1.5 us. At the slow set the 23 cases that lock at ratio 8, or start from a lock
there, fail because that set's band table tops out at 355 MHz. The band count's own cases (the reference swept over a mod_clk period in 50 ps steps, and
every counting window of every run) show no count error, and the reset test leaves no output unknown.

The loop bench at the typical corner in the clean-clone CI run of 2aa4dbf: preset band 30, fine code 11.125
(word 2, the model's worst), tracking pair 0.0265% of f; the settling run held its lock flag from 1.299 us with
a mean error of -9.6 ps in lock, close to the detector's turning point of -10.5 ps, which comes from fb's
slower edge at the detector (design notes, loop bench at every corner); the eight in-lock segments counted
eight oscillator cycles in every feedback period and called both ways in each. The bench took 13498 s of CPU
and 3952 s of wall time beside every other bench, each segment at most 1277 s of CPU. The step's response
on transistors is 29.9% faster than the model's, so model_match is open (signoff/pending).

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, xschem, Verilator, Icarus Verilog, OpenVAF, GNU make,
a C++ compiler, Python 3 with NumPy and pytest, the SKY130 PDK under `$PDK_ROOT` (sky130A), and `signoff`, the sign-off command. Only
a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list.

## Use

On a fresh machine, these two commands do all the set-up and run:

```
make typ      # netlists, the logic model, then the loop bench at 400 MHz at the typical corner
make test     # netlists, the logic model, then the tests of the measurement code
```

`make behavioural` closes the loop on behavioural blocks around the same logic. `make logic` runs the logic
bench and the reset test in Icarus. `make model` runs the model bench at the typical corner
(`MODEL_CORNERS="tt_027C_1v80 ss_100C_1v71 ff_n40C_1v89"` for all three) and writes the logic bench's
parameter sets in tests/cases from its measurements. `make corners` runs the loop bench at every corner and
fails if it fails at any; at the slow corner it stops at once, since the top band there lies below 400 MHz. The targets `make budget`, `make step`,
`make layout` and `make datasheet` are not built yet and fail with a message.

`make design` writes what the design benches under benches/ include: each cell as a plain subcircuit
(build/netlist/CELL.sub.spice) and a header for each corner (build/header/CORNER.spice). A design bench then
runs from the project's root with `ngspice -b benches/NAME.sp`; its first include line picks the corner.
`make crossings` runs every design bench once at four crossings of the corners (slow and cold; fast and hot
at 1.71 V; slow transistors with low resistors and capacitors; fast transistors with high ones, see
pll/headers.py) and leaves each log in build/crossings; the design notes record what they showed.

The continuous integration script `.ci/run` builds everything from source, runs `make test`, then
`signoff run signoff/pll.toml` whole, and prints signoff/pending.

## Files

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics |
| spice | ring_core and pll_core, the levels above the leaf cells |
| rtl | the logic in SystemVerilog, and the vector wrappers that d_cosim loads |
| model | the behavioural divider in SystemVerilog and the Verilog-A oscillator of the model |
| pll | deck writers and measurement code of the benches, in Python |
| benches | block design benches, the model's deck, and the logic bench in benches/logic |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review findings and design notes |
| tests | tests of the measurement code, the logic bench's parameter sets (tests/cases), the planted faults (tests/faults) |
