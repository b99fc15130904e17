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
The network now follows vref (vi moves about one fine unit over the supply range) and the ring starts from
its enable at every corner. Missed: the top band at the slow corner (362 MHz), the phase spacing (43 to 58 ps
with no mismatch, from the ring's duty at vmid and the shifters), stress at the fast corner and at 1.89 V
(a level shifter's output overshoot), the start stress at the fast corner, and the reset's release voltage on
a 10 us ramp at the slow and fast corners (signoff/pending and the design notes).

Every analog block is a first-cut transistor schematic without wire loads (signoff/pending). No block is drawn yet. The
logic is complete: sequencer, band search with a Gray band count, three gears with hand-over, code store and
relock, lock rules, standby, and the failure flags (doc/logic.rst). It is checked by a self-checking bench in
Icarus around an analog model of each corner, and the loop is fitted at each corner into a behavioural
model, with a Verilog-A oscillator and the logic through d_cosim, whose block parameters the model bench
measures on the transistors at the same corner. The transistor loop bench uses the specification's two-run
form: a settling run with the behavioural oscillator and dividers, and ten reference cycles on transistors
started in lock. In the clean-clone CI run of commit 7d5eaf0 the ten transistor cycles drifted late because
the bench held the preset fine code without its dither at the start (design notes, loop bench with the new
logic); with the hold mended the loop locks at the typical corner again. The rows still open, and why, are
in signoff/pending; the design notes record the failures met and the attempts at missed limits.

## Results

Figures on schematics without wire loads. Each names the bench that made it; model means the fitted
behavioural loop, schematic the transistor circuits. The oscillator, phase and proportional figures are from
the CI run of commit dca86c7, on the blocks as they still are; the model, loop and logic figures are from
`signoff sim signoff/pll.toml model --corner ...`, `signoff sim signoff/pll.toml loop --corner tt_027C_1v80`
and `make logic` on commit b08893f.

| Figure | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
| Highest frequency, band 31, fine 15 | 416.7 MHz | 355.3 MHz | 491.1 MHz | at least 400 MHz | bench osc, schematic |
| Lowest frequency, band 0, fine 0 | 102.9 MHz | 105.0 MHz | 80.9 MHz | at most 200 MHz | bench osc, schematic |
| Ring stress, every terminal pair, top band | 1.828 V | 1.794 V | 1.858 V | at most 1.89 V | bench osc, schematic |
| Proportional step, 300 ns over 5 ns | 0.998 | 1.013 | 1.044 | at most 1.2 | bench prop, schematic |
| Phase spacing error, band 30, fine 8, eight mismatch samples | 50.3 to 139.7 ps | 51.3 to 142.8 ps | 61.4 to 160.1 ps | at most 20 ps | bench phases, schematic |
| Cold start to lock at 400 MHz, worst of 3 start phases | 6.13 us | no lock (cal_fail, top band 355 MHz) | 6.05 us | at most 8 us | bench model, model |
| Relock 400 to 300 MHz, stored codes, worst of 3 ring phases | 1.13 us | no 400 MHz lock | 1.25 us | at most 1.5 us | bench model, model |
| Relock from a code six units stale, worst of both signs | 3.89 us | none | 4.11 us | at most 1.5 us (own row) | bench model, model |
| Wander in lock, worst of 16 words (word) | 14.3 ps (14) | none | 21.4 ps (15) | | bench model, model |
| Wander across a carry of the fine code | 16.1 ps | none | 24.9 ps | | bench model, model |
| Reference spur, worst over words and carry | -80.9 dBc | none | -76.8 dBc | at most -35 dBc (stretch) | bench model, model |
| Lock held through supply steps of 20 mV, and a 1.71 to 1.89 V ramp | no, no | no, no | no, no | held (own rows) | bench model, model |
| Lock at 400 MHz (lock_typical) | locked | not run | not run | locked | bench loop, model and schematic |

The model bench measures the network at all 512 codes, the ring against vc from six transient runs, each
gear's pair, the detector's offset and latency, and the dividers' delays, on the transistors, and takes
about 1920 s of simulator CPU and 660 s of wall time at the typical corner, and 2220 s and 790 s at the
fast corner, with three runs at a time. At the
typical corner it reads a fine unit of 0.213% of f near 400 MHz, pairs of 0.0267, 0.107 and 1.07% of f, a
detector offset of -10.5 ps (fb against ref_clk) and a latency of 10.40 ns; the model's mean error in lock,
-10.5 ps, is that offset.

The logic bench (bench logic, `make logic`) runs 42 cases at each of the three parameter sets in about
150 s. At the typical and fast sets every case passes but the three relocks from a code six units stale,
which take longer than 1.5 us. At the slow set the 23 cases that lock at ratio 8, or start from a lock
there, fail because that set's band table tops out at 355 MHz. The band count's own cases (the reference swept over a mod_clk period in 50 ps steps, and
every counting window of every run) show no count error, and the reset test leaves no output unknown.

The transistor loop at the typical corner: preset band 30, fine code 7.787; tracking pair 82.8 uV a unit
(0.0267% of f); settling run (model) locked in 1.60 us with 14.0 ps of wander; ten transistor cycles
(schematic) with eight oscillator cycles in every feedback period, errors from +31.0 to -35.4 ps, a detector
turning point of -11.1 ps and a latency of 10.37 ns. The oscillator ran about 0.035% fast in those cycles,
more than the tracking pair, so the error kept drifting early after the calls turned. The bench took 2720 s
of CPU and 2500 s of wall time beside two model benches. No
transistor figure of wander or of power over an 80-cycle in-lock stretch exists yet; those rows are in
signoff/pending.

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
parameter sets in tests/cases from its measurements. `make corners` runs the loop bench at every corner; it
fails at the slow and fast corners, where the loop is not run yet. The targets `make budget`, `make step`,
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
