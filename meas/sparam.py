"""Mixed-mode S-parameter figures of the channel from ngspice's four-port .sp data.

Port order of the benches: 1 rf_inp, 2 rf_outp, 3 rf_inn, 4 rf_outn.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from meas import wrdata
from meas.wrdata import DataError

PORTS = 4
CODES = 32
TOP, LOW = 31, 0
F_CENTRE = 30e9
BAND = (28e9, 32e9)
MU_BAND = (0.5e9, 110e9)
MATCH_CODES = range(12, 30)
STEP_DB = 0.5

# single-ended (p1, p2, n1, n2) to (d1, d2, c1, c2)
MIXED = np.array([[1, 0, -1, 0],
                  [0, 1, 0, -1],
                  [1, 0, 1, 0],
                  [0, 1, 0, 1]]) / math.sqrt(2)


def read_wrdata(path):
    """Frequencies and the 4x4 S-matrix at each, from wrdata of S_1_1 .. S_4_4 in row order."""
    frequency, values = wrdata.read(path, PORTS * PORTS)
    return frequency, values.reshape(len(frequency), PORTS, PORTS)


def mixed_mode(single):
    """(Sdd, Scc) as 2x2 matrices along the first axis."""
    mixed = MIXED @ single @ MIXED.T
    return mixed[..., :2, :2], mixed[..., 2:, 2:]


def rollett_mu(two_port):
    s11, s12, s21, s22 = two_port[..., 0, 0], two_port[..., 0, 1], two_port[..., 1, 0], two_port[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def db(value):
    return 20 * np.log10(np.abs(value))


def at(frequency, values, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise DataError(f"no point at {target / 1e9:g} GHz")
    return values[index]


def within(frequency, low, high):
    mask = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not mask.any():
        raise DataError(f"no point from {low / 1e9:g} to {high / 1e9:g} GHz")
    return mask


def figures(band, wide):
    """band and wide map each code to (frequency, S) of the 28-32 GHz and the 0.5-110 GHz sweeps."""
    for name, table in (("band", band), ("wide", wide)):
        if missing := sorted(set(range(CODES)) - set(table)):
            raise DataError(f"{name} sweep lacks codes {missing}")
    gain, phase, s11_worst, s22_worst, return_term = {}, {}, -math.inf, -math.inf, {}
    mu_min = mu_cm_min = math.inf
    top_band = None
    for code in range(CODES):
        frequency, single = band[code]
        sdd, _ = mixed_mode(single)
        mask = within(frequency, *BAND)
        centre = at(frequency, sdd, F_CENTRE)
        gain[code] = float(db(centre[1, 0]))
        phase[code] = centre[1, 0]
        return_term[code] = float(db(1 + centre[0, 0]))
        s11_worst = max(s11_worst, float(np.max(db(sdd[mask, 0, 0]))))
        s22_worst = max(s22_worst, float(np.max(db(sdd[mask, 1, 1]))))
        if code == TOP:
            top_band = float(np.min(db(sdd[mask, 1, 0])))
        frequency, single = wide[code]
        sdd, scc = mixed_mode(single)
        mask = within(frequency, *MU_BAND)
        mu_min = min(mu_min, float(np.min(rollett_mu(sdd[mask]))))
        mu_cm_min = min(mu_cm_min, float(np.min(rollett_mu(scc[mask]))))
    # phase relative to the top code, so the spread never wraps
    relative = [math.degrees(np.angle(phase[code] / phase[TOP])) for code in range(CODES)]
    steps = [gain[code + 1] - gain[code] for code in range(CODES - 1)]
    terms = [return_term[code] for code in MATCH_CODES]

    # errors across codes against 0.5 dB a code and a flat phase, each about its own mean
    gain_errors = np.array([gain[code] - STEP_DB * code for code in range(CODES)])
    phase_errors = np.array(relative)
    return {
        "top_gain_db": top_band,
        "low_gain_db": gain[LOW],
        "phase_spread_deg": max(relative) - min(relative),
        "s11_max_db": s11_worst,
        "mu_min": mu_min,
        "mu_cm_min": mu_cm_min,
        "step_min_db": min(steps),
        "step_max_db": max(steps),
        "match_term_db": max(terms) - min(terms),
        "range_db": gain[TOP] - gain[LOW],
        "rms_gain_error_db": float(np.std(gain_errors)),
        "rms_phase_error_deg": float(np.std(phase_errors)),
        "s22_max_db": s22_worst,
    }


def load(folder):
    folder = Path(folder)
    band, wide = {}, {}
    for path in sorted(folder.glob("sp_*_*.txt")):
        match = re.fullmatch(r"sp_(band|wide)_(\d+)\.txt", path.name)
        if match:
            (band if match[1] == "band" else wide)[int(match[2])] = read_wrdata(path)
    return band, wide


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        sys.exit("sparam: give the run folder as SIGNOFF_DIR or an argument")
    try:
        found = figures(*load(folder))
    except DataError as error:
        sys.exit(f"sparam: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
