"""Parameters of the real-number model from the channel's .ac, the chain sweep and the offset bench."""

import math
import re

import numpy as np

from meas import sparam
from meas.wrdata import DataError

BITS = 5
CODES = 32
TOP = CODES - 1
LEVELS = 8
Z_DIFF = 100.0


def code_matrix():
    """Rows of [1, -(1 - b0), ..., -(1 - b4)], so a value is its code-31 figure less the drop of each cleared bit."""
    rows = [[1.0] + [-(1.0 - ((code >> bit) & 1)) for bit in range(BITS)] for code in range(CODES)]
    return np.array(rows)


def fit_codes(values):
    """Least-squares code-31 figure and bit drops of 32 values, and the largest residual."""
    values = np.asarray(values, dtype=float)
    if values.shape != (CODES,) or not np.all(np.isfinite(values)):
        raise DataError(f"expected {CODES} finite values, one a code")
    matrix = code_matrix()
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ solution
    return solution, float(np.max(np.abs(residual)))


def code_tables(band):
    """Frequencies and, for each, Sdd21 in dB, its phase in degrees and the port term 20 log|1 + Sdd11|, one a code."""
    if missing := sorted(set(range(CODES)) - set(band)):
        raise DataError(f"the .ac lacks codes {missing}")
    frequency = band[TOP][0]
    gain, phase, term = [], [], []
    for code in range(CODES):
        if len(band[code][0]) != len(frequency) or np.any(np.abs(band[code][0] - frequency) > 1e-6 * frequency):
            raise DataError(f"code {code} was swept at other frequencies")
        sdd, _ = sparam.mixed_mode(band[code][1])
        gain.append(sparam.db(sdd[:, 1, 0]))
        phase.append(sdd[:, 1, 0])
        term.append(sparam.db(1 + sdd[:, 0, 0]))
    # phase against the top code's, so that no code wraps
    top = phase[TOP]
    absolute = np.degrees(np.unwrap(np.angle(top)))
    phase = [absolute + np.degrees(np.angle(value / top)) for value in phase]
    return frequency, np.array(gain).T, np.array(phase).T, np.array(term).T


def dbm(peak_to_peak):
    """Power of a differential tone across 100 ohm, from its peak-to-peak voltage."""
    amplitude = np.asarray(peak_to_peak, dtype=float) / 2
    if np.any(amplitude <= 0):
        raise DataError("a level has no signal")
    return 10 * np.log10(amplitude ** 2 / (2 * Z_DIFF) * 1e3)


def chain_sweep(text):
    """Rest voltages and the rows (port_in, port_out, tap, pad, det_in, det_out) of each level, from the sweep's log."""
    rest = re.findall(r"(?m)^rest +(\S+) +(\S+) *$", text)
    rows = re.findall(r"(?m)^level +(\d+) +(.*)$", text)
    if len(rest) != 1:
        raise DataError("the chain sweep printed no rest line")
    if [int(index) for index, _ in rows] != list(range(LEVELS)):
        raise DataError(f"the chain sweep printed levels {[int(index) for index, _ in rows]}, not 0 to {LEVELS - 1}")
    try:
        rest = [float(word) for word in rest[0]]
        table = np.array([[float(word) for word in values.split()] for _, values in rows])
    except ValueError:
        raise DataError("the chain sweep printed a value that is not a number") from None
    if table.shape != (LEVELS, 6) or not np.all(np.isfinite(table)) or not all(map(math.isfinite, rest)):
        raise DataError("the chain sweep printed a row of the wrong length or a value that is not finite")
    return rest, table


def chain_tables(rest, table, ref_dbm):
    """Each chain's output against the power at its own input, up to the level where its swing from rest first stops
    growing, and the port-to-chain losses at the level nearest ref_dbm."""
    port_in, port_out, tap, pad = (dbm(table[:, column]) for column in range(4))
    nearest = int(np.argmin(np.abs(port_in - ref_dbm)))
    found = {"rest_in_v": rest[0], "rest_out_v": rest[1],
             "tap_db": float(port_in[nearest] - tap[nearest]), "pad_db": float(port_out[nearest] - pad[nearest])}
    for side, level, output, still in (("in", tap, table[:, 4], rest[0]), ("out", pad, table[:, 5], rest[1])):
        swing = (output - still) * np.sign(output[nearest] - still)
        falls = np.flatnonzero(np.diff(swing) <= 0)
        peak = int(falls[0]) if len(falls) else len(swing) - 1
        if peak < max(nearest, 2) or np.any(swing[:peak + 1] <= 0):
            raise DataError(f"the {side}put chain's swing does not grow with its level up to the reference")
        if np.any(np.diff(level) <= 0):
            raise DataError(f"the {side}put chain's own level does not rise with the port's")
        found[f"chain_{side}_dbm"], found[f"chain_{side}_v"] = level[:peak + 1], output[:peak + 1]
    return found


def flip_ratio(offset_log):
    """Port ratio in dB at which cmp_out flips, as the offset bench prints it."""
    found = re.findall(r"(?m)^flip_port_db += +(\S+)", offset_log)
    if len(found) != 1:
        raise DataError("the offset bench printed no single flip_port_db")
    try:
        value = float(found[0])
    except ValueError:
        raise DataError("the offset bench printed a flip ratio that is not a number") from None
    if not math.isfinite(value):
        raise DataError("the offset bench printed a flip ratio that is not finite")
    return value


def write(path, frequency, fits, chains=None, flip_db=None, ref_dbm=None):
    """The model's parameter file, one 'name i j value' a line; without chains, the code tables alone."""
    lines = []
    for index, hz in enumerate(frequency):
        lines.append(f"freq_hz {index} 0 {hz:.6e}")
        for name in ("gain_fit_db", "phase_fit_deg", "term_fit_db"):
            lines += [f"{name} {index} {term} {value:.6f}" for term, value in enumerate(fits[name][index])]
    if chains is None:
        path.write_text("\n".join(lines) + "\n")
        return
    for name in ("chain_in_dbm", "chain_in_v", "chain_out_dbm", "chain_out_v"):
        lines += [f"{name} {index} 0 {value:.6f}" for index, value in enumerate(chains[name])]
    for name in ("rest_in_v", "rest_out_v", "tap_db", "pad_db"):
        lines.append(f"{name} 0 0 {chains[name]:.6f}")
    lines += [f"flip_db 0 0 {flip_db:.6f}", f"ref_dbm 0 0 {ref_dbm:.6f}"]
    path.write_text("\n".join(lines) + "\n")
