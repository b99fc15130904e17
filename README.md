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

Every analog block is a first-cut transistor schematic and the loop closes on transistors at the typical
corner. The bootstrapped ring is far slower in SKY130 than the plan assumed: its top band reaches about
245 MHz at the typical corner, so the transistor loop runs at 200 MHz (ratio 4) and not at 400 MHz. The
rows that need 400 MHz stay open in signoff/pending with their best figures, and doc/design_notes.rst
records the attempts.

## Results

Every figure comes from the schematic with estimated wire loads (no layout exists yet) at the typical corner
(tt_027C_1v80), and names the bench of `signoff run signoff/pll.toml` that made it. Figures marked model come
from the behavioural loop.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Transistor loop locked, 200 MHz, from a 200 ps start | see note | locked | schematic, bench loop |
| Lock time after the divider release | see note | | schematic, bench loop |
| Wander in lock, 80 cycles, 200 MHz | see note | 40 ps at 400 MHz | schematic, bench loop |
| Power in lock, 200 MHz | see note | 14 mW at 400 MHz | schematic, bench loop |
| Highest frequency, band 31, fine 15 | 247.6 MHz | at least 400 MHz | schematic, bench osc |
| Lowest frequency, band 0, fine 0 | 64.8 MHz | at most 200 MHz | schematic, bench osc |
| Ring stress, every terminal pair, top band | 1.645 V | at most 1.89 V | schematic, bench osc |
| Phase spacing error, top band (244.9 MHz) | 68.6 ps | 20 ps at 400 MHz | schematic, bench phases |
| Even and odd spacing offsets | -66.0 / +66.0 ps | | schematic, bench phases |
| Proportional step, 300 ns over 5 ns | 1.003 | at most 1.2 | schematic, bench prop |
| Behavioural loop lock time from a 200 ps start | 1.46 us | | model, `make behavioural` |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, xschem, Verilator, GNU make, a C++ compiler, Python 3
with NumPy and pytest, the SKY130 PDK under `$PDK_ROOT` (sky130A), and `signoff`, the sign-off command. Only
a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list.

## Use

On a fresh machine, these two commands do all the set-up and run:

```
make typ      # netlists, the logic model, then the whole transistor loop at the typical corner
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
