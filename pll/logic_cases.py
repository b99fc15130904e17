"""Parameter sets of the logic bench's analog model, one include file a corner, from the model's parameter set."""

import argparse
import json
import math
import sys
from pathlib import Path

CORNERS = ("tt_027C_1v80", "ss_100C_1v71", "ff_n40C_1v89")
FOLDER = Path("tests/cases")
SCALARS = ("coarse_tau", "fine_tau_track", "fine_tau_fast", "detector_offset", "detector_latency",
           "divider_delay", "reference_delay")
REFERENCE_PERIOD = 20e-9
SUPPLY_GAIN_FREQUENCY = 400e6
MOST_POINTS = 64


class CaseError(ValueError):
    pass


def case_path(corner, folder=FOLDER):
    return Path(folder) / f"logic_params_{corner}.svh"


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CaseError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _numbers(values, count, name):
    if not isinstance(values, list) or len(values) != count:
        raise CaseError(f"{name} must hold {count} numbers")
    return [_number(value, f"{name}[{k}]") for k, value in enumerate(values)]


def _curve(points, name):
    if not isinstance(points, list) or not 2 <= len(points) <= MOST_POINTS:
        raise CaseError(f"{name} must hold 2 to {MOST_POINTS} points")
    pairs = sorted((_number(x, name), _number(y, name)) for x, y in (_pair(point, name) for point in points))
    if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
        raise CaseError(f"{name} has two points at one abscissa")
    return pairs


def _pair(point, name):
    if not isinstance(point, (list, tuple)) or len(point) != 2:
        raise CaseError(f"{name} holds a point that is not a pair: {point!r}")
    return point


def interpolate(pairs, x):
    """Straight lines between the points and beyond the end points, as the bench's model does."""
    k = 0
    while k < len(pairs) - 2 and x > pairs[k + 1][0]:
        k += 1
    (x0, y0), (x1, y1) = pairs[k], pairs[k + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def checked(params):
    """The set's values in SI units, with the fields the include file needs, or CaseError."""
    if not isinstance(params, dict):
        raise CaseError("a parameter set is a JSON object")
    missing = [key for key in ("corner", "vdd", "vi_table", "dither_vi", "vi_supply_gain", "follower", "oscillator",
                               "oscillator_supply_gain", "prop_vc", *SCALARS) if key not in params]
    if missing:
        raise CaseError(f"the parameter set has no {', '.join(missing)}")
    corner = params["corner"]
    if corner not in CORNERS:
        raise CaseError(f"corner {corner!r} is none of {', '.join(CORNERS)}")
    table = params["vi_table"]
    if not isinstance(table, list) or len(table) != 32:
        raise CaseError("vi_table must hold 32 bands")
    values = {
        "corner": corner,
        "vdd": _number(params["vdd"], "vdd"),
        "vi_table": [_numbers(row, 16, f"vi_table[{band}]") for band, row in enumerate(table)],
        "dither_vi": _numbers(params["dither_vi"], 32, "dither_vi"),
        "vi_supply_gain": _numbers(params["vi_supply_gain"], 32, "vi_supply_gain"),
        "follower": _curve(params["follower"], "follower"),
        "oscillator": _curve(params["oscillator"], "oscillator"),
        "oscillator_supply_gain": _number(params["oscillator_supply_gain"], "oscillator_supply_gain"),
    }
    prop = params["prop_vc"]
    if not isinstance(prop, dict):
        raise CaseError("prop_vc must map track, middle and acquire to steps")
    for gear in ("track", "middle", "acquire"):
        if gear not in prop:
            raise CaseError(f"prop_vc has no {gear}")
        values[f"prop_{gear}"] = _number(prop[gear], f"prop_vc.{gear}")
    for key in SCALARS:
        values[key] = _number(params[key], key)
    for key in ("coarse_tau", "fine_tau_track", "fine_tau_fast"):
        if values[key] <= 0:
            raise CaseError(f"{key} must be positive")
    if values["divider_delay"] - values["detector_offset"] < 0:
        raise CaseError("the detector's offset exceeds the divider delay, so the model cannot delay fb to it")
    if not 0 < values["detector_latency"] < REFERENCE_PERIOD:
        raise CaseError("detector_latency must lie within one reference period")
    values["ring_supply_gain"] = ring_supply_gain(values)
    return values


def frequency(values, vi):
    return interpolate(values["oscillator"], interpolate(values["follower"], vi))


def ring_supply_gain(values, target=SUPPLY_GAIN_FREQUENCY):
    """The oscillator's supply gain less the part that reaches it through vi, at the code nearest target.

    The measured gain covers the whole path at fixed codes, and the model adds the network's own gain
    to vi apart, so only the rest goes on the frequency.
    """
    band, code = min(((band, code) for band in range(32) for code in range(16)),
                     key=lambda key: abs(frequency(values, values["vi_table"][key[0]][key[1]]) - target))
    vi = values["vi_table"][band][code]
    delta = 1e-3
    slope = (frequency(values, vi + delta) - frequency(values, vi - delta)) / (2 * delta)
    return values["oscillator_supply_gain"] - slope * values["vi_supply_gain"][band]


def _real(value):
    return repr(float(value))


def _pattern(values, per_line=8):
    lines = [", ".join(_real(v) for v in values[k:k + per_line]) for k in range(0, len(values), per_line)]
    return "'{\n    " + ",\n    ".join(lines) + "\n}"


def case_text(params):
    values = checked(params)
    corner = values["corner"]
    lines = [
        f"// generated by pll/logic_cases.py from the model bench's measurements at {corner}",
        f'set_name = "{corner}";',
        f"vdd_nominal = {_real(values['vdd'])};",
        f"vi_table = {_pattern([v for row in values['vi_table'] for v in row])};",
        f"dither_vi = {_pattern(values['dither_vi'])};",
        f"vi_supply_gain = {_pattern(values['vi_supply_gain'])};",
    ]
    for key in SCALARS:
        lines.append(f"{key} = {_real(values[key])};")
    for gear in ("track", "middle", "acquire"):
        lines.append(f"prop_{gear} = {_real(values[f'prop_{gear}'])};")
    lines.append(f"ring_supply_gain = {_real(values['ring_supply_gain'])};")
    for name, x_name, y_name in (("follower", "follower_vi", "follower_vc"), ("oscillator", "oscillator_vc", "oscillator_f")):
        points = values[name]
        lines.append(f"{name}_points = {len(points)};")
        for k, (x, y) in enumerate(points):
            lines.append(f"{x_name}[{k}] = {_real(x)};")
            lines.append(f"{y_name}[{k}] = {_real(y)};")
    return "\n".join(lines) + "\n"


def write_case(params, folder=FOLDER):
    text = case_text(params)
    path = case_path(params["corner"], folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="parameter set JSON files, one corner each")
    parser.add_argument("--folder", default=str(FOLDER))
    arguments = parser.parse_args(argv)
    try:
        for name in arguments.params:
            print(write_case(json.loads(Path(name).read_text()), arguments.folder))
    except (OSError, json.JSONDecodeError, CaseError) as error:
        print(f"logic cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
