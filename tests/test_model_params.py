import math

import numpy as np
import pytest

from meas import model_params, sparam
from meas.wrdata import DataError
from model import characterise

DROPS = [0.52, 0.98, 2.05, 3.9, 8.1]


def channel_gains(top=9.0, drops=DROPS):
    return [top - sum(drop for bit, drop in enumerate(drops) if not (code >> bit) & 1) for code in range(32)]


def single_ended(sdd21, sdd11):
    """Four-port S of a channel with only differential terms, ports ordered as the benches'."""
    mixed = np.zeros((4, 4), dtype=complex)
    mixed[1, 0], mixed[0, 0] = sdd21, sdd11
    return sparam.MIXED.T @ mixed @ sparam.MIXED


def test_fit_recovers_the_top_gain_and_every_bit():
    solution, residual = model_params.fit_codes(channel_gains())
    assert solution[0] == pytest.approx(9.0)
    assert solution[1:] == pytest.approx(DROPS)
    assert residual < 1e-9


def test_fit_residual_shows_an_interaction_at_the_top_code():
    gains = channel_gains()
    gains[31] += 0.4
    solution, residual = model_params.fit_codes(gains)
    assert 0.2 < residual < 0.4
    assert solution[0] < 9.4


@pytest.mark.parametrize("values", [[1.0] * 31, [1.0] * 31 + [math.nan]])
def test_fit_refuses_a_short_or_broken_table(values):
    with pytest.raises(DataError):
        model_params.fit_codes(values)


def test_code_tables_read_gain_phase_and_port_term():
    frequency = np.array([28e9, 30e9, 32e9])
    band = {}
    for code in range(32):
        sdd21 = 10 ** ((-5.0 + 0.5 * code) / 20) * np.exp(1j * math.radians(40.0 + 0.1 * code))
        single = np.array([single_ended(sdd21, -0.1) for _ in frequency])
        band[code] = (frequency, single)
    found, gain, phase, term = model_params.code_tables(band)
    assert gain[1][31] == pytest.approx(10.5)
    assert gain[1][0] == pytest.approx(-5.0)
    assert phase[1][0] == pytest.approx(40.0)
    assert phase[1][31] - phase[1][0] == pytest.approx(3.1)
    assert term[1][5] == pytest.approx(20 * math.log10(0.9))


def test_code_tables_refuse_a_missing_code():
    band = {code: (np.array([30e9]), np.array([single_ended(1.0, 0.0)])) for code in range(31)}
    with pytest.raises(DataError):
        model_params.code_tables(band)


def test_dbm_of_a_differential_tone():
    assert model_params.dbm([2 * 0.04472]) == pytest.approx([-20.0], abs=1e-3)
    with pytest.raises(DataError):
        model_params.dbm([0.0])


def sweep_text(polarity=-1, peak=8):
    """Chains that swing 0.12 V from rest at -20 dBm at the port, four times as much every 6 dB, until level peak."""
    lines = ["rest 0.900 0.902"]
    for level in range(8):
        port = 2 * 0.04472 * 10 ** (6 * (level - 4) / 20)
        swing = 0.12 * 4.0 ** (min(level, peak) - 4) * (0.9 if level > peak else 1.0)
        lines.append(f"level {level} {port:.6e} {port:.6e} {port * 0.9:.6e} {port * 0.7:.6e} "
                     f"{0.900 + polarity * swing:.6e} {0.902 + polarity * swing:.6e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("polarity", [-1, 1])
def test_chain_tables_give_the_taps_and_the_transfer(polarity):
    rest, table = model_params.chain_sweep(sweep_text(polarity))
    chains = model_params.chain_tables(rest, table, -20.0)
    assert chains["tap_db"] == pytest.approx(-20 * math.log10(0.9))
    assert chains["pad_db"] == pytest.approx(-20 * math.log10(0.7))
    assert chains["chain_in_dbm"][4] == pytest.approx(-20.0 + 20 * math.log10(0.9), abs=1e-3)
    assert chains["chain_in_v"][4] == pytest.approx(0.900 + polarity * 0.12)
    assert chains["rest_out_v"] == pytest.approx(0.902)
    assert len(chains["chain_out_v"]) == 8


def test_chain_tables_stop_where_the_swing_peaks():
    rest, table = model_params.chain_sweep(sweep_text(peak=5))
    chains = model_params.chain_tables(rest, table, -20.0)
    assert len(chains["chain_in_v"]) == 6
    assert chains["chain_in_v"][-1] == pytest.approx(0.900 - 0.48)


def test_chain_tables_stop_at_the_first_peak_in_deep_saturation():
    rest, table = model_params.chain_sweep(sweep_text(peak=5))
    table[7, 4] = 0.900 - 0.9
    chains = model_params.chain_tables(rest, table, -20.0)
    assert len(chains["chain_in_v"]) == 6
    assert len(chains["chain_out_v"]) == 6


def test_chain_tables_refuse_a_chain_that_peaks_below_the_reference():
    rest, table = model_params.chain_sweep(sweep_text(peak=2))
    with pytest.raises(DataError):
        model_params.chain_tables(rest, table, -20.0)


@pytest.mark.parametrize("text", ["", "rest 0.5 0.5\n", sweep_text().replace("level 3", "level 9"),
                                  sweep_text().replace("level 5 ", "level 5 abc ")])
def test_chain_sweep_refuses_a_missing_or_garbled_log(text):
    with pytest.raises(DataError):
        model_params.chain_sweep(text)


def test_flip_ratio_is_read_as_printed():
    assert model_params.flip_ratio("loading_db = 0.1\nflip_port_db = 2.845\n") == pytest.approx(2.845)
    assert model_params.flip_ratio("flip_port_db = -0.5\n") == pytest.approx(-0.5)


@pytest.mark.parametrize("log", ["loading_db = 0.1\n", "flip_port_db = 2.8\nflip_port_db = 2.9\n",
                                 "flip_port_db = 2.8x\n", "flip_port_db = nan\n"])
def test_flip_ratio_missing_or_garbled_fails(log):
    with pytest.raises(DataError):
        model_params.flip_ratio(log)


def write_parameters(path, top=9.0, gain_only=False):
    frequency = np.array([28e9, 30e9, 32e9])
    gains = [top - 1.0, top, top - 2.0]
    fits = {"gain_fit_db": [[gain, *DROPS] for gain in gains], "phase_fit_deg": [[10.0, 0, 0, 0, 0, 1.0]] * 3,
            "term_fit_db": [[0.0] * 6] * 3}
    if gain_only:
        model_params.write(path, frequency, fits)
        return
    rest, table = model_params.chain_sweep(sweep_text())
    chains = model_params.chain_tables(rest, table, -20.0)
    model_params.write(path, frequency, fits, chains, 3.25, -20.0)


@pytest.mark.parametrize("top", [9.0, -3.5])
def test_gain_only_model_reads_the_code_tables(tmp_path, top):
    path = tmp_path / "kavga_gain.txt"
    write_parameters(path, top=top, gain_only=True)
    assert "chain_in_v" not in path.read_text()
    found = characterise.run_model(tmp_path, path, top="gain_bench")
    assert found["top_gain_db"] == pytest.approx(top, abs=1e-4)


def test_gain_only_model_refuses_chains_or_missing_tables(tmp_path):
    path = tmp_path / "kavga_params.txt"
    write_parameters(path)
    with pytest.raises(characterise.BenchError):
        characterise.run_model(tmp_path, path, top="gain_bench")
    write_parameters(path, gain_only=True)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("term_fit")))
    with pytest.raises(characterise.BenchError):
        characterise.run_model(tmp_path, path, top="gain_bench")


def test_model_reads_its_parameters(tmp_path):
    path = tmp_path / "kavga_params.txt"
    write_parameters(path)
    found = characterise.run_model(tmp_path, path)
    assert found["top_gain_db"] == pytest.approx(9.0, abs=1e-4)
    assert found["settle_cycles"] == 15


@pytest.mark.parametrize("damage", ["drop", "gain_fit_db 1 x 2.0", "gain_fit_db 1 2 abc", "gain_fit 1 2 2.0"])
def test_model_refuses_a_broken_parameter_file(tmp_path, damage):
    path = tmp_path / "kavga_params.txt"
    write_parameters(path)
    lines = path.read_text().splitlines()
    lines = [line for line in lines if not line.startswith("flip_db")] if damage == "drop" else lines[:5] + [damage] + lines[5:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(characterise.BenchError):
        characterise.run_model(tmp_path, path)


@pytest.mark.parametrize("line", ["meas tran port_in_pp failed!", "Error: measure  port_in_pp  (pp) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_a_failed_measure_or_run_is_caught(line):
    assert characterise.SPICE_FAILURE.search(f"rest 0.9 0.9\n{line}\nlevel 0 1 1 1 1 1 1\n")


def test_a_clean_log_passes():
    assert not characterise.SPICE_FAILURE.search("port_in_pp = 5.5e-03 from= 2.0e-08 to= 2.1e-08\nlevel 0 1 1 1 1 1 1\n")
