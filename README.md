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
input carry floorplan wire loads. The network's clamp, 0.7143 vref, holds the top code's running vc below the
specification's 0.9 V ceiling: 0.8843 to 0.8953 V over the three corners and four crossings of supply and
temperature, the highest at ff, 100 C, 1.89 V (make vc-top, design run of f3bf0a7, schematic); vref's
mismatch is not in that run (vc_top_mismatch in signoff/pending). Its span puts band 0 near vc 0.64 V
(doc/vc_dac.rst). The bandgap's core is driven through
its resistors from its amplifier's output, so the amplifier's offset alone sets vref's spread
(doc/bandgap.rst). The power-on reset biases its supply floor and timer from a branch on vdd and checks vref
again at its output (doc/por.rst). Every block carries the wire loads of a floorplan of the whole IP drawn on
paper (doc/floorplan.rst). Each block has a design bench under benches/ (`make design` writes what they
include, `make crossings` runs them at four crossings).

The benches of the sign-off run at every corner on them, and none reads another's results: the oscillator
bench over every band, with the divider at the bands the search visits and the stress of every 1.8 V device
of the ring core, its enable, the phase_ls cells and the follower; the phase bench at the codes for 400 MHz,
which every run, mismatch sample or not, finds on its own circuit; a start bench from the ring's enable; a
stress bench at 1.89 V; the proportional bench; a bandgap bench and a reset bench; and an overlap bench
under mismatch. Each of them runs plain decks under benches/, into which Python writes only small include
files (codes, start values, stop time) and from which it reads the results. The
model bench and the loop bench run at every corner; at the slow corner, whose top band lies below 400 MHz,
the loop bench stops after its top band's run and the model bench after its first ring runs, and neither
prints a lock, wander or power figure (`make model` runs the whole model bench there). The rows still open, and why, are in signoff/pending,
and the design notes give the attempts at every missed limit.

No block is drawn yet. The
logic is complete: sequencer, band search with a Gray band count, three gears with hand-over, code store and
relock, lock rules, standby, and the failure flags (doc/logic.rst). It is checked by a self-checking bench in
Icarus around an analog model of each corner, and the loop is fitted at each corner into a behavioural
model, with a Verilog-A oscillator and the logic through d_cosim, whose block parameters the model bench,
and the loop bench on its own, measure on the transistors at the same corner. The loop bench uses the specification's two-run
form: a settling run in which every block but the oscillator and the dividers is on transistors, with the
fitted Verilog-A oscillator and the behavioural divider, which stops once the lock flag has held 34 cycles,
and two in-lock runs side by side with every block on transistors, each one continuous run of four reference
cycles of lead and 16 counted cycles (one pattern of the modulator's word) at the model's worst word, never
restarted from the model, one started 15 ps late and one 30 ps early of the model's turning point. Wander is
the late run's peak to peak, and power is read there by block. The model is judged on the mean changes of
error after late and after early calls over the 32 counted cycles of both, against the model's runs started
as far from the model's turning point as the transistor runs were from the transistor loop's (model_match).
`make loop-long` runs, at the fast corner, a run that locks at a whole fine unit and counts its crossings of the
carry from the logic's own bits; it exceeds the 30 CPU minutes that a run of the sign-off may take. The rows still open, and why, are in
signoff/pending; the design notes record the failures met and the attempts at missed limits.

## Results

Figures on the schematics of the two-chain ring, with floorplan wire loads on every block. Each names the
bench that made it; model means the fitted behavioural loop, schematic the transistor circuits. "sim" is
`signoff sim signoff/pll.toml BENCH --corner ...`, one bench at a time; "CI" is the clean-clone CI run of
commit 645195a, the first with the clamp of 0.7143 vref, which ran every bench at once. "CI of 81c2452" is
the clean-clone CI run of that commit; the bandgap and reset rows keep its figures, since the reset's deck
holds no part of the network and the bandgap bench at the typical corner read the same after the clamp's
change (its divider's total length, vref's load, is unchanged). "CI of d0de9d0" is the clean-clone CI run of
that commit. "design run" is a run outside signoff, by the make target or command named.

| Figure | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
| Highest frequency, band 31, fine 15 | 417.3 MHz | 358.5 MHz | 474.9 MHz | at least 400 MHz | bench osc, schematic (CI) |
| Lowest frequency, band 0, fine 0 | 158.6 MHz | 152.1 MHz | 146.6 MHz | at most 200 MHz | bench osc, schematic (CI) |
| Smallest band overlap | 25.0% | 25.1% | 24.8% | at least 20% | bench osc, schematic (CI) |
| Smallest band overlap, eight mismatch samples, on vi | 22.0% | | | at least 20% (own row) | bench overlap, schematic (CI) |
| Divider miscounts at the bands the search visits | 0 | 0 | 0 | none | bench osc, schematic (CI) |
| Stress, every terminal pair, top band | 1.812 V | 1.800 V | 1.831 V | at most 1.89 V | bench osc, schematic (CI) |
| Stress, top band at 1.89 V | 1.863 V | 1.901 V | 1.831 V | at most 1.89 V (own row) | bench stress, schematic (CI) |
| Top code's running vc: band 31, fine 15, dither unit on, prop at rest, pll_core's loads | 0.8881 V | 0.8843 V | 0.8887 V | at most 0.9 V (own row) | bench loop, schematic (CI); 0.8953 V at ff, 100 C, 1.89 V, the highest of four crossings (make vc-top, design run of f3bf0a7) |
| Move of vi at fine 8 over 1.71 to 1.89 V, largest of any band, vi falling with the supply | 1.45 units | 1.03 units | 1.78 units | at most 4 units (own row) | bench osc, schematic (CI) |
| Ring start to full swing after enable | 13.37 ns | 15.19 ns | 14.23 ns | at most 20 ns (own row) | bench start, schematic (CI) |
| Ring start, two mismatch samples | 12.38, 13.43 ns | | | at most 20 ns (own row) | bench start, schematic (CI) |
| Stress in the first 50 ns after enable | 1.803 V | 1.789 V | 1.869 V | at most 1.89 V | bench start, schematic (CI) |
| Phase spacing error, no mismatch | 1.67 ps | 1.41 ps (at the table's top) | 2.54 ps | at most 5 ps (own row) | bench phases, schematic (CI) |
| Phase spacing error, mismatch samples at their own codes | 19.1 to 33.7 ps (8 of 8) | 19.6 to 35.9 ps (8 of 8, at the table's top) | 16.4 to 30.3 ps (8 of 8) | at most 20 ps | bench phases, schematic (CI) |
| Proportional step, 300 ns over 5 ns | 0.968 | 0.973 | 0.966 | at most 1.2 | bench prop, schematic (CI) |
| Cold start to lock at 400 MHz from the release of rst_b, worst of 3 start phases | 6.233 us | no lock (top band 358.5 MHz) | 6.793 us | at most 8 us | bench model, model (CI) |
| Relock 400 to 300 MHz, stored codes, slowest of 12 change moments over 0.704 us | 1.189 us | no 400 MHz lock | 1.209 us | at most 1.5 us | bench model, model (CI) |
| Relock from a code six units stale | 3.285 us | none | no relock within 8 us (six units slow); 2.725 us (six units fast) | at most 1.5 us (own row) | bench model, model (CI) |
| Cold start to 300 MHz | 6.393 us | in make model alone | 6.713 us | none | bench model, model (CI) |
| Wander in lock, worst of 16 words (word); across a carry | 12.64 ps (0); 16.70 ps | none | 25.81 ps (14); 21.27 ps | | bench model, model (CI) |
| Reference spur | -81.9 dBc | none | -79.2 dBc | at most -35 dBc (stretch) | bench model, model (CI) |
| Lock held through 20 mV supply steps, and a 1.71 to 1.89 V ramp | yes, yes | no lock | yes, yes | held (own rows) | bench model, model (CI) |
| vref, 40 us after a 10 us ramp | 1.2354 V | 1.2300 V | 1.2331 V | within 2% of 1.2354 V (own row) | bench bandgap, schematic (CI of 81c2452) |
| vref, eight mismatch samples | 1.2237 to 1.2446 V | | | within 2% of 1.2354 V (own row) | bench bandgap, schematic (CI of 81c2452) |
| Reset release on a 10 us ramp; delay after 1.62 V | 1.617 V; 3.51 us | 1.617 V; 4.61 us | 1.609 V; 2.69 us | 1.58 to 1.66 V; at least 0.5 us | bench por, schematic (CI of 81c2452) |
| phase_ls delay sigma, 32 samples at 400 MHz | 9.95 ps | | | 1.6 ps (plan) | make phase_ls_mismatch, schematic |
| Lock at 400 MHz: settling run held from; in-lock sign check | 1.179 us; met, locked = 1 | not run (top band 358.5 MHz) | 1.239 us; met, locked = 1 | locked | bench loop, schematic with fitted oscillator in the settling run (CI) |
| Wander in lock, one continuous run of 16 counted cycles after 4 of lead (worst word) | 9.22 ps (13) | not run | 19.70 ps (5) | at most 40 ps | bench loop, schematic (CI) |
| Power at 400 MHz over the counted cycles | 6.128 mW | not run | 7.030 mW | at most 14 mW (typical) | bench loop, schematic (CI) |
| Model against transistors: mean changes after late and early calls, two one-pattern runs | 7.9% | not run | 64.9% | at most 20% (open) | bench loop, model and schematic (CI) |
| Wander across a carry of the fine code | | | no crossing in three attempts | at most 40 ps | bench loop, schematic (design runs) |

At the typical corner (loop bench, CI) the 6.128 mW of the late in-lock run split by block against the
plan's budget as follows: ring chains with the follower 1.493 mW (2.2), phase_ls 3.887 mW (5.2), network
0.386 mW (0.6), bandgap and reset 0.038 mW (0.1), proportional units 0.196 mW (0.2), divider 0.092 mW (0.5),
detector and reference buffer 0.031 mW (0.3), and the kit buffers of the logic's interface 0.004 mW. The
in-lock runs took 1021 and 1105 s of CPU for their 20 cycles each (51 to 55 s a cycle under the sign-off's load).

The phase bench finds the codes for 400 MHz in every run on its own circuit, mismatch samples included: start
values for each corner (pll/phase_start.json, from `make phase-start`) give the first codes through the
run's own band ends, and the run's own core runs move them until one lies within 1% of 400 MHz. With the bandgap driven from its amplifier's
output, vref stays within 1.2237 to 1.2446 V over the bandgap bench's eight samples. In the CI run of d0de9d0
two of the phase bench's 24 sample runs gave no figure, both on the kit resistor's range error in the network's
operating point; since the network's decks run gmin stepping ahead of source stepping, all 24 gave a
figure (CI). The nominal runs reached 400 MHz within 1% in their first core run; most typical and fast
samples took a second, because the core deck settles the network to its own operating point, which the band
ends, read on the network's own decks, place 2 to 6% off; the slow corner's runs read at the table's top.

The logic bench (bench logic, `make logic`) runs 64 to 66 cases at each of the three parameter sets in
tests/cases, which the model bench of the single-chain ring wrote, and checks every mod_clk read of every run
for a torn or lost fine word. Its ratio changes with stored codes run both ways at seven moments, 117 ns
apart. At the typical and fast sets every case passes but the three relocks from a code six units stale,
which take longer than 1.5 us; the fresh ratio changes relock within 0.926 to 1.300 us (`signoff sim signoff/pll.toml
logic`). At the slow set the 34 cases that lock at ratio 8, or start from a lock there, fail because that
set's band table tops out at 355 MHz. In the failed-calibration cases the
band and fine code stay in the registers and the store through the failure and through standby, and the logic
relocks from them. The band count's own cases show no count error, and the reset test leaves no output
unknown.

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
fails if it fails at any; at the slow corner it stops at once, since the top band there lies below 400 MHz.
`make loop-long` runs the loop bench at the fast corner with the run across a carry. `make phase-start` writes the phase bench's start values
(pll/phase_start.json) from its search's two ring side runs at each nominal corner. The targets `make budget`, `make step`,
`make layout` and `make datasheet` are not built yet and fail with a message.

`make design` writes what the design benches under benches/ include: each cell as a plain subcircuit
(build/netlist/CELL.sub.spice) and a header for each corner (build/header/CORNER.spice). A design bench then
runs from the project's root with `ngspice -b benches/NAME.sp`; its first include line picks the corner.
`make crossings` runs every design bench once at four crossings of the corners (slow and cold; fast and hot
at 1.71 V; slow transistors with low resistors and capacitors; fast transistors with high ones, see
pll/headers.py) and leaves each log in build/crossings; the design notes record what they showed.

The sign-off benches' own decks are plain decks under benches/ as well (core_point, dac_op, dac_sweep,
ring_side, divider_sweep, divider_delay, detector, network_step, loop_inlock, loop_settle, bandgap, por).
`make bench-files` (with `CORNER=`) writes the includes of each at one design point into build/bench/DECK,
where it runs with `ngspice -b ../../../benches/DECK.sp`. `make por_mismatch` runs the reset's design deck
for eight fixed seeds of mismatch at the typical corner, prints the lowest and highest release on the 10 us
ramp, and fails where one lies outside 1.555 to 1.685 V or a sample gives none.

`make start-check` runs the start bench's deck at one corner (`CORNER`, typical by default) outside signoff,
on the header and cells of `make design`, and fails with "start check failed" where the start stress
exceeds 1.89 V or the start exceeds 20 ns. It is a designer's check; with start_stress met at every corner
the planted start slip (fault_start_tied) is judged by that row.

The continuous integration script `.ci/run` installs make, g++ and python3-venv where they are missing,
builds everything from source with `make clean` and `make test` (the virtual environment first, so that it
exists before the sign-off), then runs `signoff run signoff/pll.toml` whole and prints signoff/pending. It
runs with an empty HOME too. In the clean-clone runs of 645195a and 8a8a662 the sign-off alone took 4180 and
3320 s.

## Files

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics |
| spice | ring_core and pll_core, the levels above the leaf cells |
| rtl | the logic in SystemVerilog, and the vector wrappers that d_cosim loads |
| model | the behavioural divider in SystemVerilog and the Verilog-A oscillator of the model |
| pll | deck writers and measurement code of the benches, in Python |
| benches | the sign-off benches' plain decks, the block design benches, the model's deck, and the logic bench in benches/logic |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review findings and design notes |
| tests | tests of the measurement code, the logic bench's parameter sets (tests/cases), the planted faults (tests/faults) |
