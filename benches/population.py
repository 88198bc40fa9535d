#!/usr/bin/env python3
"""Population run of one macro at one corner: trim search at 0.40 V, 27 C, then its reads."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from vilkey.population import (NOMINAL_TEMP, NOMINAL_VDD, NOMINAL_VDDH, figures, nearest_code,  # noqa: E402
                               read_plan, search_currents)
from vilkey.readout import read_rows  # noqa: E402
from vilkey.schedule import READ_STEP_NS, READ_STOP_US, ROWS, enable_points, pwl  # noqa: E402
from vilkey.waveforms import WaveformError, read_wrdata  # noqa: E402


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"population: {name} is not set; run it through signoff")
    return value


def level_pwl(level):
    return f"[ 0 {level} 1 {level} ]"


def set_code(variable, vddh=NOMINAL_VDDH):
    lines = [f"let bit{bit} = floor({variable} / {2 ** bit}) - 2 * floor({variable} / {2 ** (bit + 1)})"
             for bit in range(4)]
    lines += [f"let level{bit} = bit{bit} * {vddh}" for bit in range(4)]
    # an operating point takes a source's dc value and a transient its PWL, so both are set
    lines += [f"alter vtrim{bit} dc = $&level{bit}" for bit in range(4)]
    lines += [f"alter @vtrim{bit}[pwl] = [ 0 $&level{bit} 1 $&level{bit} ]" for bit in range(4)]
    return lines


# Every row takes the one feed of the PMOS bias block, so the search reads row 0 alone.
SEARCH_ROW = 0


def measure_code():
    """Row 0's current at the code in code_now from the operating point, the settled DC current that a
    tester reads, kept as the best code when it is the nearest so far."""
    return [f"alter @ven{SEARCH_ROW}[pwl] = {level_pwl(NOMINAL_VDDH)}",
            "op",
            "let row_now = i(vvssr)",
            f"echo search code $code_now row {SEARCH_ROW} current $&row_now",
            f"alter @ven{SEARCH_ROW}[pwl] = {level_pwl(0)}",
            "let error = abs(row_now - 80e-9)",
            "if error < $best_error",
            "  set best_error = \"$&error\"",
            "  set best_code = \"$code_now\"",
            "end"]


def search_script():
    """Walk from code 8 towards 80 nA, one code a step, until the current crosses the target or a code
    runs out; the nearer of the last two codes is chosen.

    The current falls by one trim step a code, and a macro's nearest code lies within a few codes of 8, so
    the walk measures two to four codes where a binary search measures six. Each measurement costs an
    operating point of the whole macro. The walk is bounded to 16 steps."""
    lines = ["* trim search at 0.40 V, 27 C",
             f"alter vvdd dc = {NOMINAL_VDD}",
             f"alter vvddh dc = {NOMINAL_VDDH}",
             f"option temp = {NOMINAL_TEMP}"]
    lines += [f"alter @ven{row}[pwl] = {level_pwl(0)}" for row in range(ROWS)]
    lines += ["set code_now = 8",
              "set last_sign = 0",
              "set steps = 0",
              "set walking = 1",
              "set best_code = -1",
              "set best_error = 1",
              "while $walking > 0",
              "  let code = $code_now"]
    lines += ["  " + line for line in set_code("code") + measure_code()]
    lines += ["  if row_now > 80e-9",
              "    set sign = 1",
              "  else",
              "    set sign = -1",
              "  end",
              "  let crossed = $last_sign * $sign",
              "  let next = $code_now + $sign",
              "  let count = $steps + 1",
              "  set steps = \"$&count\"",
              "  set last_sign = $sign",
              "  set code_now = \"$&next\"",
              "  if crossed < 0",
              "    set walking = 0",
              "  end",
              "  if next < 0",
              "    set walking = 0",
              "  end",
              "  if next > 15",
              "    set walking = 0",
              "  end",
              "  if count >= 16",
              "    set walking = 0",
              "  end",
              "end",
              "echo search chosen $best_code"]
    return lines


def read_script(condition):
    lines = [f"* read {condition.name}",
             f"alter vvdd dc = {condition.vdd}",
             f"alter vvddh dc = {condition.vddh}",
             f"option temp = {condition.temp}",
             "let code = $best_code"] + set_code("code", condition.vddh)
    lines += [f"alter @ven{row}[pwl] = [ {pwl(enable_points(row, condition.vddh))} ]" for row in range(ROWS)]
    lines += [f"tran {READ_STEP_NS:g}n {READ_STOP_US:g}u",
              f"wrdata read_{condition.name}.txt all"]
    return lines


def deck(header, netlist, plan):
    stimulus = (ROOT / "benches" / "stimulus.sp").read_text().replace("$ROOT", str(ROOT))
    lines = [
        "* vilkey population run",
        f".include {header}",
        f".include {netlist}",
        ".param trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1",
        stimulus,
        ".control",
        "set num_threads = 1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt = 7",
        "option klu",
        "option method = gear",
    ]
    lines += search_script()
    for condition in plan:
        lines += read_script(condition)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    plan = read_plan(float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP")),
                     float(environment("SIGNOFF_VDDH")), environment("SIGNOFF_PROCESS"))

    deck_path = folder / "population.sp"
    deck_path.write_text(deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), plan))
    with open(folder / "ngspice.log", "w") as log:
        finished = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    if finished.returncode != 0:
        print(f"population: ngspice exited {finished.returncode}; see {folder / 'ngspice.log'}", file=sys.stderr)
        return 1
    problems = [line for line in log_text.splitlines()
                if re.search(r"\berror\b|timestep too small|singular matrix", line, re.IGNORECASE)]
    if problems:
        print(f"population: ngspice reported {problems[0]!r}; see {folder / 'ngspice.log'}", file=sys.stderr)
        return 1

    try:
        currents, chosen = search_currents(log_text, (SEARCH_ROW,))
    except ValueError as error:
        print(f"population: {error}", file=sys.stderr)
        return 1
    if len(currents) < 2:
        print(f"population: the trim search measured only codes {sorted(currents)}", file=sys.stderr)
        return 1
    code = nearest_code(currents)
    if chosen != code:
        print(f"population: deck chose code {chosen}, the measured currents give {code}", file=sys.stderr)
        return 1

    try:
        reads = []
        for condition in plan:
            waves = read_wrdata(folder / f"read_{condition.name}.txt")
            if waves.time[-1] < READ_STOP_US * 1e-6 * 0.999:
                raise WaveformError(f"read {condition.name} stopped at {waves.time[-1]:g} s")
            reads.append((condition, read_rows(waves)))
        result = figures(reads)
    except (WaveformError, ValueError) as error:
        print(f"population: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"search_row_current_na = {currents[code] * 1e9:.2f}")
    for name, value in result.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.3f}")
    print("word 0x%016x" % sum(bit << index for index, bit in enumerate(reads[0][1].bits())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
