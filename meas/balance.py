"""Loop balance of the channel at 30 GHz from the balance testbench's .ac runs.

Each file balance_CODE.txt holds the differential port voltages and the two detectors'
drives for 1 V of differential source EMF.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from meas import wrdata
from meas.wrdata import DataError

CODES = 32
BITS = 5
TARGET_DB = 3.0
WINDOW_DB = 2.0
VECTORS = ("port_in", "port_out", "drive_in", "drive_out")


def db(value):
    return 20 * math.log10(abs(value))


def search(loop_db):
    """The code where the binary search settles: a decision of 1 (output detector ahead) clears the trial bit."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        code = trial if loop_db[trial] <= 0 else code
    return code


def figures(table):
    """table maps each code to its (port_in, port_out, drive_in, drive_out) phasors."""
    if missing := sorted(set(range(CODES)) - set(table)):
        raise DataError(f"balance sweep lacks codes {missing}")
    gain = [db(2 * table[code][1]) for code in range(CODES)]
    port_term = [db(2 * table[code][0]) for code in range(CODES)]
    loop = [db(table[code][3] / table[code][2]) for code in range(CODES)]
    settled = search(loop)
    near = [code for code in range(CODES) if abs(gain[code] - gain[settled]) <= WINDOW_DB]
    pairs = [code for code in near[:-1] if code + 1 in near]
    terms = [port_term[code] for code in near]
    found = {
        "settled_code": settled,
        "gain_db": gain[settled],
        "balance_error_db": gain[settled] - TARGET_DB,
        "port_term_db": port_term[settled],
        "port_term_span_db": max(terms) - min(terms),
    }
    if pairs:
        found["near_step_min_db"] = min(gain[code + 1] - gain[code] for code in pairs)
        found["near_step_max_db"] = max(gain[code + 1] - gain[code] for code in pairs)
        found["loop_step_min_db"] = min(loop[code + 1] - loop[code] for code in pairs)
        found["loop_step_max_db"] = max(loop[code + 1] - loop[code] for code in pairs)
    return found


def load(folder):
    table = {}
    for path in sorted(Path(folder).glob("balance_*.txt")):
        match = re.fullmatch(r"balance_(\d+)\.txt", path.name)
        if match:
            _, values = wrdata.read(path, len(VECTORS))
            if len(values) != 1:
                raise DataError(f"{path}: expected one frequency point")
            table[int(match[1])] = tuple(values[0])
    return table


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        sys.exit("balance: give the run folder as SIGNOFF_DIR or an argument")
    try:
        found = figures(load(folder))
    except DataError as error:
        sys.exit(f"balance: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
