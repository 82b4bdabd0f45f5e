import math

import numpy as np
import pytest

from meas import sparam

BAND = np.arange(28e9, 32.01e9, 0.5e9)
WIDE = np.array([0.5e9, 1e9, 10e9, 30e9, 60e9, 110e9])


def single_ended(sdd, scc):
    mixed = np.zeros(sdd.shape[:-2] + (4, 4), complex)
    mixed[..., :2, :2] = sdd
    mixed[..., 2:, 2:] = scc
    return sparam.MIXED.T @ mixed @ sparam.MIXED


def attenuator(gain_db, phase_deg=0.0, s11=0.0, points=BAND, s22=0.0):
    through = 10 ** (gain_db / 20) * np.exp(1j * math.radians(phase_deg))
    sdd = np.array([[s11, through], [through, s22]], complex)
    scc = np.array([[0.2, 0.01], [0.01, 0.2]], complex)
    sdd = np.broadcast_to(sdd, (len(points), 2, 2)).copy()
    scc = np.broadcast_to(scc, (len(points), 2, 2)).copy()
    return points, single_ended(sdd, scc)


def channel(gains, phases=None, s11=None, s22=None):
    phases = phases or [0.0] * 32
    s11 = s11 or [0.0] * 32
    s22 = s22 or [0.0] * 32
    band = {code: attenuator(gains[code], phases[code], s11[code], s22=s22[code]) for code in range(32)}
    wide = {code: attenuator(gains[code], phases[code], s11[code], WIDE) for code in range(32)}
    return band, wide


def write(path, frequency, single):
    columns = []
    for row in range(4):
        for column in range(4):
            value = single[:, row, column]
            columns += [frequency, value.real, value.imag]
    np.savetxt(path, np.column_stack(columns))


def test_mixed_mode_matches_the_textbook_terms():
    rng = np.random.default_rng(7)
    single = rng.normal(size=(4, 4)) + 1j * rng.normal(size=(4, 4))
    sdd, scc = sparam.mixed_mode(single)
    s = lambda i, j: single[i - 1, j - 1]
    assert sdd[1, 0] == pytest.approx(0.5 * (s(2, 1) - s(2, 3) - s(4, 1) + s(4, 3)))
    assert sdd[0, 0] == pytest.approx(0.5 * (s(1, 1) - s(1, 3) - s(3, 1) + s(3, 3)))
    assert scc[1, 0] == pytest.approx(0.5 * (s(2, 1) + s(2, 3) + s(4, 1) + s(4, 3)))


def test_mixed_mode_round_trip():
    sdd = np.array([[0.1, 0.02], [3.0 - 1j, -0.2j]])
    scc = np.array([[0.7, 0.0], [0.05, 0.6]])
    got_dd, got_cc = sparam.mixed_mode(single_ended(sdd, scc))
    assert np.allclose(got_dd, sdd) and np.allclose(got_cc, scc)


def test_mu_of_a_matched_attenuator():
    two_port = np.array([[0, 0.5], [0.5, 0]], complex)
    assert sparam.rollett_mu(two_port) == pytest.approx(4.0)


def test_mu_of_a_potentially_unstable_two_port():
    two_port = np.array([[0.9, 0.2], [2.0, 0.9]], complex)
    assert sparam.rollett_mu(two_port) == pytest.approx(0.19 / (0.531 + 0.4), rel=1e-6)


def test_figures_of_an_ideal_channel():
    gains = [-6.5 + 0.5 * code for code in range(32)]
    phases = [0.1 * code for code in range(32)]
    found = sparam.figures(*channel(gains, phases))
    assert found["top_gain_db"] == pytest.approx(9.0)
    assert found["low_gain_db"] == pytest.approx(-6.5)
    assert found["step_min_db"] == pytest.approx(0.5)
    assert found["step_max_db"] == pytest.approx(0.5)
    assert found["phase_spread_deg"] == pytest.approx(3.1)
    assert found["mu_min"] == pytest.approx(10 ** (-9.0 / 10))
    assert found["match_term_db"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("small, large", [(3, 20), (20, 3)])
def test_steps_pick_the_worst_in_either_order(small, large):
    gains = [0.5 * code for code in range(32)]
    for code in range(small + 1, 32):
        gains[code] -= 0.1
    for code in range(large + 1, 32):
        gains[code] += 0.15
    found = sparam.figures(*channel(gains))
    assert found["step_min_db"] == pytest.approx(0.4)
    assert found["step_max_db"] == pytest.approx(0.65)


@pytest.mark.parametrize("first, second", [(2, 27), (27, 2)])
def test_worst_match_and_phase_in_either_order(first, second):
    s11 = [0.05] * 32
    s11[first], s11[second] = 0.2, 0.3
    phases = [0.0] * 32
    phases[first], phases[second] = -2.0, 3.0
    found = sparam.figures(*channel([0.5 * code for code in range(32)], phases, s11))
    assert found["s11_max_db"] == pytest.approx(20 * math.log10(0.3))
    assert found["phase_spread_deg"] == pytest.approx(5.0)


def test_phase_spread_does_not_wrap_near_180_degrees():
    phases = [179.0] * 32
    phases[5] = -179.0
    found = sparam.figures(*channel([0.5 * code for code in range(32)], phases))
    assert found["phase_spread_deg"] == pytest.approx(2.0)


def test_match_term_spread_over_the_settled_codes():
    s11 = [0.0] * 32
    s11[12], s11[29], s11[3] = 0.1, -0.1, 0.5
    found = sparam.figures(*channel([0.5 * code for code in range(32)], s11=s11))
    assert found["match_term_db"] == pytest.approx(20 * math.log10(1.1 / 0.9))


def test_file_round_trip(tmp_path):
    band, wide = channel([0.5 * code for code in range(32)])
    for code in range(32):
        write(tmp_path / f"sp_band_{code}.txt", *band[code])
        write(tmp_path / f"sp_wide_{code}.txt", *wide[code])
    found = sparam.figures(*sparam.load(tmp_path))
    assert found["top_gain_db"] == pytest.approx(15.5)


def test_missing_code_fails(tmp_path):
    band, wide = channel([0.5 * code for code in range(32)])
    del wide[17]
    with pytest.raises(sparam.DataError, match="17"):
        sparam.figures(band, wide)


def test_missing_file_fails(tmp_path):
    with pytest.raises(sparam.DataError):
        sparam.read_wrdata(tmp_path / "sp_band_0.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sp_band_0.txt"
    write(path, *attenuator(0.0))
    text = path.read_text().splitlines()
    text[2] = text[2].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(sparam.DataError, match="numbers"):
        sparam.read_wrdata(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "sp_band_0.txt"
    write(path, *attenuator(0.0))
    lines = path.read_text().splitlines()
    lines[1] = " ".join(lines[1].split()[:-3])
    path.write_text("\n".join(lines))
    with pytest.raises(sparam.DataError, match="columns"):
        sparam.read_wrdata(path)


def test_no_centre_frequency_fails():
    band, wide = channel([0.5 * code for code in range(32)])
    band[4] = attenuator(2.0, points=np.array([28e9, 29e9, 31e9, 32e9]))
    with pytest.raises(sparam.DataError, match="30 GHz"):
        sparam.figures(band, wide)


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr("sys.argv", ["sparam"])
    with pytest.raises(SystemExit) as stop:
        sparam.main()
    assert stop.value.code != 0


def test_range_and_rms_errors_of_a_compressed_attenuator():
    gains = [0.45 * code for code in range(32)]
    found = sparam.figures(*channel(gains))
    assert found["range_db"] == pytest.approx(0.45 * 31)
    assert found["rms_gain_error_db"] == pytest.approx(0.05 * np.std(np.arange(32)))
    assert found["rms_phase_error_deg"] == pytest.approx(0.0, abs=1e-9)


def test_rms_errors_about_their_mean():
    gains = [3.0 + 0.5 * code + (0.1 if code % 2 else -0.1) for code in range(32)]
    phases = [10.0 + (2.0 if code % 2 else 0.0) for code in range(32)]
    found = sparam.figures(*channel(gains, phases))
    assert found["rms_gain_error_db"] == pytest.approx(0.1)
    assert found["rms_phase_error_deg"] == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(4, 30), (30, 4)])
def test_worst_output_match_in_either_order(first, second):
    s22 = [0.05] * 32
    s22[first], s22[second] = 0.1, 0.25
    found = sparam.figures(*channel([0.5 * code for code in range(32)], s22=s22))
    assert found["s22_max_db"] == pytest.approx(20 * math.log10(0.25))
