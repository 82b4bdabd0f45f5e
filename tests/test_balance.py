import math

import numpy as np
import pytest

from meas import balance


def ramp(slope=0.49):
    """Gain 2.9 dB at code 20 and 3.39 dB at code 21, so the search settles on 20."""
    return [2.9 + slope * (code - 20) for code in range(32)]


def channel(gain_db, pad_db=3.25, port_term_db=None):
    """Phasors of a channel whose loop compares V(rf_out) / pad with V(rf_in)."""
    port_term_db = port_term_db or [0.0] * 32
    table = {}
    for code in range(32):
        port_in = 0.5 * 10 ** (port_term_db[code] / 20)
        port_out = 0.5 * 10 ** (gain_db[code] / 20)
        drive_in = 3.0 * port_in
        drive_out = 3.0 * port_out / 10 ** (pad_db / 20)
        table[code] = (port_in, port_out * np.exp(0.3j), drive_in, drive_out)
    return table


def write(path, values):
    row = []
    for value in values:
        row += [30e9, value.real, value.imag]
    path.write_text(" ".join(f"{number:.12e}" for number in row) + "\n")


def test_settles_on_the_last_code_below_balance():
    gains = [-7.1 + 0.5 * code for code in range(32)]
    found = balance.figures(channel(gains))
    assert found["settled_code"] == 20
    assert found["balance_error_db"] == pytest.approx(-0.1)
    assert found["gain_db"] == pytest.approx(2.9)


def test_port_term_moves_the_balance_by_its_own_size():
    gains = [-7.1 + 0.5 * code for code in range(32)]
    terms = [-0.4] * 32
    found = balance.figures(channel([g + t for g, t in zip(gains, terms)], port_term_db=terms))
    assert found["settled_code"] == 20
    assert found["balance_error_db"] == pytest.approx(-0.5)
    assert found["port_term_db"] == pytest.approx(-0.4)


def test_out_of_range_gain_settles_at_the_top_code():
    found = balance.figures(channel([-20.0 + 0.5 * code for code in range(32)]))
    assert found["settled_code"] == 31
    assert found["balance_error_db"] == pytest.approx(-20 + 15.5 - 3)


def test_search_follows_the_decisions_not_the_crossing():
    loop = [-1.0] * 32
    loop[16] = 0.5
    assert balance.search(loop) == 15
    assert balance.search([-1.0] * 32) == 31
    assert balance.search([1.0] * 32) == 0


def test_steps_and_span_near_balance():
    gains = ramp()
    gains[19] -= 0.1
    terms = [0.0] * 32
    terms[18], terms[23] = 0.2, -0.1
    terms[5] = 3.0
    found = balance.figures(channel([g + t for g, t in zip(gains, terms)], port_term_db=terms))
    assert found["port_term_span_db"] == pytest.approx(0.3)
    assert found["near_step_min_db"] == pytest.approx(0.49 - 0.1 - 0.2)
    assert found["near_step_max_db"] == pytest.approx(0.49 + 0.2)


@pytest.mark.parametrize("low, high", [(17, 22), (22, 17)])
def test_span_and_loop_steps_in_either_order(low, high):
    gains = ramp()
    terms = [0.0] * 32
    terms[low], terms[high] = -0.25, 0.15
    found = balance.figures(channel(gains, port_term_db=terms))
    assert found["port_term_span_db"] == pytest.approx(0.4)
    term = {low: -0.25, high: 0.15}
    steps = [0.49 - term.get(code + 1, 0) + term.get(code, 0) for code in range(16, 24)]
    assert found["loop_step_max_db"] == pytest.approx(max(steps))
    assert found["loop_step_min_db"] == pytest.approx(min(steps))
    assert max(steps) > 0.7 and min(steps) < 0.3


def test_files_round_trip(tmp_path):
    table = channel([-7.1 + 0.5 * code for code in range(32)])
    for code, values in table.items():
        write(tmp_path / f"balance_{code}.txt", values)
    assert balance.figures(balance.load(tmp_path))["settled_code"] == 20


def test_missing_code_fails(tmp_path):
    table = channel([-7.1 + 0.5 * code for code in range(32)])
    del table[9]
    with pytest.raises(balance.DataError, match="9"):
        balance.figures(table)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "balance_3.txt"
    path.write_text("3e10 0.5 0.0 3e10 nonsense\n")
    with pytest.raises(balance.DataError):
        balance.load(tmp_path)


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr("sys.argv", ["balance"])
    with pytest.raises(SystemExit) as stop:
        balance.main()
    assert stop.value.code != 0


def test_main_with_empty_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        balance.main()
    assert stop.value.code != 0


def test_balance_offset_and_residue_from_the_crossing():
    # loop = gain - 3.25 dB, so it crosses 70 % of the way from code 20 (2.9 dB) to 21
    found = balance.figures(channel([-7.1 + 0.5 * code for code in range(32)]))
    assert found["balance_offset_db"] == pytest.approx(0.25)
    assert found["port_less_tracking_db"] == pytest.approx(0.25 - 0.30)
    assert found["residue_min_db"] == pytest.approx(0.30 - 0.5)


def test_residue_follows_the_step_at_the_crossing_only():
    gains = [-7.1 + 0.5 * code for code in range(32)]
    for code in range(21, 32):
        gains[code] += 0.3
    gains[25] -= 0.4
    found = balance.figures(channel(gains))
    assert found["settled_code"] == 20
    assert found["residue_min_db"] == pytest.approx(0.30 - 0.8)


@pytest.mark.parametrize("high, low", [(6, 10), (10, 6)])
def test_offset_accuracy_in_either_order(high, low):
    gains = [-7.1 + 0.5 * code for code in range(32)]
    gains[20 - high] -= 0.2
    gains[20 - low] += 0.15
    found = balance.figures(channel(gains))
    assert found["settled_code"] == 20
    assert found["offset_codes"] == 12
    assert found["offset_error_max_db"] == pytest.approx(0.2)
    assert found["offset_error_min_db"] == pytest.approx(-0.15)


def test_offsets_stop_at_code_zero():
    found = balance.figures(channel([-3.1 + 0.5 * code for code in range(32)]))
    assert found["settled_code"] == 12
    assert found["offset_codes"] == 12
    found = balance.figures(channel([-1.1 + 0.5 * code for code in range(32)]))
    assert found["settled_code"] == 8
    assert found["offset_codes"] == 8


def test_steps_at_every_code():
    gains = [-7.1 + 0.5 * code for code in range(32)]
    gains[9] += 0.1
    found = balance.figures(channel(gains))
    assert found["step_8_db"] == pytest.approx(0.6)
    assert found["step_9_db"] == pytest.approx(0.4)
    assert found["loop_step_8_db"] == pytest.approx(0.6)
    assert "step_31_db" not in found


def write_parts(folder, code="20", values=(0.6, 0.5, 0.45)):
    (folder / "part_code.txt").write_text(code + "\n")
    for name, value in zip(balance.PARTS, values):
        write(folder / f"part_{name}.txt", [complex(value)])


def test_port_term_parts(tmp_path):
    terms = [0.4] * 32
    gains = [-7.1 + 0.5 * code + 0.4 for code in range(32)]
    found = balance.figures(channel(gains, port_term_db=terms))
    write_parts(tmp_path, values=(0.5, 0.5 * 10 ** (0.1 / 20), 0.5 * 10 ** (-0.2 / 20)))
    parts = balance.part_figures(found, balance.load_parts(tmp_path))
    assert parts["port_term_att_alone_db"] == pytest.approx(0.0)
    assert parts["port_term_from_amplifier_db"] == pytest.approx(0.4)
    assert parts["port_term_from_sheet_db"] == pytest.approx(0.3)
    assert parts["port_term_from_switches_db"] == pytest.approx(0.3)


def test_parts_at_another_code_fail(tmp_path):
    found = balance.figures(channel([-7.1 + 0.5 * code for code in range(32)]))
    write_parts(tmp_path, code="21")
    with pytest.raises(balance.DataError, match="code 21"):
        balance.part_figures(found, balance.load_parts(tmp_path))


def test_missing_or_garbled_parts_fail(tmp_path):
    write_parts(tmp_path, code="twenty")
    with pytest.raises(balance.DataError, match="not a code"):
        balance.load_parts(tmp_path)
    write_parts(tmp_path)
    (tmp_path / "part_sheet_held.txt").unlink()
    with pytest.raises(balance.DataError, match="no such file"):
        balance.load_parts(tmp_path)
