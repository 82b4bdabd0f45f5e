import math
from pathlib import Path

import pytest

from meas import bias
from meas.wrdata import DataError

CASE = Path(__file__).parent / "cases" / "bias"


def texts():
    return [(CASE / name).read_text() for name in ("run.log", "cells.spice", "run.sp")]


def unit_ua(kelvin=300.0, r_core=1e3, emitters=8, core=4):
    return bias.NF * bias.BOLTZMANN * kelvin / bias.CHARGE * math.log(emitters) / r_core / core * 1e6


def test_ratios_are_read_from_the_netlist():
    law = bias.ratios(texts()[1])
    assert law["amp_units"] == 40 and law["core_units"] == 4 and law["emitter_ratio"] == 8
    # 2 feed units into a 1:3 mirror, into a vbp diode of 2 units
    assert law["vbp_units"] == pytest.approx(3.0)


def test_known_answer():
    found = bias.figures(*texts())
    assert found["amp_law_ua"] == pytest.approx(40 * unit_ua())
    assert found["ref_error_pct"] == pytest.approx((100 / (40 * unit_ua()) - 1) * 100)
    assert found["vbp_error_pct"] == pytest.approx((7.5 / (3 * unit_ua()) - 1) * 100)
    assert found["core_overshoot_pct"] == 0 and found["core_settle_ns"] == 1100


def test_a_current_above_the_law_is_positive_and_below_negative():
    log, netlist, deck = texts()
    law = 40 * unit_ua()
    high = bias.figures(log.replace("op1.amp_ref_ua = 1.0e+02", f"op1.amp_ref_ua = {law * 1.03}"), netlist, deck)
    low = bias.figures(log.replace("op1.amp_ref_ua = 1.0e+02", f"op1.amp_ref_ua = {law * 0.97}"), netlist, deck)
    assert high["ref_error_pct"] == pytest.approx(3.0) and low["ref_error_pct"] == pytest.approx(-3.0)


def test_twice_the_reference_units_halves_the_ratio():
    log, netlist, deck = texts()
    doubled = bias.figures(log, netlist.replace("m=40", "m=80"), deck)
    assert doubled["amp_law_ua"] == pytest.approx(2 * bias.figures(*texts())["amp_law_ua"])


def test_a_replica_unlike_the_core_resistor_fails():
    log, netlist, deck = texts()
    with pytest.raises(DataError, match="replica"):
        bias.figures(log, netlist, deck.replace("l=10.45u", "l=10.5u"))


def test_a_sensing_unit_unlike_the_vbp_diode_fails():
    log, netlist, deck = texts()
    with pytest.raises(DataError, match="sensing unit"):
        bias.figures(log, netlist, deck.replace("w=8u l=1u", "w=4u l=1u"))


def test_a_missing_figure_fails():
    log, netlist, deck = texts()
    with pytest.raises(DataError, match="printed no r_core"):
        bias.figures(log.replace("op1.r_core", "op1.r_other"), netlist, deck)


def test_a_garbled_figure_fails():
    log, netlist, deck = texts()
    with pytest.raises(DataError, match="kelvin"):
        bias.figures(log.replace("3.0e+02", "3.0e+0x"), netlist, deck)


def test_a_netlist_without_the_mirror_fails():
    log, netlist, deck = texts()
    with pytest.raises(DataError, match="no amp"):
        bias.figures(log, netlist.replace("XMR iamp", "XMR other"), deck)
    with pytest.raises(DataError, match="no subcircuit"):
        bias.figures(log, netlist.replace("bias_ptat", "other"), deck)
