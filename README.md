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

Every analog block is a first-cut transistor schematic with estimated wire loads, and the loop closes on
transistors at the typical corner at 400 MHz. No block is drawn yet. The whole transistor lock run would take
about four hours of simulation, so the loop bench uses the specification's two-run form: a settling run with
the behavioural oscillator and dividers, fitted at the same corner to the transistor blocks, and ten reference
cycles on transistors started in lock. The rows still open, and why, are in signoff/pending; the design
notes record the failures met and the attempts at missed limits.

## Results

Figures from the CI run of `signoff run signoff/pll.toml` on commit dca86c7, on schematics with estimated wire
loads; the commits after it change only this file, the design notes and the wording of reasons in
signoff/pending. The bench that made each figure is named; model means the fitted behavioural loop,
schematic the transistor circuits.

| Figure | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
| Highest frequency, band 31, fine 15 | 416.7 MHz | 355.3 MHz | 491.1 MHz | at least 400 MHz | bench osc, schematic |
| Lowest frequency, band 0, fine 0 | 102.9 MHz | 105.0 MHz | 80.9 MHz | at most 200 MHz | bench osc, schematic |
| Ring stress, every terminal pair, top band | 1.828 V | 1.794 V | 1.858 V | at most 1.89 V | bench osc, schematic |
| Proportional step, 300 ns over 5 ns | 0.998 | 1.013 | 1.044 | at most 1.2 | bench prop, schematic |
| Phase spacing error, band 30, fine 8, eight mismatch samples | 50.3 to 139.7 ps (386 to 401 MHz) | 51.3 to 142.8 ps | 61.4 to 160.1 ps | at most 20 ps | bench phases, schematic |
| Lock at 400 MHz (lock_typical) | met | not run | not run | locked | bench loop, model and schematic |

The oscillator figures are read 60 to 100 ns after the ring is started from initial conditions; in the top
band the frequency moves by less than 0.05% from the 30 to 60 ns window at every corner, in band 0 by 1 to 6%.

The loop bench at 400 MHz, typical corner (bench loop, CI run above; 1481 s of simulator CPU and 2123 s of
wall time, beside the other benches):

* preset search on the transistor core: band 30, fine code 7.787; fine unit 0.204% of f, read on the
  schematic between band 30, fine 8 (400.19 MHz) and band 31, fine 8 (410.01 MHz);
* tracking pair, read on the schematic: 82.8 uV of vc a unit, 0.0267% of f (plan 0.025%);
* settling run, model (behavioural oscillator and dividers fitted to those figures, the real logic through
  d_cosim) from a 200 ps start in the middle gear: lock flag held for 32 cycles 2.06 us after the release;
  peak-to-peak phase error in lock 18.0 ps;
* ten reference cycles on the schematic, every block as transistors, started in the tracking gear 30 ps
  late: eight oscillator cycles in every feedback period; the error went 29.6, 22.1, 15.5, 9.7, 4.5, 0.2,
  -3.9, -10.0, -18.2, -23.7, -21.7 ps, and the detector turned between -10.0 and -18.2 ps (a turning point of
  -14.1 ps as seen on ref_clk and fb); 10.34 ns from a reference edge to the change of bb; 3.05 mW from the
  supply over those ten cycles.

No transistor figure of wander or of power over an 80-cycle in-lock stretch exists yet; those rows are in
signoff/pending.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, xschem, Verilator, GNU make, a C++ compiler, Python 3
with NumPy and pytest, the SKY130 PDK under `$PDK_ROOT` (sky130A), and `signoff`, the sign-off command. Only
a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list.

## Use

On a fresh machine, these two commands do all the set-up and run:

```
make typ      # netlists, the logic model, then the loop bench at 400 MHz at the typical corner
make test     # netlists, the logic model, then the tests of the measurement code
```

`make behavioural` closes the loop on behavioural blocks around the same logic. `make corners` runs the loop
bench at every corner; it fails at the slow and fast corners, where the loop is not run yet. The targets
`make model`, `make budget`, `make step`, `make layout` and `make datasheet` are not built yet and fail with
a message.

The continuous integration script `.ci/run` builds everything from source, runs `make test`, then
`signoff run signoff/pll.toml` whole, and prints signoff/pending.

## Files

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics |
| spice | ring_core and pll_core, the levels above the leaf cells |
| rtl | the logic in SystemVerilog, and the vector wrapper that d_cosim loads |
| pll | deck writers and measurement code of the benches, in Python |
| benches | block design benches |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review findings and design notes |
| tests | tests of the measurement code |
