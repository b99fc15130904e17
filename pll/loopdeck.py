"""Netlist text shared by the behavioural and transistor loop decks."""

REFERENCE_PERIOD = 20e-9
FIRST_EDGE = 1e-9
RESET_END = 10e-9

LOGIC_INPUTS = ["ref_clk", "mod_clk", "rst_b", "bb", "state0", "state1", "state2", "ratio0", "ratio1", "preset_load",
                *(f"preset_band{k}" for k in range(5)), *(f"preset_code{k}" for k in range(14)), "preset_track"]
LOGIC_OUTPUTS = [*(f"coarse_hi_b{k}" for k in range(3)), *(f"coarse_lo_b{k}" for k in range(7)),
                 *(f"fine_b{k}" for k in range(15)), "dither_b", "bypass", "gear0", "gear1", "div_rst_b", "lock", "cal_fail"]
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


def logic_block(library, ratio, preset_band, preset_code, inputs, outputs, track=False):
    """The d_cosim instance with its preset straps.

    inputs and outputs map logic port names to digital nodes; preset pins are tied here.
    """
    straps = {"preset_load": 1, "preset_track": int(track), "ratio0": RATIO_CODE[ratio] & 1, "ratio1": RATIO_CODE[ratio] >> 1}
    straps |= {f"preset_band{k}": (preset_band >> k) & 1 for k in range(5)}
    straps |= {f"preset_code{k}": (preset_code >> k) & 1 for k in range(14)}
    nodes_in = [inputs.get(name) or ("strap_high" if straps.get(name) else "strap_low") for name in LOGIC_INPUTS]
    nodes_out = [outputs[name] for name in LOGIC_OUTPUTS]
    # d_cosim takes the top bit of each vector first
    return "\n".join([
        "astrap_high strap_high strap_one",
        "astrap_low strap_low strap_zero",
        ".model strap_one d_pullup(load=1e-12)",
        ".model strap_zero d_pulldown(load=1e-12)",
        f"alogic [{_wrap(nodes_in[::-1])}]\n+ [{_wrap(nodes_out[::-1])}] logic_core",
        f'.model logic_core d_cosim simulation="{library}"',
    ])
