"""Datasheet plots from a signoff run of signoff/kavga.toml and from the model's records."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from meas import sparam

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SIZE = (6.0, 3.6)


def codes_at_centre(folder):
    band, _ = sparam.load(folder)
    gain, phase = [], []
    for code in range(sparam.CODES):
        frequency, single = band[code]
        sdd, _ = sparam.mixed_mode(single)
        centre = sparam.at(frequency, sdd, sparam.F_CENTRE)
        gain.append(float(sparam.db(centre[1, 0])))
        phase.append(centre[1, 0])
    top = phase[sparam.TOP]
    return np.array(gain), np.array([np.degrees(np.angle(value / top)) for value in phase])


def gain_phase(spec, out, run):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for corner in CORNERS:
        gain, phase = codes_at_centre(spec / "sparam" / corner)
        left.plot(range(32), gain, marker=".", label=corner)
        right.plot(range(32), phase, marker=".", label=corner)
    left.set(xlabel="code", ylabel="|Sdd21| at 30 GHz (dB)")
    right.set(xlabel="code", ylabel="phase against code 31 (deg)")
    left.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.suptitle(f"Gain and insertion phase against code, extracted core ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "gain_phase_codes.png", dpi=110)


def band(spec, out, run, settled):
    folder = spec / "sparam" / "tt"
    _, wide = sparam.load(folder)
    figure, axis = plt.subplots(figsize=SIZE)
    for code, style in ((31, "-"), (settled, "--")):
        frequency, single = wide[code]
        sdd, _ = sparam.mixed_mode(single)
        axis.plot(frequency / 1e9, sparam.db(sdd[:, 1, 0]), style, color="C0", label=f"|Sdd21|, code {code}")
        axis.plot(frequency / 1e9, sparam.db(sdd[:, 0, 0]), style, color="C3", label=f"|Sdd11|, code {code}")
    axis.axvspan(28, 32, color="0.9")
    axis.set(xscale="log", xlabel="frequency (GHz)", ylabel="dB", ylim=(-40, 15))
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    axis.set_title(f"Sdd21 and Sdd11 at tt, extracted core ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "sparam_tt.png", dpi=110)


def detector(parameters, out, run):
    values = {}
    for line in parameters.read_text().splitlines():
        name, index, _, value = line.split()
        values.setdefault(name, {})[int(index)] = float(value)
    figure, axis = plt.subplots(figsize=SIZE)
    for side, label in (("in", "input chain (tap)"), ("out", "output chain (pad)")):
        power = [values[f"chain_{side}_dbm"][index] for index in sorted(values[f"chain_{side}_dbm"])]
        volts = [values[f"chain_{side}_v"][index] for index in sorted(values[f"chain_{side}_v"])]
        rest = values[f"rest_{side}_v"][0]
        axis.semilogy(power, np.abs(np.array(volts) - rest), marker="o", label=label)
    axis.set(xlabel="power at the chain input, across 100 ohm (dBm)", ylabel="detector swing from rest (V)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    axis.set_title(f"Detector chains at 30 GHz, tt, schematic ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "detector_tt.png", dpi=110)


def read_records(path):
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in ("trace", "table", "level", "band", "codes", "calibration"):
            rows.setdefault(words[0], []).append([float(word) if re.fullmatch(r"[-+.\deE]+", word) else word for word in words[1:]])
    for kind in ("trace", "table", "level", "band"):
        if kind not in rows:
            raise SystemExit(f"plots: {path} has no {kind} rows")
    return rows


def calibration(rows, out, run):
    trace = rows["trace"]
    time = [row[0] / 1e3 for row in trace]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True)
    upper.step(time, [row[1] for row in trace], where="post")
    upper.set(ylabel="code", ylim=(-1, 32))
    lower.step(time, [row[2] for row in trace], where="post", color="C1")
    lower.axhline(3.0, color="0.5", linestyle=":")
    lower.set(xlabel="time (ns)", ylabel="gain at 30 GHz (dB)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    upper.set_title(f"Calibration trace, model with tt parameters ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "calibration_trace.png", dpi=110)


def records(rows, out, run):
    figure, (first, second, third) = plt.subplots(1, 3, figsize=(9.0, 3.0))
    first.plot([row[1] for row in rows["table"]], [row[2] for row in rows["table"]], ".", markersize=3)
    first.set(xlabel="settled code, gain shifted", ylabel="gain error (dB)", ylim=(-1.0, 0.6))
    second.plot([row[0] for row in rows["level"]], [row[2] for row in rows["level"]], marker=".")
    second.set(xlabel="tone (dBm)", ylabel="gain error (dB)")
    third.plot([row[0] for row in rows["band"]], [row[2] for row in rows["band"]], marker=".")
    third.set(xlabel="frequency (GHz)", ylabel="settled gain (dB)")
    for axis in (first, second):
        axis.axhspan(-0.5, 0.5, color="0.92")
    for axis in (first, second, third):
        axis.grid(alpha=0.3)
    figure.suptitle(f"Model records with tt parameters ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_records.png", dpi=110)


def offset(spec, out, run):
    values = []
    for log in sorted((spec / "offset").glob("tt_sample_*/run.log")):
        found = re.findall(r"(?m)^offset_db = (\S+)", log.read_text())
        if len(found) != 1:
            raise SystemExit(f"plots: {log} has no single offset_db")
        values.append(float(found[0]))
    if not values:
        raise SystemExit(f"plots: no offset samples under {spec / 'offset'}")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(values, bins=12, color="C0", edgecolor="white")
    mean, sigma = np.mean(values), np.std(values, ddof=1)
    for bound in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(bound, color="C3", linestyle="--")
    axis.set(xlabel="loop offset referred to channel gain (dB)", ylabel="samples")
    axis.set_title(f"Loop offset, {len(values)} mismatch samples at tt, schematic ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "offset_histogram.png", dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", required=True, type=Path, help="build/signoff/kavga/spec of a whole run")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the plots name it")
    parser.add_argument("--records", required=True, type=Path)
    parser.add_argument("--parameters", required=True, type=Path)
    parser.add_argument("--records-run", required=True)
    parser.add_argument("--settled", type=int, required=True, help="settled code at tt in the same run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args()
    gain_phase(options.spec, options.out, options.run)
    band(options.spec, options.out, options.run, options.settled)
    offset(options.spec, options.out, options.run)
    rows = read_records(options.records)
    detector(options.parameters, options.out, options.records_run)
    calibration(rows, options.out, options.records_run)
    records(rows, options.out, options.records_run)


if __name__ == "__main__":
    main()
