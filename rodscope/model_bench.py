"""Model bench: block benches, parameters, model figures and a transistor beat"""

import argparse
import datetime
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
STEP_COPIES = 5
CODED_RECORD_START = 1.006e-6
MOVED_COPY = 128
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


def deck(bench, folder, header, netlist, values=None, top=None):
    """Copy a bench deck for this folder: the corner's header and cells, absolute paths.

    values replaces the deck's own .param lines whose names it holds, and
    top, if given, stands in for the top level circuits/rodscope.spice.
    """
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = expand(lines[1:])
    if top is not None:
        body = [f".include {top}" if line == f".include {ROOT}/circuits/rodscope.spice" else line for line in body]
    for index, line in enumerate(body):
        names = re.findall(r"(\w+)=", line) if line.startswith(".param ") else []
        if names and values and all(name in values for name in names):
            body[index] = ".param " + " ".join(f"{name}={values[name]}" for name in names)
        elif names and values and any(name in values for name in names):
            raise BenchError(f"{bench}: line '{line}' sets only some of its parameters")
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


def simulate_whole(path):
    """Run one transient deck that must reach its stop time."""
    text = simulate(path)
    if "simulation(s) aborted" in text:
        raise BenchError(f"{path.parent.name}: a transient stopped early, see {path.parent / 'run.log'}")
    return text


def figure(text, name, where):
    found = report.parse(text)
    if name not in found:
        raise BenchError(f"{where}: no line '{name} = number'")
    return found[name]


def pedestal_deck(folder, header, netlist):
    """The pedestal deck, also printing hold's mean over each level's last phi2e window."""
    path = deck("pedestal.sp", folder, header, netlist)
    window = "\n".join([
        "  let window_mean = -1",
        "  meas tran window_open when v(phi2e)=0.9 rise=4",
        "  meas tran window_mean avg v(hold) from=window_open to=sample_time",
        "  let window_length = sample_time - window_open",
        "  echo \"window $&level mean $&window_mean length $&window_length\""])
    text, count = re.subn(r"^(  meas tran held_hold find v\(hold\) at=\$&closed_time)$",
                          lambda match: match.group(1) + "\n" + window, path.read_text(), flags=re.MULTILINE)
    if count != 1:
        raise BenchError("pedestal.sp: no single reading of held_hold")
    path.write_text(text)
    return path


def first_stage(text, window):
    """Nine held levels of the first track-and-hold, follower and C2, and hold's mean over the window."""
    pattern = (rf"^level {NUMBER} y {NUMBER} vhold {NUMBER} ybuf {NUMBER} hold {NUMBER} lowest {NUMBER}\s*$")
    rows = np.array(re.findall(pattern, text, re.MULTILINE), dtype=float)
    if rows.shape != (9, 6):
        raise BenchError(f"pedestal: {len(rows)} of 9 level lines")
    means = np.array(re.findall(rf"^window {NUMBER} mean {NUMBER} length {NUMBER}\s*$", text, re.MULTILINE),
                     dtype=float)
    if means.shape != (9, 3) or not np.allclose(means[:, 0], rows[:, 0]):
        raise BenchError(f"pedestal: {len(means)} of 9 window lines")

    # a failed meas leaves -1 or the last level's figures, so check each mean is fresh and the window its own
    if np.any(means[:, 1] <= 0) or len(set(means[:, 1])) != 9 or np.any(np.abs(means[:, 2] - window) > 0.2e-9):
        raise BenchError(f"pedestal: window means {means[:, 1].tolist()} over {means[:, 2].tolist()} s")
    return {"levels_v": rows[:, 0], "plate_v": rows[:, 1], "vhold_v": rows[:, 2], "ybuf_v": rows[:, 3],
            "hold_v": rows[:, 4], "window_mean_v": means[:, 1]}


def clocks(text):
    """Track time, input switch opening, phi2e window and the time constant into C2 against the gate level."""
    found = {"track_time_s": figure(text, "phi1_high_ns", "clocks") * 1e-9,
             "input_open_s": figure(text, "early_ps", "clocks") * 1e-12,
             "window_s": figure(text, "phi2e_high_ns", "clocks") * 1e-9}

    # the beat reads out at a fixed phase, some time after phi2e opens the window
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


def step_table(text, where):
    """Hold and out at the beat's phase for every level and step of the step deck."""
    pattern = rf"^step {NUMBER} copy (\d+) hold {NUMBER} out {NUMBER}\s*$"
    rows = np.array(re.findall(pattern, text, re.MULTILINE), dtype=float)
    if len(rows) < 9 or len({row[1] for row in rows}) != STEP_COPIES or len({row[0] for row in rows}) < 3:
        raise BenchError(f"{where}: {len(rows)} readings, too few levels or steps")
    return {"step_hold_v": rows[:, 2], "step_size_v": rows[:, 0] / 1000, "step_out_v": rows[:, 3]}


def step_values(parameters, code):
    """The step deck's code, copy levels across ybuf's range with their gate charges, and timing."""
    levels = np.linspace(min(parameters["ybuf_v"]), max(parameters["ybuf_v"]), STEP_COPIES)
    charges = model.Curve(parameters["ybuf_v"], parameters["hold_v"])(levels) - levels
    values = {"code": code, "window": f"{parameters['window_s']:.5g}", "delay": f"{parameters['step_to_read_s']:.5g}"}
    for index, (level, charge) in enumerate(zip(levels, charges), start=1):
        values[f"level{index}"] = f"{level:.6f}"
        values[f"charge{index}"] = f"{charge:.6g}"
    return values


def distortion_deck(folder, header, netlist, code):
    """The distortion deck with its middle copy, which its AC sweep reads, moved to the stated code."""
    path = deck("amplifier_distortion.sp", folder, header, netlist)
    text, count = re.subn(rf"^(Xpath{MOVED_COPY} .* code=){MOVED_COPY}$", rf"\g<1>{code}", path.read_text(),
                          flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"amplifier_distortion.sp: no single copy Xpath{MOVED_COPY} at code {MOVED_COPY}")
    path.write_text(text)
    return path


def distortion(folder, text, code):
    """HD2 of each copy of the distortion deck by its code, the moved copy's centre and closed loop."""
    codes = {copy: code if copy == MOVED_COPY else copy for copy in post.DISTORTION_CODES}
    found = {"hd2_db": {}}
    for copy, (second, _) in post.distortion_harmonics(folder, codes).items():
        held = codes[copy]
        found["hd2_db"][held] = float(second)
        log(f"distortion bench at code {held}: HD2 {second:.1f} dB")
    found["centre_v"] = figure(text, f"centre_code{MOVED_COPY}_v", "distortion")
    for millivolts in (730, 1250):
        found[f"closed_loop_{millivolts}mv_mhz"] = figure(text, f"closed_loop_{millivolts}mv_mhz", "distortion")
    return found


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


def requested_code():
    """MODEL_CODE, the code where the model and the transistors are compared, or None for the model's trim."""
    text = os.environ.get("MODEL_CODE", "").strip()
    if not text:
        return None
    if not text.isdigit() or not 0 < int(text) < trim.CODES - 1:
        raise BenchError(f"MODEL_CODE {text!r} is not a code from 1 to {trim.CODES - 2}")
    return int(text)


def save(parameters, path):
    path.write_text(json.dumps({key: value.tolist() if isinstance(value, np.ndarray) else value
                                for key, value in parameters.items()}, indent=1))
    return model.load_parameters(path)


def main(compare=True):
    """Run the model at the bench's corner, and the transistors beside it where compare asks."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not header or not netlist or not corner:
        sys.exit("model: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set")
    log(f"model bench at {corner} in {folder}")

    try:
        requested = requested_code()
        with ThreadPoolExecutor(WORKERS) as pool:
            # run the block benches, the trim's own decks first
            jobs = {"pedestal": pool.submit(simulate, pedestal_deck(folder / "pedestal", header, netlist))}
            ends = {code: pool.submit(simulate, deck("amplifier_transfer.sp", folder / f"amplifier_{code}",
                                                     header, netlist, {"code": code}))
                    for code in (0, trim.MID_CODE, trim.CODES - 1)}
            for name, bench in (("clocks", "clocks.sp"), ("track", "track_bandwidth.sp")):
                jobs[name] = pool.submit(simulate, deck(bench, folder / name, header, netlist))
            capacitors = pool.submit(capacitances, folder / "capacitors", header, capacitor_units(netlist)).result()
            parameters = {"corner": corner, "temperature_c": float(os.environ.get("SIGNOFF_TEMP", "nan")),
                          "clock_jitter_s": CLOCK_JITTER_S, **capacitors}
            parameters.update(clocks(jobs["clocks"].result()))
            parameters.update(first_stage(jobs["pedestal"].result(), parameters["window_s"]))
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
            trimmed = trim.search(lambda trial: trim.decision(trial, offset, lsb))
            code = trimmed if requested is None else requested
            log(f"hold at vcal {hold:.4f} V, untrimmed offset {offset * 1e3:.1f} mV, lsb {lsb * 1e3:.3f} mV, "
                f"trim code {trimmed}, stated code {code}")
            parameters.update({"untrimmed_offset_v": offset, "lsb_v": lsb})

            # transistor beats at the stated code and one code either side, where the model is compared
            agreement = compare and corner in AGREEMENT_CORNERS
            codes = (code - 1, code, code + 1) if agreement else (code,)
            beats = {}
            if agreement:
                for held in codes:
                    top = coded_top(folder / f"beat_{held}")
                    beats[held] = pool.submit(simulate, deck("beat_coded.sp", folder / f"beat_{held}", header,
                                                             netlist, {"code": held}, top))

            # distortion bench at the stated code, beside the model's amplifier alone
            bench_distortion = None
            if compare:
                bench_distortion = pool.submit(simulate_whole, distortion_deck(folder / "distortion", header,
                                                                               netlist, code))

            # amplifier at each code: static sweep, and its read while hold steps
            sweeps, steps = {}, {}
            for held in codes:
                sweeps[held] = pool.submit(simulate, deck("amplifier_transfer.sp", folder / f"amplifier_{held}",
                                                          header, netlist, {"code": held}))
                steps[held] = pool.submit(simulate_whole, deck("amplifier_step.sp", folder / f"step_{held}", header,
                                                               netlist, step_values(parameters, held)))
            found = {}
            for held in codes:
                sweeps[held].result()
                sweep = transfer(folder / f"amplifier_{held}")
                coded = {**parameters, "amplifier_hold_v": sweep[0], "amplifier_out_v": sweep[1], "code": held,
                         **step_table(steps[held].result(), f"step_{held}")}
                name = "model_parameters.json" if held == code else f"model_parameters_{held}.json"
                found[held] = save(coded, folder / name)

            # model figures at the stated code, then the transistors' beside them
            figures = model.report(found[code])
            print(f"untrimmed_offset_mv = {offset * 1e3:.6g}")
            print(f"trim_code = {trimmed}")
            print(f"code = {code}")
            if bench_distortion is not None:
                measured = distortion(folder / "distortion", bench_distortion.result(), code)
                at_code = measured["hd2_db"][code]
                print(f"distortion_hd2_db = {at_code:.6g}")
                print(f"amplifier_hd2_error_db = {figures['amplifier_hd2_db'] - at_code:.6g}")
                print(f"distortion_centre_v = {measured['centre_v']:.6g}")
                for held, value in measured["hd2_db"].items():
                    if held != code:
                        print(f"distortion_hd2_code{held}_db = {value:.6g}")
                for millivolts in (730, 1250):
                    name = f"closed_loop_{millivolts}mv_mhz"
                    print(f"distortion_{name} = {measured[name]:.6g}")
            if beats:
                transistors = {}
                for held in codes:
                    beats[held].result()
                    transistors[held] = post.beat(folder / f"beat_{held}", start=CODED_RECORD_START)
                at_code = transistors[code]
                print(f"transistor_sfdr_db = {at_code['sfdr_db']:.6g}")
                print(f"transistor_gain = {at_code['gain']:.6g}")
                print(f"sfdr_error_db = {abs(figures['sfdr_db'] - at_code['sfdr_db']):.6g}")
                log(f"{'code':>6} {'model dB':>9} {'transistors dB':>15}")
                for held, side in zip(codes, ("below", "at", "above")):
                    sfdr = measure.tone(model.beat_record(found[held]))["sfdr_db"]
                    log(f"{held:>6} {sfdr:9.2f} {transistors[held]['sfdr_db']:15.2f}")
                    if side != "at":
                        print(f"code_{side} = {held}")
                        print(f"sfdr_{side}_db = {sfdr:.6g}")
                        print(f"transistor_sfdr_{side}_db = {transistors[held]['sfdr_db']:.6g}")
    except (BenchError, measure.MeasurementError, model.ParameterError) as error:
        sys.exit(f"model: {error}")


def recorded(out, bench, corner):
    """Figures of one corner's run of a bench in a signoff sim folder."""
    try:
        found = report.runs(out, bench)
    except report.ReportError as error:
        raise BenchError(str(error)) from error
    if corner not in found:
        raise BenchError(f"{out}: no {bench} run at {corner}")
    return found[corner]


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def record_table(folder, corners, command, source):
    """The model beside the beat's own search at each corner, as markdown lines."""
    lines = [f"Generated by `{command}` (rodscope/model_bench.py) from `signoff sim` runs of benches beat and "
             f"model on {datetime.date.today().isoformat()}, {source}. The beat runs its own trim search; the "
             "model and its step bench are held at the code where that search ended.", "",
             "| corner | beat code | beat SFDR dB | model SFDR dB | model less beat dB | model's trim code "
             "| beat gain | model gain |", "|---|---|---|---|---|---|---|---|"]
    terms = ["| corner | " + " | ".join(model.TERMS) + " | level sum | rate sum | total sum |",
             "|---" * (len(model.TERMS) + 4) + "|"]
    amplifier = ["| corner | code | model HD2 dB | bench HD2 dB | model less bench dB | bench at code 96 dB "
                 "| bench at code 160 dB | bench closed loop at hold 0.73 V MHz | at 1.25 V MHz |",
                 "|---" * 9 + "|"]
    agreement = []
    for corner in corners:
        beat = recorded(folder / "beat", "beat", corner)
        found = recorded(folder / corner, "model", corner)
        where = f"model run at {corner}"
        beat_sfdr, beat_code, beat_gain = need(beat, ["sfdr_db", "final_code", "gain"], f"beat run at {corner}")
        sfdr, code, trimmed, gain = need(found, ["sfdr_db", "code", "trim_code", "gain"], where)
        if code != beat_code:
            raise BenchError(f"{where} held code {code:.0f}, the beat ended at {beat_code:.0f}")
        lines.append(f"| {corner} | {beat_code:.0f} | {beat_sfdr:.2f} | {sfdr:.2f} | {sfdr - beat_sfdr:+.2f} | "
                     f"{trimmed:.0f} | {beat_gain:.4f} | {gain:.4f} |")
        values = need(found, [f"term_{term}_db" for term in model.TERMS]
                      + [f"{group}_sum_db" for group in ("level", "rate", "total")], where)
        terms.append(f"| {corner} | " + " | ".join(f"{value:.1f}" for value in values) + " |")
        names = ["amplifier_hd2_db", "distortion_hd2_db", "amplifier_hd2_error_db", "distortion_hd2_code96_db",
                 "distortion_hd2_code160_db", "distortion_closed_loop_730mv_mhz", "distortion_closed_loop_1250mv_mhz"]
        if code in (96, 160):
            found = {**found, f"distortion_hd2_code{code:.0f}_db": found["distortion_hd2_db"]}
        model_hd2, bench_hd2, error, low, high, narrow, wide = need(found, names, where)
        amplifier.append(f"| {corner} | {code:.0f} | {model_hd2:.1f} | {bench_hd2:.1f} | {error:+.1f} | {low:.1f} | "
                         f"{high:.1f} | {narrow:.2f} | {wide:.2f} |")
        if "transistor_sfdr_db" in found:
            names = ["code_below", "sfdr_below_db", "transistor_sfdr_below_db", "transistor_sfdr_db",
                     "code_above", "sfdr_above_db", "transistor_sfdr_above_db"]
            below, model_below, beat_below, coded, above, model_above, beat_above = need(found, names, where)
            agreement += [f"| {corner} | {below:.0f} | {model_below:.2f} | {beat_below:.2f} |",
                          f"| {corner} | {code:.0f} | {sfdr:.2f} | {coded:.2f} |",
                          f"| {corner} | {above:.0f} | {model_above:.2f} | {beat_above:.2f} |"]
    lines += ["", "Spur of each model term alone, every other term straight, in dB against the fundamental:", "",
              *terms]
    lines += ["", "The output amplifier alone with a 1 MHz, 0.34 Vpp sine on hold about the level that puts out "
              "on the 0.9 V target: the model's static curve and step table, hold stepping once a clock period, "
              "beside benches/amplifier_distortion.sp with its code 128 copy moved to the beat's code "
              "(schematic):", "", *amplifier]
    if agreement:
        lines += ["", "The model bench's agreement: the model and the transistor chain with the code held "
                  "(benches/beat_coded.sp), at the code and one code either side:", "",
                  "| corner | code | model SFDR dB | transistor SFDR dB |", "|---|---|---|---|", *agreement]
    return lines


def command_line(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m rodscope.model_bench")
    commands = parser.add_subparsers(dest="command", required=True)
    coded = commands.add_parser("code", help="final code of a beat run at one corner")
    coded.add_argument("out")
    coded.add_argument("corner")
    commands.add_parser("alone", help="the model at the bench's corner, without the transistor beats")
    tabled = commands.add_parser("table", help="the model beside the beat at every corner")
    tabled.add_argument("folder", help="holds beat/, the beat's signoff sim folder, and one model folder a corner")
    tabled.add_argument("corners", nargs="+")
    tabled.add_argument("--command", required=True)
    tabled.add_argument("--source", required=True)
    options = parser.parse_args(arguments)
    if options.command == "alone":
        main(compare=False)
        return
    try:
        if options.command == "code":
            print(f"{recorded(options.out, 'beat', options.corner)['final_code']:.0f}")
        else:
            print("\n".join(record_table(Path(options.folder), options.corners, options.command, options.source)))
    except (BenchError, KeyError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    if len(sys.argv) > 1:
        command_line(sys.argv[1:])
    else:
        main()
