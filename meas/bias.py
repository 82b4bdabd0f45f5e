"""The bias generator's currents against its T/R law, with the law's ratios read from the design's netlist.

bias_ptat is a delta-Vbe/R core: a diode unit against N emitter units over the core resistor R, fed by
a branch of K PMOS units, so each PMOS unit carries nf Vt ln(N) / R / K. The amplifier reference is A
such units, and the sensing line's diode carries S units: the units of the branch into its NMOS diode
times that mirror's ratio. A, K, N, S and R's geometry are read from the subcircuit in the run's
netlist; the testbench prints the currents, the resistance of its replica of R and the temperature.
"""

import math
import os
import re
import sys
from pathlib import Path

from meas.wrdata import DataError

# forward emission coefficient of the kit's npn13G2 at 27 C
NF = 1.018
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
PRINTED = ("amp_ref_ua", "vbp_unit_ua", "r_core", "kelvin")
# figures of the run that pass through unchanged
PASSED = ("ref_headroom_v", "core_overshoot_pct", "core_settle_ns")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}


def value(text):
    match = re.fullmatch(rf"({NUMBER})([unm]?)", text.strip().lower())
    if not match:
        raise DataError(f"'{text}' is not a value")
    return float(match[1]) * SCALE[match[2]]


def subcircuit(netlist, name):
    """The device lines of subcircuit NAME, as (instance, nodes, model, parameters)."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and not words[0].startswith("*"):
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            positional = [word for word in words if "=" not in word]
            lines.append((positional[0].lower(), [node.lower() for node in positional[1:-1]],
                          positional[-1].lower(), params))
    if not inside:
        raise DataError(f"the netlist holds no subcircuit {name}")
    return lines


def units(devices, model, **nodes):
    """The sum of m over devices of MODEL whose nodes match, by position: d, g, s for MOS, c, b, e for npn13G2."""
    order = {"d": 0, "g": 1, "s": 2, "c": 0, "b": 1, "e": 2}
    total = 0
    for _, connections, kind, params in devices:
        if kind == model and all(connections[order[key]] == node for key, node in nodes.items()):
            total += value(params.get("m", "1")) * value(params.get("nx", "1"))
    return total


def ratios(netlist):
    """A, K, N, S and the core resistor's (w, l) of bias_ptat."""
    devices = subcircuit(netlist, "bias_ptat")
    pmos, npn = "sg13_lv_pmos", "npn13g2"
    core = units(devices, pmos, d="core_a", g="vpc")
    amp = units(devices, pmos, d="iamp", g="vpc")
    feed = units(devices, pmos, d="sense_n", g="vpc")
    diode = units(devices, "sg13_lv_nmos", d="sense_n", g="sense_n")
    line = units(devices, "sg13_lv_nmos", d="vbp", g="sense_n")
    single = units(devices, npn, c="core_a", b="core_a")
    many = units(devices, npn, c="vpc", b="core_a", e="core_e")
    vbp_diode = units(devices, pmos, d="vbp", g="vbp")
    resistors = [params for _, nodes, kind, params in devices if kind == "rppd" and nodes[:2] == ["core_e", "vss"]]
    found = {"core": core, "amp": amp, "feed": feed, "diode": diode, "line": line, "vbp diode": vbp_diode,
             "single": single, "many": many}
    if missing := [name for name, count in found.items() if not count]:
        raise DataError(f"bias_ptat has no {', '.join(missing)} devices where the law expects them")
    if len(resistors) != 1:
        raise DataError(f"bias_ptat has {len(resistors)} rppd from core_e to vss, not one")
    line_devices = [params for _, nodes, kind, params in devices if kind == pmos and nodes[:2] == ["vbp", "vbp"]]
    return {"amp_units": amp, "core_units": core, "emitter_ratio": many / single,
            "vbp_units": feed * line / diode / vbp_diode,
            "r_geometry": (value(resistors[0]["w"]), value(resistors[0]["l"])),
            "line_geometry": {(value(params["w"]), value(params["l"])) for params in line_devices}}


def bench_geometry(deck, instance, model):
    match = re.search(rf"(?im)^{instance}\s+(?:\S+\s+){{3,4}}{model}\s+w=(\S+)\s+l=(\S+)", deck)
    if not match:
        raise DataError(f"the testbench has no {model} {instance}")
    return value(match[1]), value(match[2])


def same(a, b):
    return all(math.isclose(x, y, rel_tol=1e-9) for x, y in zip(a, b))


def printed(log, names=PRINTED):
    """NAME = value lines of the run's log; ngspice may put the plot's name in front (op1.NAME)."""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^(?:\w+\.)?{name}\s*=\s*(\S+)\s*$", log)
        if not match:
            raise DataError(f"the run printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise DataError(f"the run printed {name} = {match[1]}") from None
        if not math.isfinite(found[name]):
            raise DataError(f"the run printed {name} = {match[1]}")
    return found


def figures(log, netlist, deck):
    run, law = printed(log), ratios(netlist)
    replica = bench_geometry(deck, "xreplica", "rppd")
    if not same(replica, law["r_geometry"]):
        raise DataError(f"the replica rppd {replica} is not the core's {law['r_geometry']}")
    unit = bench_geometry(deck, "xunit", "sg13_lv_pmos")
    if not any(same(unit, each) for each in law["line_geometry"]):
        raise DataError(f"the sensing unit {unit} is not the vbp line's {sorted(law['line_geometry'])}")
    if run["r_core"] <= 0 or run["kelvin"] <= 0:
        raise DataError("the core resistance and the temperature must be positive")
    thermal = BOLTZMANN * run["kelvin"] / CHARGE
    unit_ua = NF * thermal * math.log(law["emitter_ratio"]) / run["r_core"] / law["core_units"] * 1e6
    amp_law = law["amp_units"] * unit_ua
    vbp_law = law["vbp_units"] * unit_ua
    return {
        **printed(log, PASSED),
        "amp_law_ua": amp_law,
        "ref_error_pct": (run["amp_ref_ua"] / amp_law - 1) * 100,
        "vbp_law_ua": vbp_law,
        "vbp_error_pct": (run["vbp_unit_ua"] / vbp_law - 1) * 100,
        "amp_units": law["amp_units"],
        "vbp_units": law["vbp_units"],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        sys.exit("bias: give the run folder as SIGNOFF_DIR or an argument")
    folder = Path(folder)
    try:
        texts = []
        for name in ("run.log", "cells.spice", "run.sp"):
            if not (folder / name).is_file():
                raise DataError(f"{folder / name}: no such file")
            texts.append((folder / name).read_text(errors="replace"))
        found = figures(*texts)
    except DataError as error:
        sys.exit(f"bias: {error}")
    for name, number in found.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
