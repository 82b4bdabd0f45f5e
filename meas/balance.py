"""Loop balance of the channel at 30 GHz from the balance testbench's .ac runs.

Each file balance_CODE.txt holds the differential port voltages and the two detectors'
drives for 1 V of differential source EMF. At the code where the search settles the
testbench also writes the input port voltage with the attenuator alone into 100 ohm
(part_att_alone.txt), with the typical rppd sheet resistance (part_sheet_held.txt), and
with the typical lv nmos corner as well (part_switches_held.txt), and that code
(part_code.txt).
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
# the chains put the balance this far above target, so the search's residue is centred
BALANCE_DB = 0.30
WINDOW_DB = 2.0
STEP_DB = 0.5
OFFSETS = 12
VECTORS = ("port_in", "port_out", "drive_in", "drive_out")
PARTS = ("att_alone", "sheet_held", "switches_held")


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

    # where the loop crosses between the settled code and the next, and what that leaves
    if settled < CODES - 1 and loop[settled] <= 0 < loop[settled + 1]:
        share = -loop[settled] / (loop[settled + 1] - loop[settled])
        balance = gain[settled] + share * (gain[settled + 1] - gain[settled])
        found["balance_offset_db"] = balance - TARGET_DB
        found["port_less_tracking_db"] = balance - TARGET_DB - BALANCE_DB
        found["residue_min_db"] = BALANCE_DB - (gain[settled + 1] - gain[settled])

    # attenuation offsets below the settled code, as the gain table applies them
    errors = [gain[settled] - gain[settled - offset] - STEP_DB * offset
              for offset in range(1, OFFSETS + 1) if settled - offset >= 0]
    found["offset_codes"] = len(errors)
    if errors:
        found["offset_error_min_db"] = min(errors)
        found["offset_error_max_db"] = max(errors)

    for code in range(CODES - 1):
        found[f"step_{code}_db"] = gain[code + 1] - gain[code]
        found[f"loop_step_{code}_db"] = loop[code + 1] - loop[code]
    return found


def part_figures(found, parts):
    """The port term at the settled code with the attenuator alone, the sheet resistance held and the switches held."""
    if parts["code"] != found["settled_code"]:
        raise DataError(f"the testbench took its parts at code {parts['code']}, the search settles on "
                        f"{found['settled_code']}")
    terms = {name: db(2 * parts[name]) for name in PARTS}
    whole = found["port_term_db"]
    return {
        "port_term_att_alone_db": terms["att_alone"],
        "port_term_sheet_held_db": terms["sheet_held"],
        "port_term_switches_held_db": terms["switches_held"],
        "port_term_from_amplifier_db": whole - terms["att_alone"],
        "port_term_from_sheet_db": whole - terms["sheet_held"],
        "port_term_from_switches_db": terms["sheet_held"] - terms["switches_held"],
    }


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


def load_parts(folder):
    folder = Path(folder)
    path = folder / "part_code.txt"
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    text = path.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise DataError(f"{path}: '{text}' is not a code")
    parts = {"code": int(text)}
    for name in PARTS:
        path = folder / f"part_{name}.txt"
        _, values = wrdata.read(path, 1)
        if len(values) != 1:
            raise DataError(f"{path}: expected one frequency point")
        parts[name] = values[0][0]
    return parts


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        sys.exit("balance: give the run folder as SIGNOFF_DIR or an argument")
    try:
        found = figures(load(folder))
        found.update(part_figures(found, load_parts(folder)))
    except DataError as error:
        sys.exit(f"balance: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
