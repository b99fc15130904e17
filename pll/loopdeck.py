"""Netlist text common to the behavioural and transistor loop decks."""

REFERENCE_PERIOD = 20e-9
FIRST_EDGE = 1e-9
RESET_END = 10e-9
ENABLE_AT = 1e-9      # the ring starts when its enable rises, after the operating point

LOGIC_INPUTS = ["ref_clk", "mod_clk", "rst_b", "bb", "state0", "state1", "state2", "ratio0", "ratio1", "standby",
                "preset_load", "preset_track", *(f"preset_band{k}" for k in range(5)), *(f"preset_code{k}" for k in range(14))]
CODES = [*(f"coarse_hi_b{k}" for k in range(3)), *(f"coarse_lo_b{k}" for k in range(7)),
         *(f"fine_b{k}" for k in range(15)), "dither_b", "bypass", "gear0", "gear1", "ring_enable", "div_rst_b"]
LOGIC_OUTPUTS = [*CODES, "div_ratio0", "div_ratio1", "lock", "cal_fail", "ratio_error"]
MODEL_INPUTS = ["dco", "ref_clk", "rst_b", "bb", "ratio0", "ratio1", "standby", "preset_load", "preset_track",
                *(f"preset_band{k}" for k in range(5)), *(f"preset_code{k}" for k in range(14))]
MODEL_OUTPUTS = [*CODES, "lock", "cal_fail", "ratio_error", "fb", "mod_clk"]
RATIO_CODE = {4: 0, 6: 1, 8: 2}


def reference_edges(count, shift_after=None, shift=0.0):
    """Rising edge times of the reference; edges after index shift_after move by shift."""
    times = []
    for k in range(count):
        time = FIRST_EDGE + k * REFERENCE_PERIOD
        if shift_after is not None and k > shift_after:
            time += shift
        times.append(time)
    return times


def reference_source(name, node, edges, high=1.8, edge=100e-12):
    """A PWL clock whose rising edges fall at the given times, 50% duty."""
    points = [(0.0, 0.0)]
    for time in edges:
        points += [(time - edge / 2, 0.0), (time + edge / 2, high),
                   (time + REFERENCE_PERIOD / 2 - edge / 2, high), (time + REFERENCE_PERIOD / 2 + edge / 2, 0.0)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


def _wrap(words, per_line=10):
    return "\n+ ".join(" ".join(words[k:k + per_line]) for k in range(0, len(words), per_line))


def logic_block(library, ratio, preset_band, preset_code, inputs, outputs, track=False, ports=None, name="alogic"):
    """The d_cosim instance with its preset straps.

    inputs and outputs map logic port names to digital nodes; every input not in inputs is tied as a strap.
    ports gives the library's input and output lists, the transistor deck's by default.
    """
    port_in, port_out = ports or (LOGIC_INPUTS, LOGIC_OUTPUTS)
    straps = {"preset_load": 1, "preset_track": int(track), "ratio0": RATIO_CODE[ratio] & 1, "ratio1": RATIO_CODE[ratio] >> 1}
    straps |= {f"preset_band{k}": (preset_band >> k) & 1 for k in range(5)}
    straps |= {f"preset_code{k}": (preset_code >> k) & 1 for k in range(14)}
    nodes_in = [inputs.get(port) or ("strap_high" if straps.get(port) else "strap_low") for port in port_in]
    nodes_out = [outputs.get(port, f"{name}_{port}") for port in port_out]
    # d_cosim takes the top bit of each vector first
    return "\n".join([
        f"{name}_high strap_high strap_one",
        f"{name}_low strap_low strap_zero",
        ".model strap_one d_pullup(load=1e-12)",
        ".model strap_zero d_pulldown(load=1e-12)",
        f"{name} [{_wrap(nodes_in[::-1])}]\n+ [{_wrap(nodes_out[::-1])}] {name}_core",
        f'.model {name}_core d_cosim simulation="{library}"',
    ])


def hold_end(ratio):
    """The logic shows the preset band from its first clocked edge, reference edge 3, and writes the fine word
    into a slot on edge 4; the modulator shows it within four mod_clk periods after that."""
    return FIRST_EDGE + 4 * REFERENCE_PERIOD + 4 * 8 / (50e6 * ratio) + 1e-9


WORD_SHIFT = 6      # the modulator takes the top four of the code's ten fraction bits


def modulator_pattern(code, period, stop):
    """Times and levels of dither_b from a first-order modulator of the code's word, clocked every period.

    The modulator adds the word to a four-bit accumulator on each mod_clk edge and turns the dither unit on
    (dither_b low) on each carry, as in the logic's fine path. The accumulator starts at half scale, not at
    the logic's reset value of zero: a bench that starts in lock has the network at the pattern's mean, and a
    pattern from zero opens with its longest run of one level (at word 15 a cycle with the unit off, which
    pulled vi 0.25 mV under the mean at the typical corner, design notes), where from half scale its first
    change falls in the middle of its period.
    """
    word = (code >> WORD_SHIFT) & 15
    accumulator, points, time = 8, [], 0.0
    while time < stop:
        accumulator += word
        carry = accumulator >= 16
        accumulator &= 15
        points.append((time, 0 if carry else 1))
        time += period
    return points


def held_codes(names, levels, code, ratio, logic_prefix, out_prefix, vdd):
    """Gates that show the preset levels on the band and fine code lines until hold_end, then the logic's outputs.

    The logic's outputs reset to band 0 and take the straps on its first clocked edge, about 60 ns in, and its
    modulator runs only once the fine word has crossed, while a bench that starts in lock has the network and
    ring at the preset from time 0. levels are those of the code's whole units; dither_b carries the
    modulator's pattern of the code's word over the hold, so that the fine node keeps the preset's mean, and
    ring_enable rises at ENABLE_AT, after the operating point.
    """
    end = hold_end(ratio)
    period = 8 / (50e6 * ratio)
    pattern = modulator_pattern(code, period, end)
    edge = 0.1e-9
    points = [(0.0, vdd * pattern[0][1])]
    for (time, level), (_, before) in zip(pattern[1:], pattern[:-1]):
        if level != before:
            points += [(time, vdd * before), (time + edge, vdd * level)]
    text = " ".join(f"{t:.4e} {v:g}" for t, v in points)
    lines = [f"vhold hold_a 0 pwl(0 {vdd} {end:.4e} {vdd} {end + edge:.4e} 0)",
             f"vhold_dither hold_dither_a 0 pwl({text})",
             f"vhold_enable hold_enable_a 0 pwl(0 0 {ENABLE_AT:.3e} 0 {ENABLE_AT + edge:.3e} {vdd} {end:.4e} {vdd}"
             f" {end + edge:.4e} 0)",
             "ahold_in [hold_a hold_dither_a hold_enable_a] [hold hold_dither hold_enable] hold_sense",
             "ahold_b hold hold_b hold_not",
             f".model hold_sense adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
             ".model hold_not d_inverter(rise_delay=1p fall_delay=1p)",
             ".model hold_or d_or(rise_delay=1p fall_delay=1p)", ".model hold_and d_and(rise_delay=1p fall_delay=1p)"]
    lines.append(".model hold_buffer d_buffer(rise_delay=1p fall_delay=1p)")
    for name in names:
        # gear, bypass, enable and the divider reset reset to their start levels in the logic itself
        if name == "dither_b":
            lines += [f"ahold_logic_{name} [{logic_prefix}{name} hold_b] hold_logic_{name} hold_and",
                      f"ahold_shown_{name} [hold_dither hold] hold_shown_{name} hold_and",
                      f"ahold_{name} [hold_logic_{name} hold_shown_{name}] {out_prefix}{name} hold_or"]
        elif name == "ring_enable":
            lines.append(f"ahold_{name} [{logic_prefix}{name} hold_enable] {out_prefix}{name} hold_or")
        elif not name.startswith(("coarse", "fine")):
            lines.append(f"ahold_{name} {logic_prefix}{name} {out_prefix}{name} hold_buffer")
        elif levels[name]:
            lines.append(f"ahold_{name} [{logic_prefix}{name} hold] {out_prefix}{name} hold_or")
        else:
            lines.append(f"ahold_{name} [{logic_prefix}{name} hold_b] {out_prefix}{name} hold_and")
    return lines
