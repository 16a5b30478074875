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

# node records, each sampled once a period where the node is valid
NODE_STARTS = {"y": 1.806e-6, "ybuf": 1.806e-6, "hold": 1.806e-6}

# tracking levels
TRACK_LEVELS_MV = (150, 250, 350, 450, 550)


def beat(folder):
    nodes = {node: f"v(xdut.{node})" for node in NODE_STARTS}
    waves = measure.read_raw(folder / "beat.raw", ["time", "v(out)", *nodes.values()])
    found = measure.beat(waves["time"], waves["v(out)"], RECORD_START, CLOCK_PERIOD, RECORD_COUNT, TONE_AMPLITUDE)
    np.savetxt(folder / "beat_record.txt", found["record"], fmt="%.7f")
    figures = {"sfdr_db": found["sfdr_db"], "gain": found["gain"], "worst_spur_bin": found["worst_bin"]}

    # limiting stage along the path
    for node, trace in nodes.items():
        record = measure.beat(waves["time"], waves[trace], NODE_STARTS[node], CLOCK_PERIOD, RECORD_COUNT, TONE_AMPLITUDE)
        figures[f"sfdr_{node}_db"] = record["sfdr_db"]
    return figures


def track(folder):
    found = []
    for millivolts in TRACK_LEVELS_MV:
        waves = measure.read_raw(folder / f"track_{millivolts}", ["frequency", "difference"])
        found.append(measure.bandwidth(waves["frequency"], waves["difference"]) / 1e6)
        print(f"bandwidth at {millivolts} mV: {found[-1]:.1f} MHz", file=sys.stderr)
    return {"bandwidth_mhz": measure.worst(found, "min")}


BENCHES = {"beat": beat, "track": track}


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
