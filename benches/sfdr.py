#!/usr/bin/env python3
"""SFDR of the sine bench's coherent record (benches/sine.sp)."""

import math
import os
import sys
from pathlib import Path

import numpy as np

SAMPLES = 64
CYCLES = 7


class RecordError(Exception):
    pass


def read_record(path):
    """The differential output at each falling clk edge, from ngspice's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    values = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] == "time":
            continue
        if len(fields) != 2:
            raise RecordError(f"unreadable line in {path.name}: {line.strip()}")
        try:
            values.append(float(fields[1]))
        except ValueError:
            raise RecordError(f"unreadable line in {path.name}: {line.strip()}") from None
    if len(values) != SAMPLES:
        raise RecordError(f"{path.name} holds {len(values)} samples, not {SAMPLES}")
    if not all(math.isfinite(value) for value in values):
        raise RecordError(f"{path.name} holds a value that is not a number")
    return np.array(values)


def spectrum(record):
    """Fundamental amplitude, SFDR in dB and the bin of the largest spur."""
    bins = np.abs(np.fft.rfft(record - record.mean())) * 2 / len(record)
    fundamental = bins[CYCLES]
    spurs = bins.copy()
    spurs[0] = 0.0
    spurs[CYCLES] = 0.0
    spur_bin = int(np.argmax(spurs))
    if fundamental <= 0 or fundamental < spurs[spur_bin]:
        raise RecordError(f"the largest tone is in bin {spur_bin}, not the input's bin {CYCLES}")
    if spurs[spur_bin] == 0:
        raise RecordError("the record has no spur at all, which no simulation gives")
    return fundamental, 20 * math.log10(fundamental / spurs[spur_bin]), spur_bin


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "sine_samples.dat"
    else:
        print("sfdr: no record given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        fundamental, sfdr, spur_bin = spectrum(read_record(path))
    except RecordError as error:
        print(f"sfdr: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"fundamental_v = {fundamental:.6f}")
    print(f"spur_bin = {spur_bin}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
