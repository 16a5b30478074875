"""Bench figures from raw files"""

import os
import sys
from pathlib import Path

import numpy as np

from rodscope import measure

# beat record
TONE_AMPLITUDE = 0.2
CLOCK_PERIOD = 10e-9
RECORD_START = 1.806e-6
RECORD_COUNT = 100

# node records, each sampled once a period where the node is valid: y and
# ybuf shortly before phi2e falls, ahead of its complement's kick through the
# follower, and hold in the middle of the next track phase
BEAT_NODES = ("y", "ybuf", "hold")

# tracking levels
TRACK_LEVELS_MV = (150, 250, 350, 450, 550)

# output path distortion, the second of two tone periods
DISTORTION_CODES = (96, 128, 160)
DISTORTION_START = 1e-6
DISTORTION_PERIOD = 1e-6
DISTORTION_POINTS = 200

# sampler chain record
CHAIN_SETTLED = 0.5e-6
PLATE_LEAD = 0.5e-9
OUTPUT_LEAD = 0.2e-9
PHASE_STEPS = 20


def beat(folder, start=RECORD_START):
    nodes = {node: f"v(xdut.{node})" for node in BEAT_NODES}
    clocks = {"phi1": "v(xdut.phi1)", "phi2e": "v(xdut.phi2e)"}
    waves = measure.read_raw(folder / "beat.raw", ["time", "v(out)", *nodes.values(), *clocks.values()])
    found = measure.beat(waves["time"], waves["v(out)"], start, CLOCK_PERIOD, RECORD_COUNT, TONE_AMPLITUDE)
    np.savetxt(folder / "beat_record.txt", found["record"], fmt="%.7f")
    figures = {"sfdr_db": found["sfdr_db"], "gain": found["gain"], "worst_spur_bin": found["worst_bin"]}

    # limiting stage along the path, each node read at its own phase
    traces = {node: waves[trace] for node, trace in nodes.items()}
    figures.update(stage_figures(waves["time"], waves[clocks["phi1"]], waves[clocks["phi2e"]], traces,
                                 start - CLOCK_PERIOD))
    return figures


def stage_figures(time, phi1, phi2e, traces, after):
    """SFDR of each node read where it is valid, and what C2's hold loses against ybuf."""
    missing = [node for node in ("ybuf", "hold") if node not in traces]
    if missing:
        raise measure.MeasurementError(f"no trace of {', '.join(missing)}, so C2's shortfall cannot be read")
    starts = node_starts(time, phi1, phi2e, after)
    figures = {}
    for node, wave in traces.items():
        record = measure.beat(time, wave, starts[node], CLOCK_PERIOD, RECORD_COUNT, TONE_AMPLITUDE)
        figures[f"sfdr_{node}_db"] = record["sfdr_db"]
        print(f"{node} read at {(starts[node] % CLOCK_PERIOD) * 1e9:.2f} ns: SFDR {record['sfdr_db']:.2f} dB",
              file=sys.stderr)
    figures["hold_shortfall_db"] = shortfall(figures)
    return figures


def shortfall(figures):
    """SFDR that C2's held value loses against ybuf at the end of the phi2e window."""
    return figures["sfdr_ybuf_db"] - figures["sfdr_hold_db"]


def track_bandwidths(folder):
    """Tracking bandwidth in Hz at each input level of TRACK_LEVELS_MV."""
    found = []
    for millivolts in TRACK_LEVELS_MV:
        waves = measure.read_raw(folder / f"track_{millivolts}", ["frequency", "difference"])
        found.append(measure.bandwidth(waves["frequency"], waves["difference"]))
        print(f"bandwidth at {millivolts} mV: {found[-1] / 1e6:.1f} MHz", file=sys.stderr)
    return found


def track(folder):
    return {"bandwidth_mhz": measure.worst([bandwidth / 1e6 for bandwidth in track_bandwidths(folder)], "min")}


def edges(time, wave, level, rising):
    """Instants where a wave crosses level in one direction, by linear interpolation."""
    above = wave > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_after(instants, moment, what):
    later = instants[instants > moment]
    if not len(later):
        raise measure.MeasurementError(f"no {what} after {moment:.4g} s")
    return later[0]


def node_starts(time, phi1, phi2e, after):
    """First reading instant of each node of the chain after a moment."""
    half = phi2e.max() / 2
    closing = first_after(edges(time, phi2e, half, False), after, "phi2e fall")
    track_start = first_after(edges(time, phi1, half, True), closing, "phi1 rise")
    track_end = first_after(edges(time, phi1, half, False), track_start, "phi1 fall")
    opening = first_after(edges(time, phi2e, half, True), closing, "phi2e rise")
    for label, moment in (("phi2e falls", closing), ("phi1 rises", track_start), ("phi1 falls", track_end),
                          ("phi2e rises", opening)):
        print(f"{label} at {(moment % CLOCK_PERIOD) * 1e9:.2f} ns in the clock period", file=sys.stderr)
    return {"y": closing - PLATE_LEAD, "ybuf": closing - PLATE_LEAD, "hold": (track_start + track_end) / 2,
            "closing": closing, "opening": opening}


def hold_chain(folder):
    nodes = ("y", "ybuf", "hold", "out")
    names = ["time", "v(phi1)", "v(phi2e)"] + [f"v({node})" for node in nodes]
    waves = measure.read_raw(folder / "hold_chain.raw", names)
    time = waves["time"]
    starts = node_starts(time, waves["v(phi1)"], waves["v(phi2e)"], CHAIN_SETTLED)
    closing = starts["closing"]
    starts["out"] = starts["opening"] - OUTPUT_LEAD

    # sample each node once a period at its own phase
    figures = {}
    for node in nodes:
        instants = starts[node] + CLOCK_PERIOD * np.arange(RECORD_COUNT)
        found = measure.tone(measure.sample(time, waves[f"v({node})"], instants))
        figures[f"sfdr_{node}_db"] = found["sfdr_db"]
        print(f"{node} read at {(starts[node] % CLOCK_PERIOD) * 1e9:.2f} ns: SFDR {found['sfdr_db']:.2f} dB, "
              f"amplitude {found['amplitude'] * 1e3:.1f} mV, worst bin {found['worst_bin']}", file=sys.stderr)
    figures["hold_shortfall_db"] = shortfall(figures)
    figures["out_phase_ns"] = (starts["out"] % CLOCK_PERIOD) * 1e9

    # scan the output's reading phase over one period
    for step in range(PHASE_STEPS):
        moment = closing + CLOCK_PERIOD * step / PHASE_STEPS
        found = measure.tone(measure.sample(time, waves["v(out)"], moment + CLOCK_PERIOD * np.arange(RECORD_COUNT)))
        print(f"out read at {(moment % CLOCK_PERIOD) * 1e9:.2f} ns: SFDR {found['sfdr_db']:.2f} dB", file=sys.stderr)
    return figures


def distortion_harmonics(folder, copies=DISTORTION_CODES):
    """Second and third harmonic in dB of each copy's out over the distortion deck's second tone period."""
    traces = {copy: f"v(out{copy})" for copy in copies}
    waves = measure.read_raw(folder / "amplifier_distortion.raw", ["time", *traces.values()])
    instants = DISTORTION_START + DISTORTION_PERIOD * np.arange(DISTORTION_POINTS) / DISTORTION_POINTS
    found = {}
    for copy, trace in traces.items():
        record = measure.sample(waves["time"], waves[trace], instants)
        found[copy] = (measure.harmonic(record, 2), measure.harmonic(record, 3))
    return found


def distortion(folder):
    figures = {}
    for code, (second, third) in distortion_harmonics(folder).items():
        figures[f"hd2_code{code}_db"] = second
        figures[f"hd3_code{code}_db"] = third
        print(f"code {code}: HD2 {second:.1f} dB, HD3 {third:.1f} dB", file=sys.stderr)
    figures["hd2_db"] = measure.worst([figures[f"hd2_code{code}_db"] for code in DISTORTION_CODES], "max")
    return figures


BENCHES = {"beat": beat, "track": track, "hold_chain": hold_chain, "distortion": distortion}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        sys.exit(f"usage: python3 -m rodscope.post {{{','.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {arguments[0]} results in {folder}", file=sys.stderr)
    try:
        figures = BENCHES[arguments[0]](folder)
    except measure.MeasurementError as error:
        sys.exit(f"{arguments[0]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
