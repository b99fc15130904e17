"""The logic bench: the self-checking bench around the analog model, and the reset test, in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from pll.runner import Clock

BENCHES = Path("benches/logic")
MODEL_FILES = ["model/pll_divider.sv", "benches/logic/pll_analog_model.sv"]
CASES = Path("tests/cases")
# the band count's own cases (DR-6), which have a row of their own
COUNT_CASES = ("band_count_",)

CASE_LINE = re.compile(r"^case (\S+) (\S+): (PASS|FAIL)(?: \((\d+) failed checks?\))?(.*)$")
FIGURE_LINE = re.compile(r"^logic\.(\w+) = (\S+)\s*$")


class BenchError(RuntimeError):
    pass


def rtl_sources(root=Path(".")):
    """Every file of rtl/ but the cosim tops, packages first."""
    files = sorted((root / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("rtl/ holds no SystemVerilog")
    return sorted(files, key=lambda path: (not path.stem.endswith("_pkg"), path.name))


def figure(text, name):
    """The one value printed as logic.NAME = N, as an int, or BenchError."""
    values = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) == name:
            values.append(match.group(2))
    if len(values) != 1:
        raise BenchError(f"the run printed logic.{name} {len(values)} times, not once")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"logic.{name} is not a count: {values[0]!r}")
    return int(values[0])


def cases(text):
    """Each case line as (set, name, passed, failed checks, reason); the counts must agree with the verdicts."""
    found = []
    for line in text.splitlines():
        if not line.startswith("case "):
            continue
        match = CASE_LINE.match(line.rstrip())
        if not match:
            raise BenchError(f"unreadable case line: {line!r}")
        corner, name, verdict, count, reason = match.groups()
        passed = verdict == "PASS"
        failed = int(count) if count is not None else 0
        if passed == (failed > 0) or (not passed and count is None):
            raise BenchError(f"case line whose verdict and count disagree: {line!r}")
        found.append((corner, name, passed, failed, reason.strip(" :")))
    return found


def logic_results(text):
    """Failures and cases of the self-checking bench's output; the summary must match the cases."""
    failures = figure(text, "failures")
    found = cases(text)
    if not found:
        raise BenchError("the logic bench reported no case")
    if sum(case[3] for case in found) != failures:
        raise BenchError(f"logic.failures = {failures} but the cases add up to {sum(case[3] for case in found)}")
    return failures, found


def reset_results(text):
    return figure(text, "unknown_outputs")


def compile_bench(sources, output, cases_folder, log):
    command = ["iverilog", "-g2012", "-I", str(cases_folder), "-o", str(output), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {sources[-1]}; see {log}\n{done.stderr.strip()}")


def run_bench(image, log):
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"vvp ended with code {done.returncode}; see {log}")
    if re.search(r"(?m)^(FATAL|ERROR|VVP error|internal error)", text):
        raise BenchError(f"vvp reported an error; see {log}")
    return text


def run(folder, cases_folder=CASES):
    folder.mkdir(parents=True, exist_ok=True)
    rtl = rtl_sources()
    model = [Path(name) for name in MODEL_FILES]
    compile_bench([*rtl, *model, BENCHES / "pll_logic_tb.sv"], folder / "logic_tb.vvp", cases_folder, folder / "logic_tb_compile.log")
    compile_bench([*rtl, BENCHES / "pll_reset_tb.sv"], folder / "reset_tb.vvp", cases_folder, folder / "reset_tb_compile.log")
    failures, found = logic_results(run_bench(folder / "logic_tb.vvp", folder / "logic_tb.log"))
    unknown = reset_results(run_bench(folder / "reset_tb.vvp", folder / "reset_tb.log"))
    return failures, unknown, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/logic/run)")
    parser.add_argument("--cases", default=str(CASES), help="folder of the parameter sets")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or "build/logic/run").resolve()
    clock = Clock()
    try:
        failures, unknown, found = run(folder, Path(arguments.cases))
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for corner, name, passed, failed, reason in found:
        verdict = "PASS" if passed else f"FAIL ({failed} failed check{'' if failed == 1 else 's'}): {reason}"
        print(f"* {corner} {name}: {verdict}")
    times = clock.figures()
    print(f"failures = {failures}")
    print(f"count_failures = {sum(failed for _, name, _, failed, _ in found if name.startswith(COUNT_CASES))}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {times['cpu_s']:.6g}")
    print(f"wall_s = {times['wall_s']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
