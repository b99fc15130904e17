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
cycles on transistors started near lock. The rows still open, and why, are in signoff/pending; the design
notes record the failures met and the attempts at missed limits.

## Results

Figures from the CI run of `signoff run signoff/pll.toml` on commit 23bcfec (the same circuits and benches
as this one), on schematics with estimated wire loads. The bench that made each figure is named; model means the fitted behavioural loop.

| Figure | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
| Highest frequency, band 31, fine 15 | 485.5 MHz | 438.0 MHz | 392.0 MHz | at least 400 MHz | bench osc |
| Lowest frequency, band 0, fine 0 | 90.8 MHz | 113.8 MHz | 67.2 MHz | at most 200 MHz | bench osc |
| Ring stress, every terminal pair, top band | 1.702 V | 1.669 V | 1.657 V | at most 1.89 V | bench osc |
| Proportional step, 300 ns over 5 ns | 0.863 | 1.038 | 1.127 | at most 1.2 | bench prop |
| Phase spacing error near 400 MHz, mismatch samples | 91 to 213 ps (7 of 8) | 62 to 215 ps (8) | 171 to 352 ps (7 of 8) | 20 ps | bench phases |

The oscillator figures are read 260 to 300 ns after the ring is started from initial conditions. The loop
bench at 400 MHz had finished its preset search and its fitted settling run (which locked) but not its ten
transistor cycles when this table was written, so its figures are not given here: its preset put the loop in
band 24 at fine code 3.4355, with a fine unit of 0.334% and a tracking step of 0.033% of 400 MHz, both read on
transistors. An earlier full run of the same bench at 200 MHz, with the first-cut ring, passed lock_typical:
four oscillator cycles in every feedback period, the right detector sign at every edge, 10.37 ns
from a reference edge to the proportional step, and 1.98 mW in its ten transistor cycles.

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
