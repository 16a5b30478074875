"""Model bench: block benches, parameters, model figures and a transistor beat"""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rodscope import measure, model, post, report, trim

ROOT = Path.cwd()
VCAL = 0.35
VTARGET = 0.9
CLOCK_JITTER_S = 2e-12
AGREEMENT_CORNERS = ("tt",)
WORKERS = 2
CODED_RECORD_START = 1.006e-6
CAPACITORS = {"c1_f": ("sampler_core", {"x", "y"}), "c2_f": ("output_sampler", {"hold", "vss"})}
NUMBER = f"({report.NUMBER})"


class BenchError(Exception):
    """A block bench that failed or printed less than the model needs."""


def log(message):
    print(message, file=sys.stderr, flush=True)


def expand(lines):
    """Bench lines with their bench includes written in place and cell paths made absolute."""
    body = []
    for line in lines:
        include = re.match(r"^\.include\s+benches/(\S+)", line)
        if include:
            body += expand((ROOT / "benches" / include.group(1)).read_text().splitlines())
            continue
        line = re.sub(r"^\.include\s+circuits/", f".include {ROOT}/circuits/", line)
        body.append(line.replace("$ROOT", str(ROOT)))
    return body


def deck(bench, folder, header, netlist, code=None, top=None):
    """Copy a bench deck for this folder: the corner's header and cells, absolute paths.

    top, if given, stands in for the top level circuits/rodscope.spice.
    """
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = expand(lines[1:])
    if top is not None:
        body = [f".include {top}" if line == f".include {ROOT}/circuits/rodscope.spice" else line for line in body]
    if code is not None:
        body = [f".param code={code}" if line.startswith(".param code=") else line for line in body]
    folder.mkdir(parents=True, exist_ok=True)
    text = [lines[0], f".include {header}", f".include {netlist}", *body]
    (folder / "deck.sp").write_text("\n".join(text) + "\n")
    return folder / "deck.sp"


def coded_top(folder):
    """The top level with the search's cell replaced by the code-holding trim_hold."""
    text = (ROOT / "circuits" / "rodscope.spice").read_text()
    changed, count = re.subn(r"^(Xlogic .*) trim_logic$", r"\1 trim_hold", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("circuits/rodscope.spice: no single Xlogic instance of trim_logic")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rodscope_coded.spice").write_text(changed)
    return folder / "rodscope_coded.spice"


def simulate(path):
    """Run one deck in its own folder and return its log."""
    folder = path.parent
    log(f"running {folder.name}")
    with open(folder / "run.log", "w") as output:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0:
        raise BenchError(f"{folder.name}: ngspice exited with status {status}, see {folder / 'run.log'}")
    log(f"finished {folder.name}")
    return text


def figure(text, name, where):
    found = report.parse(text)
    if name not in found:
        raise BenchError(f"{where}: no line '{name} = number'")
    return found[name]


def first_stage(text):
    """Nine held levels of the first track-and-hold, follower and C2."""
    pattern = (rf"^level {NUMBER} y {NUMBER} vhold {NUMBER} ybuf {NUMBER} hold {NUMBER} lowest {NUMBER}\s*$")
    rows = np.array(re.findall(pattern, text, re.MULTILINE), dtype=float)
    if rows.shape != (9, 6):
        raise BenchError(f"pedestal: {len(rows)} of 9 level lines")
    return {"levels_v": rows[:, 0], "plate_v": rows[:, 1], "vhold_v": rows[:, 2], "ybuf_v": rows[:, 3],
            "hold_v": rows[:, 4]}


def clocks(text):
    """Track time, phi2e window and the time constant into C2 against the gate level."""
    found = {"track_time_s": figure(text, "phi1_high_ns", "clocks") * 1e-9,
             "window_s": figure(text, "phi2e_high_ns", "clocks") * 1e-9}

    # the beat's output is read at a fixed phase of the clock, some time after C2 takes its step
    period = 1 / model.CLOCK_HZ
    step = figure(text, "phi2e_rise_phase_ns", "clocks") * 1e-9
    found["step_to_read_s"] = (post.RECORD_START - step) % period
    rows = np.array(re.findall(rf"^tau_ns_(\d+) = {NUMBER}\s*$", text, re.MULTILINE), dtype=float)
    if len(rows) < 5:
        raise BenchError(f"clocks: {len(rows)} time constants into C2")
    found["settle_levels_v"] = rows[:, 0] / 1000
    found["settle_tau_s"] = rows[:, 1] * 1e-9
    return found


def tracking(folder):
    """Tracking bandwidth at each input level, from the track bench's AC runs."""
    return {"track_levels_v": np.array(post.TRACK_LEVELS_MV) / 1000,
            "track_bandwidth_hz": np.array(post.track_bandwidths(folder))}


def bandwidths(text, where):
    """Closed-loop bandwidth of the amplifier against the hold level."""
    rows = np.array(re.findall(rf"^bandwidth_hz_(\d+) = {NUMBER}\s*$", text, re.MULTILINE), dtype=float)
    if len(rows) < 5:
        raise BenchError(f"{where}: {len(rows)} closed-loop bandwidths")
    return {"amplifier_levels_v": rows[:, 0] / 1000, "amplifier_bandwidth_hz": rows[:, 1]}


def transfer(folder):
    """Output against hold level from the amplifier deck's sweep."""
    path = folder / "amplifier_transfer.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable sweep ({error})") from error
    if data.shape[0] < 50 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: sweep of shape {data.shape}")
    return data[:, 0], data[:, 1]


def capacitor_units(netlist):
    """Count each cell's MIM units between the named nodes, by width and length."""
    text = Path(netlist).read_text()
    units = {}
    for name, (cell, nodes) in CAPACITORS.items():
        match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BenchError(f"{netlist}: no cell {cell}")
        sizes = []
        for line in match.group(0).splitlines():
            fields = line.split()
            if len(fields) > 3 and fields[0].upper().startswith("X") and fields[3] == "sky130_fd_pr__cap_mim_m3_1" \
                    and {fields[1].lower(), fields[2].lower()} == nodes:
                values = dict(re.findall(r"(\w+)=([0-9.]+)", line))
                sizes.append((float(values["w"]), float(values["l"])))
        if not sizes:
            raise BenchError(f"{netlist}: no MIM units between {sorted(nodes)} in {cell}")
        units[name] = sizes
    return units


def capacitances(folder, header, units):
    """Capacitance of each listed unit size from an AC run at this corner."""
    sizes = sorted({size for listed in units.values() for size in listed})
    lines = ["rodscope MIM unit capacitance", f".include {header}"]
    for index, (width, length) in enumerate(sizes):
        lines += [f"Xunit{index} n{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}",
                  f"Vunit{index} n{index} 0 dc 0 ac 1"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for index in range(len(sizes)):
        lines += [f"let unit_{index} = abs(imag(i(vunit{index}))) / (2 * pi * 1e6)",
                  f"echo \"unit_{index}_f = $&unit_{index}\""]
    lines += [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    text = simulate(folder / "deck.sp")
    value = {size: figure(text, f"unit_{index}_f", "capacitors") for index, size in enumerate(sizes)}
    return {name: sum(value[size] for size in listed) for name, listed in units.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not header or not netlist or not corner:
        sys.exit("model: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set")
    log(f"model bench at {corner} in {folder}")

    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            # run the block benches, the trim's own decks first
            jobs = {"pedestal": pool.submit(simulate, deck("pedestal.sp", folder / "pedestal", header, netlist))}
            ends = {code: pool.submit(simulate, deck("amplifier_transfer.sp", folder / f"amplifier_{code}",
                                                     header, netlist, code))
                    for code in (0, trim.MID_CODE, trim.CODES - 1)}
            for name, bench in (("clocks", "clocks.sp"), ("track", "track_bandwidth.sp")):
                jobs[name] = pool.submit(simulate, deck(bench, folder / name, header, netlist))
            capacitors = capacitances(folder / "capacitors", header, capacitor_units(netlist))
            parameters = {"corner": corner, "temperature_c": float(os.environ.get("SIGNOFF_TEMP", "nan")),
                          "clock_jitter_s": CLOCK_JITTER_S, **capacitors}
            parameters.update(first_stage(jobs["pedestal"].result()))
            parameters.update(clocks(jobs["clocks"].result()))
            jobs["track"].result()
            parameters.update(tracking(folder / "track"))
            for future in ends.values():
                future.result()

            # trim at vcal through the chain, with the DAC's step from its end codes
            hold = model.Chain(parameters).static_hold(VCAL)
            curves = {code: transfer(folder / f"amplifier_{code}") for code in ends}
            at_hold = {code: float(np.interp(hold, *curves[code])) for code in curves}
            lsb = (at_hold[0] - at_hold[trim.CODES - 1]) / (trim.CODES - 1)
            offset = at_hold[trim.MID_CODE] - VTARGET
            code = trim.search(lambda trial: trim.decision(trial, offset, lsb))
            log(f"hold at vcal {hold:.4f} V, untrimmed offset {offset * 1e3:.1f} mV, lsb {lsb * 1e3:.3f} mV, "
                f"code {code}")

            # start the transistor beat with that code where the model is compared
            if corner in AGREEMENT_CORNERS:
                top = coded_top(folder / "beat")
                jobs["beat"] = pool.submit(simulate, deck("beat_coded.sp", folder / "beat", header, netlist, code, top))

            final = simulate(deck("amplifier_transfer.sp", folder / "amplifier_trimmed", header, netlist, code))
            parameters.update(bandwidths(final, "amplifier_trimmed"))
            sweep = transfer(folder / "amplifier_trimmed")
            parameters.update({"amplifier_hold_v": sweep[0], "amplifier_out_v": sweep[1], "code": code,
                               "untrimmed_offset_v": offset, "lsb_v": lsb})

            # write the parameter file and read it back as the model does
            path = folder / "model_parameters.json"
            path.write_text(json.dumps({key: value.tolist() if isinstance(value, np.ndarray) else value
                                        for key, value in parameters.items()}, indent=1))
            figures = model.report(model.load_parameters(path))
            print(f"untrimmed_offset_mv = {offset * 1e3:.6g}")
            print(f"code = {code}")

            # compare with the transistors
            if "beat" in jobs:
                jobs["beat"].result()
                beat = post.beat(folder / "beat", start=CODED_RECORD_START)
                print(f"transistor_sfdr_db = {beat['sfdr_db']:.6g}")
                print(f"transistor_gain = {beat['gain']:.6g}")
                print(f"sfdr_error_db = {abs(figures['sfdr_db'] - beat['sfdr_db']):.6g}")
    except (BenchError, measure.MeasurementError, model.ParameterError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
