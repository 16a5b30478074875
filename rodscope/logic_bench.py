"""Trim logic bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rodscope import trim

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trim_search.sv"
BENCHES = {
    "trim_search_tb": ("failures",),
    "trim_search_reset_tb": ("unknown_outputs", "failures"),
}
SEED = 7
LSB = 0.6 / 255
SWEEP_MV = np.arange(-400.0, 400.0 + 1e-9, 2.5)
COMPARATOR_MV = (-4.0, -1.5, 1.5, 4.0)
COMPARATOR_SWEEP_MV = np.arange(-300.0, 300.0 + 1e-9, 12.5)
STEP_SIGMAS = (0.02, 0.1)
DAC_SAMPLES = 4
DAC_SWEEP_MV = np.arange(-300.0, 300.0 + 1e-9, 25.0)
PATTERNS = 64
MINUTES = 10
FIGURE = re.compile(r"^(\w+) = -?\d+$")


def case(group, label, decide):
    answers = [decide(code) for code in range(trim.CODES)]
    bits = sum(1 << code for code, answer in enumerate(answers) if answer)
    return f"{group} {label} {trim.search(lambda code: answers[code])} {bits:064x}"


def cases():
    generator = np.random.default_rng(SEED)
    lines = []

    # Sweep the offset past both ends of the range
    for offset in SWEEP_MV:
        lines.append(case("sweep", f"{offset:+.1f}mV", lambda code: trim.decision(code, offset * 1e-3, LSB)))

    # Put the output exactly on the target at each code
    for boundary in range(trim.CODES):
        offset = (boundary - trim.MID_CODE) * LSB
        lines.append(case("boundary", f"code{boundary}", lambda code: trim.decision(code, offset, LSB)))

    # Shift the comparator a few mV either way
    for comparator in COMPARATOR_MV:
        for offset in COMPARATOR_SWEEP_MV:
            lines.append(case("comparator", f"{offset:+.1f}mV_comparator{comparator:+.1f}mV",
                              lambda code: trim.decision(code, offset * 1e-3, LSB, comparator * 1e-3)))

    # Add DAC step errors, up to non-monotonic ones
    for sigma in STEP_SIGMAS:
        for sample in range(DAC_SAMPLES):
            steps = trim.dac_steps(LSB, sigma, generator)
            for offset in DAC_SWEEP_MV:
                lines.append(case("dac", f"{offset:+.1f}mV_sigma{sigma}_sample{sample}",
                                  lambda code: trim.decision(code, offset * 1e-3, LSB, dnl=steps)))

    # Answer with random decisions, far from any monotonic pattern
    for index in range(PATTERNS):
        pattern = generator.integers(0, 2, trim.CODES)
        lines.append(case("random", f"pattern{index}", lambda code: bool(pattern[code])))

    return lines


def run(command, folder):
    print("$ " + " ".join(str(part) for part in command), flush=True)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        print(f"timed out after {MINUTES} minutes", flush=True)
        return None
    sys.stdout.write(result.stdout)
    sys.stdout.write(result.stderr)
    sys.stdout.flush()
    return result


def main():
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        sys.exit("give a run folder or set SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    folder = folder.resolve()

    # Write the model's cases
    lines = cases()
    case_file = folder / "trim_cases.txt"
    case_file.write_text(f"{len(lines)}\n" + "\n".join(lines) + "\n")
    print(f"wrote {len(lines)} cases to {case_file}", flush=True)

    # Compile and run each bench
    status = 0
    for bench, figures in BENCHES.items():
        program = folder / f"{bench}.vvp"
        print(f"compiling {bench}", flush=True)
        result = run(["iverilog", "-g2012", "-o", program, ROOT / "benches" / f"{bench}.sv", RTL], folder)
        if result is None or result.returncode != 0:
            print(f"{bench} did not compile", flush=True)
            status = 1
            continue

        print(f"running {bench}", flush=True)
        result = run(["vvp", "-n", program, f"+cases={case_file}"], folder)
        if result is None or result.returncode != 0:
            print(f"{bench} did not finish", flush=True)
            status = 1
            continue

        # Fail on a missing figure line
        printed = [match.group(1) for match in map(FIGURE.match, result.stdout.splitlines()) if match]
        for figure in figures:
            if figure not in printed:
                print(f"{bench} printed no {figure} line", flush=True)
                status = 1

    sys.exit(status)


if __name__ == "__main__":
    main()
