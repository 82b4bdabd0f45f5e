"""Model bench: block runs at one corner, the model's parameter file, and the model's own figures from Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import model_params, sparam
from meas.wrdata import DataError

ROOT = Path(__file__).resolve().parent.parent
REF_DBM = -20.0
F_CENTRE = 30e9
SPICE_FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                           r"\bmeas\w*\b.*\bfailed|unable to open")


MISMATCH_OFF = tuple(rf"^alterparam {name}\b" for name in (
    "npn13G2 mm_ok", "rppd mm_ok", "rhigh mm_ok", "cap_cmim mm_ok",
    *(f"sg13g2_lv_{kind}_{term}_mm" for kind in ("nmos", "pmos") for term in ("delvto", "factuo", "dw", "dl"))))


class BenchError(RuntimeError):
    pass


def cell_names(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}


def inline(path, skip, seen=()):
    """The file with its .include lines read in, less the subcircuits that the run's netlist defines."""
    lines, inside = [], 0
    for line in path.read_text().splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".include" and not inside:
            other = (path.parent / words[1].strip("'\"")).resolve()
            if other not in seen:
                lines += inline(other, skip, (*seen, path))
            continue
        if first == ".subckt" and (inside or words[1].lower() in skip):
            inside += 1
        if not inside and first != ".end":
            lines.append(line)
        if first == ".ends" and inside:
            inside -= 1
    return lines


def compose(source, folder, header, netlist, drop=()):
    """A deck of the project's with the corner's header and netlist in front of its own body."""
    lines = inline(source, cell_names(netlist))
    body = [line for line in lines[1:] if not any(re.search(pattern, line) for pattern in drop)]
    if len(body) != len(lines) - 1 - len(drop):
        raise BenchError(f"{source.name}: expected to drop exactly {len(drop)} lines")
    deck = folder / source.name
    deck.write_text("\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body, ".end"]) + "\n")
    return deck


def simulate(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or SPICE_FAILURE.search(text):
        found = SPICE_FAILURE.search(text)
        raise BenchError(f"{deck.name} failed ({found[0].strip() if found else f'exit {done.returncode}'}), see {log}")
    return text


def run_model(folder, parameter_file, top="model_bench"):
    binary = folder / f"{top}.vvp"
    sources = [ROOT / f"model/{top}.sv", ROOT / "model/kavga_model.sv"]
    if top == "model_bench":
        sources.append(ROOT / "rtl/kavga_ctrl.sv")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), f'-P{top}.PARAMS="{parameter_file}"', *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"iverilog: {compiled.stderr.strip()[:300]}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", ran.stdout))
    wanted = ("top_gain_db", "settled_code", "settle_cycles", "gain_error_db") if top == "model_bench" else ("top_gain_db",)
    if ran.returncode or "FATAL" in ran.stdout + ran.stderr or any(name not in figures for name in wanted):
        raise BenchError(f"the model bench failed, see {folder / f'{top}.log'}")
    return {name: float(figures[name]) for name in wanted}


def code_fits(gain, phase, term):
    fits, residuals = {}, {}
    for name, values in (("gain_fit_db", gain), ("phase_fit_deg", phase), ("term_fit_db", term)):
        solved = [model_params.fit_codes(row) for row in values]
        fits[name] = [solution for solution, _ in solved]
        residuals[name] = max(residual for _, residual in solved)
    return fits, residuals


def transistor_top_gain(frequency, gain):
    centre = int(np.argmin(np.abs(frequency - F_CENTRE)))
    if abs(frequency[centre] - F_CENTRE) > 1e-6 * F_CENTRE:
        raise DataError("the .ac has no point at 30 GHz")
    return float(gain[centre][model_params.TOP])


def main(argv):
    if argv not in ([], ["gain"]):
        sys.exit("model: usage: python3 -m model.characterise [gain]")
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set; run through signoff")

    # channel .ac at every code, 28 to 32 ghz
    ac_folder = folder / "ac"
    ac_folder.mkdir(exist_ok=True)
    simulate(compose(ROOT / "benches/sparam.sp", ac_folder, header, netlist, drop=(r"^\s*sp dec ", r"sp_wide_")))
    band, _ = sparam.load(ac_folder)
    frequency, gain, phase, term = model_params.code_tables(band)

    # the gain path alone, from the .ac, with the chains at their design values
    if argv == ["gain"]:
        fits, residuals = code_fits(gain, phase, term)
        parameter_file = folder / "kavga_gain.txt"
        model_params.write(parameter_file, frequency, fits)
        model = run_model(folder, parameter_file, top="gain_bench")
        print(f"top_gain_db = {model['top_gain_db']:.4f}")
        print(f"top_gain_error_db = {model['top_gain_db'] - transistor_top_gain(frequency, gain):.4f}")
        return

    # detector chains and the comparator's flip
    chain_text = simulate(compose(ROOT / "model/chain_sweep.sp", folder, header, netlist))
    rest, levels = model_params.chain_sweep(chain_text)
    chains = model_params.chain_tables(rest, levels, REF_DBM)
    offset_source = ROOT / "benches/offset.sp"
    # a run with nominal devices needs no mismatch switched off, and the kit's nominal libraries lack those parameters
    offset_text = simulate(compose(offset_source, folder, header, netlist, drop=MISMATCH_OFF))
    flip_db = model_params.flip_ratio(offset_text)

    fits, residuals = code_fits(gain, phase, term)
    parameter_file = folder / "kavga_params.txt"
    model_params.write(parameter_file, frequency, fits, chains, flip_db, REF_DBM)

    model = run_model(folder, parameter_file)
    transistors = transistor_top_gain(frequency, gain)
    print(f"top_gain_db = {model['top_gain_db']:.4f}")
    print(f"top_gain_error_db = {model['top_gain_db'] - transistors:.4f}")
    print(f"fit_residual_db = {residuals['gain_fit_db']:.4f}")
    print(f"settled_code = {model['settled_code']:.0f}")
    print(f"settle_cycles = {model['settle_cycles']:.0f}")
    print(f"gain_error_db = {model['gain_error_db']:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, DataError) as error:
        sys.exit(f"model: {error}")
