import tomllib

import pytest

from meas import sweep

NAMES = [corner["name"] for corner in sweep.corners()]


def write_run(folder, values):
    """values maps corner -> (balance figures, sparam figures)."""
    for name, (balance, sparam) in values.items():
        for bench, figures in (("balance", balance), ("sparam", sparam)):
            path = folder / "spec" / bench / name
            path.mkdir(parents=True, exist_ok=True)
            text = "".join(f"{key} = {value}\n" for key, value in figures.items())
            (path / "post.log").write_text("some banner line\n" + text)


def sparam_figures(top=8.0, phase=3.0):
    return {"top_gain_db": top, "low_gain_db": -6.0, "phase_spread_deg": phase, "s11_max_db": -9.0,
            "mu_min": 1.1, "mu_cm_min": 1.2}


def test_every_combination_once():
    assert len(NAMES) == 160 == len(set(NAMES))
    assert "ss_hot_low_rwcs_cbcs_hwcs" in NAMES
    assert "ff_cold_high_rbcs_cwcs_hbcs" in NAMES


def test_config_holds_every_corner():
    config = tomllib.loads(sweep.config_text())
    corners = config["corner"]
    assert [corner["name"] for corner in corners] == NAMES
    cold = next(corner for corner in corners if corner["name"] == "sf_cold_low_rbcs_cwcs_hwcs")
    assert (cold["process"], cold["temp"], cold["vdd"], cold["res"], cold["cap"], cold["hbt"]) == \
        ("sf", -40, 1.14, "bcs", "wcs", "wcs")


def test_worst_is_worst_in_either_order():
    table = {"sparam": {"a": {"top_gain_db": 4.8}, "b": {"top_gain_db": 9.0}}}
    assert sweep.worst(table, "sparam", "top_gain_db", "low")[0] == ("a", 4.8)
    table = {"sparam": {"a": {"top_gain_db": 9.0}, "b": {"top_gain_db": 4.8}}}
    assert sweep.worst(table, "sparam", "top_gain_db", "low")[0] == ("b", 4.8)


def test_worst_of_a_two_sided_figure_takes_the_larger_magnitude():
    table = {"balance": {"a": {"balance_error_db": 0.3}, "b": {"balance_error_db": -0.8}}}
    assert sweep.worst(table, "balance", "balance_error_db", "both")[0] == ("b", -0.8)
    table = {"balance": {"a": {"balance_error_db": -0.3}, "b": {"balance_error_db": 0.8}}}
    assert sweep.worst(table, "balance", "balance_error_db", "both")[0] == ("b", 0.8)


def test_misses_follow_the_limit_sense():
    assert sweep.misses(4.83, "low", 5.0) and not sweep.misses(5.2, "low", 5.0)
    assert sweep.misses(6.11, "high", 6.0) and not sweep.misses(-6.11, "high", 6.0)
    assert sweep.misses(-0.88, "both", 0.5) and not sweep.misses(0.49, "both", 0.5)


def test_report_counts_the_misses(tmp_path):
    values = {name: ({"balance_error_db": 0.1}, sparam_figures()) for name in NAMES}
    values[NAMES[3]] = ({"balance_error_db": -0.88}, sparam_figures(top=4.83, phase=6.11))
    write_run(tmp_path, values)
    text = sweep.report(sweep.collect(tmp_path, NAMES), NAMES)
    assert "balance_error_db: -0.880 to 0.100, 1 of 160 corners miss +-0.5" in text
    assert "top_gain_db: 4.830 to 8.000, 1 of 160 corners miss 5" in text
    assert f"  {NAMES[3]} 6.110" in text


def test_a_missing_corner_fails(tmp_path):
    values = {name: ({"balance_error_db": 0.1}, sparam_figures()) for name in NAMES[1:]}
    write_run(tmp_path, values)
    with pytest.raises(sweep.SweepError, match="no such file"):
        sweep.collect(tmp_path, NAMES)


def test_a_missing_figure_fails(tmp_path):
    values = {name: ({"balance_error_db": 0.1}, sparam_figures()) for name in NAMES}
    values[NAMES[0]] = ({"gain_db": 3.1}, sparam_figures())
    write_run(tmp_path, values)
    with pytest.raises(sweep.SweepError, match="printed no balance_error_db"):
        sweep.collect(tmp_path, NAMES)


def test_a_garbled_value_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("balance_error_db = 0.1x\n")
    with pytest.raises(sweep.SweepError, match="not a number"):
        sweep.read_figures(path)
    path.write_text("balance_error_db = nan\n")
    with pytest.raises(sweep.SweepError, match="not finite"):
        sweep.read_figures(path)
