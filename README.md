# elevatedswing-pll

elevatedswing-pll is the fabric clock IP of a network-on-chip switch on SKY130. It is a bang-bang digital PLL
that multiplies a 50 MHz reference by 4, 6 or 8 and gives ten phases of its output for mesochronous link
retiming. The oscillator is a pseudo-differential ring of two five-stage bootstrapped chains held in antiphase
by weak couplers, and each phase is taken at a crossing of a node and its complement. The ring's supply vc
follows, through a source follower, a control voltage set by a 9-bit segmented network of PMOS current units. A sense-amplifier phase detector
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
 ring_enable ─► enable_ls ─► enable at vc level ─┐
                                                 ▼
 phase[9:0] ◄── phase_ls x10 (crossing of node_k, node_b_k) ◄── ring_core (2 chains x 5 delay_cell, couplers)
```

## State of the design

The ring core is two chains of five light bootstrapped cells (doc/ring.rst), held in antiphase by CMOS
couplers on their pre-driver outputs and started from a held state by a vc-level enable (enable_ls, whose
thick-oxide devices alone see vdd). Ten identical phase_ls cells (doc/phase_ls.rst) each sense a crossing of a
node and its complement with a PMOS pair ahead of a thick-oxide output inverter, and phase j rises j tenths
of a period after phase0 (spice/ring_phases.spice). The ring core's nets, the phase nets and the divider's
input carry floorplan wire loads. The network clamps the top code's vc at 0.89 V, below the specification's
0.9 V ceiling, and its span puts band 0 near vc 0.64 V (doc/vc_dac.rst). The bandgap, the power-on reset and
the other blocks are as before (doc/bandgap.rst, doc/por.rst). Each block has a design bench under benches/
(`make design` writes what they include, `make crossings` runs them at four crossings).

The benches of the sign-off run at every corner on them, and none reads another's results: the oscillator
bench over every band, with the divider at the bands the search visits and the stress of every 1.8 V device
of the ring core, its enable, the phase_ls cells and the follower; the phase bench at the codes for 400 MHz,
which every run, mismatch sample or not, finds on its own circuit; a start bench from the ring's enable; a
stress bench at 1.89 V; the proportional bench; a reset bench; and an overlap bench under mismatch. The
model bench runs at every corner and the loop bench at the typical corner only, until the loop's runs on the
doubled ring are sized from its measured CPU a cycle. The rows still open, and why, are in signoff/pending,
and the design notes give the attempts at every missed limit.

The blocks outside the ring core and the phases carry no wire loads yet (signoff/pending). No block is drawn yet. The
logic is complete: sequencer, band search with a Gray band count, three gears with hand-over, code store and
relock, lock rules, standby, and the failure flags (doc/logic.rst). It is checked by a self-checking bench in
Icarus around an analog model of each corner, and the loop is fitted at each corner into a behavioural
model, with a Verilog-A oscillator and the logic through d_cosim, whose block parameters the model bench,
and the loop bench on its own, measure on the transistors at the same corner. The loop bench uses the specification's two-run
form: a settling run in which every block but the oscillator and the dividers is on
transistors, with the fitted Verilog-A oscillator and the behavioural divider, and an in-lock run of 80
reference cycles with every block on transistors, run as eight segments side by side, each started from the
model's state at its first cycle (design notes, loop bench at every corner). No single transistor run shows
the loop settling from a phase error; the settling run shows that with the fitted oscillator. The rows still open, and why, are
in signoff/pending; the design notes record the failures met and the attempts at missed limits.

## Results

Figures on schematics without wire loads, on the repaired blocks. Each names the bench that made it; model
means the fitted behavioural loop, schematic the transistor circuits. "CI" is the clean-clone CI run of
commit 2217865 (every bench at once at reltol 1e-3, SIGNOFF OPEN below); "sim" is `signoff sim
signoff/pll.toml BENCH --corner ...` one bench at a time.

| Figure | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
| Highest frequency, band 31, fine 15 | 414.0 MHz | 362.1 MHz | 461.1 MHz | at least 400 MHz | bench osc, schematic (CI) |
| Lowest frequency, band 0, fine 0 | 81.7 MHz | 101.6 MHz | 60.2 MHz | at most 200 MHz | bench osc, schematic (CI) |
| Smallest band overlap | 24.8% | 25.0% | 24.6% | at least 20% | bench osc, schematic (CI) |
| Smallest band overlap, eight mismatch samples, on vi | 21.7% | | | at least 20% (own row) | bench overlap, schematic (CI) |
| Divider miscounts at the bands the search visits | 0 | 0 | 0 | none | bench osc, schematic (CI) |
| Stress, every terminal pair, top band | 1.852 V | 1.816 V | 1.941 V | at most 1.89 V | bench osc, schematic (CI) |
| Stress, top band at 1.89 V | 1.941 V | 1.939 V | 1.941 V | at most 1.89 V (own row) | bench stress, schematic (CI) |
| Move of vi at fine 8 over 1.71 to 1.89 V | 1.08 units | 0.92 units | 1.28 units | at most 4 units (own row) | bench osc, schematic (CI) |
| Ring start to full swing after enable | 10.07 ns | 9.80 ns | 13.50 ns | at most 20 ns (own row) | bench start, schematic (CI) |
| Ring start, two mismatch samples | 10.76, 10.07 ns | | | at most 20 ns (own row) | bench start, schematic (CI) |
| Stress in the first 50 ns after enable | 1.885 V | 1.860 V | 1.936 V | at most 1.89 V (own row) | bench start, schematic (CI) |
| Reset timer start on a 10 us ramp | 1.618 V | 1.622 V | 1.612 V | 1.58 to 1.66 V (own row) | bench por, schematic (CI) |
| Reset delay after 1.62 V, shorter ramp | 3.76 us | 4.67 us | 3.13 us | at least 0.5 us (own row) | bench por, schematic (CI) |
| Phase spacing error, no mismatch (at MHz) | 57.1 ps (398.7) | 44.4 ps (362.1) | 58.1 ps (400.2) | at most 5 ps (own row) | bench phases, schematic (CI) |
| Phase spacing error, mismatch samples at the corner's codes (runs that gave a value) | 68.9 to 139.4 ps (8) | 57.7 to 131.2 ps (7) | 66.6 to 150.3 ps (7) | at most 20 ps | bench phases, schematic (CI) |
| Proportional step, 300 ns over 5 ns | 0.996 | 1.010 | 1.000 | at most 1.2 | bench prop, schematic (CI) |
| Cold start to lock at 400 MHz, worst of 3 start phases | 7.39 us | no lock (top band 362 MHz) | 5.99 us | at most 8 us | bench model, model (CI) |
| Relock 400 to 300 MHz, stored codes | 1.366 us | no 400 MHz lock | 1.285 us | at most 1.5 us | bench model, model (CI) |
| Relock from a code six units stale | 4.61 us | none | 3.81 us | at most 1.5 us (own row) | bench model, model (CI) |
| Wander in lock, worst of 16 words (word); across a carry | 13.9 ps (14); 16.2 ps | none | 22.1 ps (2); 26.6 ps | | bench model, model (CI) |
| Reference spur | -83.7 dBc | none | -76.6 dBc | at most -35 dBc (stretch) | bench model, model (CI) |
| Lock held through 20 mV supply steps, and a 1.71 to 1.89 V ramp | yes, yes | no lock | yes, yes | held (own rows) | bench model, model (CI) |
| Lock at 400 MHz: settling run and 80-cycle in-lock run (lock_typical, lock_corners) | locked | no run (top band 362.7 MHz) | locked | locked | bench loop, schematic, with fitted oscillator and divider in the settling run (CI) |
| Settling run from 200 ps in the middle gear: lock flag held from | 1.259 us | no run | 1.099 us | held 32 cycles | bench loop, schematic blocks with fitted oscillator and divider (CI) |
| Wander in lock, 80 transistor cycles at the model's worst word (word) | 21.5 ps (15) | no run | 25.2 ps (6) | at most 40 ps | bench loop, schematic (CI) |
| Wander across a carry of the fine code (crossings) | | | 19.9 ps (2) | at most 40 ps (own row) | bench loop, schematic (CI) |
| Supply power in lock at 400 MHz | 4.087 mW | | 5.147 mW | at most 14 mW (typical) | bench loop, schematic (CI) |
| Model against transistors on a 50 ps step (slew, transistors against model) | 1.9% (5.48, 5.38 ps a cycle) | no run | 28.6% (11.00, 8.55 ps a cycle) | at most 20% | bench loop, model and schematic (CI) |
| Detector turning point (fb minus ref_clk) from the in-lock calls | -9.3 ps | no run | -5.1 ps | | bench loop, schematic (CI) |
| In-lock segments' CPU, each at most; the loop bench's CPU | 343 s; 4592 s | 840 s (stops) | 377 s; 6110 s | 30 minutes a run | bench loop (CI) |

In the CI run of 2217865 the phase bench found the codes for 400 MHz once a corner, without mismatch, and
read every mismatch sample at them: the samples ran there at 289 to 404 MHz at the typical corner, 263 to 402
MHz at the slow corner and 273 to 404 MHz at the fast corner, because the bandgap's vref spreads from about
1.07 to 1.43 V under mismatch and the network's span with it (design notes, bandgap under mismatch). Two of
the 24 sample runs stopped on an operating point that the kit resistors' voltage coefficient sent out of range.
Every run of the phase bench, mismatch sample or not, now finds its own codes from its own band ends and
ring side runs, as the loop would. At the typical corner (sim, schematic) the eight samples then ran at
302.4 to 403.0 MHz with spacing errors of 66.6 to 135.1 ps: three reached 400 MHz within 1%, and five stop
at the top of their table, 302 to 378 MHz.

CI time: the clean-clone CI run of commit 2217865 took 55.5 minutes in all (01:22 to 02:18 by the machine's
clock), 3117 s of it in the sign-off's rows and 165 s in the faults, SIGNOFF OPEN, exit 0; its benches
printed 22336 s of CPU (loop 11541 s at three corners, phases 3496 s, model 3024 s, osc 1945 s, prop 1330 s,
start 619 s, stress 226 s, overlap 106 s, logic 50 s). The run of 2aa4dbf before it took about 122 minutes.
What changed: every bench runs at reltol 1e-3, ngspice's default, in place of 1e-4; the loop's decks, which
hold XSPICE devices, set xtrtol=7 so that ngspice does not cut trtol to 1 for them; and the model and loop
benches share one set of block measurements at each corner (design notes, tolerance of the sign-off, with
the figures that each change moved). The benches have shared no results since (design notes, sign-off run time).

The model bench measures the network at all 512 codes (a staircase transient of the network and the bandgap,
since signoff's ngspice starts every point of a dc sweep cold), the ring against vc from six transient runs,
each gear's pair, the detector's offset and latency, and the dividers' delays, on the transistors, and the
loop bench makes the same set itself. In the CI run of 2217865 the model bench took 1346 s of simulator CPU at the
typical corner beside every other bench.

The logic bench (bench logic, `make logic`) runs 42 cases at each of the three parameter sets in about
150 s. At the typical and fast sets every case passes but the three relocks from a code six units stale,
which take longer than 1.5 us. At the slow set the 23 cases that lock at ratio 8, or start from a lock
there, fail because that set's band table tops out at 355 MHz. The band count's own cases (the reference swept over a mod_clk period in 50 ps steps, and
every counting window of every run) show no count error, and the reset test leaves no output unknown.

The loop bench in the clean-clone CI run of 2217865 (schematic): at the typical corner, preset band 30, fine
code 11.9375 (word 15, the model's worst); the settling run held its lock flag from 1.259 us with a mean
error of -1.8 ps in lock; the eight in-lock segments counted eight oscillator cycles in every feedback
period and called both ways in each, with a detector turning point of -9.3 ps, which comes from fb's slower
edge at the detector (design notes, loop bench at every corner). At the fast corner, band 28, fine 4.375
(word 6), the settling run held lock from 1.099 us and the segments likewise. The bench took 4592 s of CPU
(2809 s of wall) at the typical corner and 6110 s (2679 s) at the fast corner beside every other bench, each
in-lock segment at most 377 s of CPU. The step's response on transistors matches the model within 1.9% at
the typical corner but not at the fast corner (28.6%), so model_match is open (signoff/pending). At the slow
corner the bench stops at the top band, 362.7 MHz on transistors.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, xschem, Verilator, Icarus Verilog, OpenVAF, GNU make,
a C++ compiler, Python 3 with its venv module (python3-venv on Debian), the SKY130 PDK under `$PDK_ROOT`
(sky130A), and `signoff`, the sign-off command. The Python packages (NumPy, pytest) are listed in
requirements.txt, and make installs them itself. Only
a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list.

## Use

On a fresh machine, these two commands do all the set-up and run:

```
make typ      # Python packages, netlists, the logic model, then the loop bench at 400 MHz at the typical corner
make test     # Python packages, netlists, the logic model, then the tests of the measurement code
```

A fresh Debian's python3 refuses a system-wide pip install, so make first builds a virtual environment,
build/venv, with `python3 -m venv` and installs requirements.txt into it with pip. Every Python run of the
project uses its interpreter: the Makefile's PYTHON, and the bench commands in signoff/pll.toml, which
signoff starts from the project's root. `make clean` removes it with the rest of build/, and the next make
builds it again.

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

`make start-check` runs the start bench's deck at one corner (`CORNER`, typical by default) outside signoff,
on the header and cells of `make design`, and fails with "start check failed" where the start stress
exceeds 1.89 V or the start exceeds 20 ns. It is a designer's check; with start_stress met at every corner
the planted start slip (fault_start_tied) is judged by that row.

The continuous integration script `.ci/run` installs make, g++ and python3-venv where they are missing,
builds everything from source with `make clean` and `make test` (the virtual environment first, so that it
exists before the sign-off), then runs `signoff run signoff/pll.toml` whole and prints signoff/pending. It
runs with an empty HOME too.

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
