import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import command_deck  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402


def test_code_for_unity_known_answers():
    # 39 fixed legs: the slope is (39 + code)/55 of code 16's
    assert trim.code_for_unity(16, 1.0) == 16
    assert trim.code_for_unity(16, 55 / 65) == 26
    assert trim.code_for_unity(16, 55 / 47) == 8


def test_code_for_unity_from_another_code():
    # at code 23 the slope is 62/55; a gain of 62/55 there is 1.0 at code 16
    assert trim.code_for_unity(23, 62 / 55) == 16


def test_code_for_unity_stays_in_range():
    assert trim.code_for_unity(16, 0.5) == 31
    assert trim.code_for_unity(16, 3.0) == 0


def test_code_between_known_answers():
    # 0.02 a code: one is crossed 5 codes above 0.9 at 16
    assert trim.code_between(16, 0.90, 21, 1.00) == 21
    assert trim.code_between(16, 0.90, 20, 0.98) == 21
    assert trim.code_between(20, 0.98, 16, 0.90) == 21
    # from above: 1.10 at 16, 1.04 at 13, 0.02 a code, one at 11
    assert trim.code_between(16, 1.10, 13, 1.04) == 11


def test_code_between_stays_in_range():
    assert trim.code_between(16, 0.5, 20, 0.52) == 31
    assert trim.code_between(16, 1.5, 12, 1.46) == 0


def test_code_between_refuses_a_flat_or_falling_gain():
    with pytest.raises(measure.MeasureError):
        trim.code_between(16, 0.9, 16, 0.95)
    with pytest.raises(measure.MeasureError):
        trim.code_between(16, 0.9, 20, 0.9)
    with pytest.raises(measure.MeasureError):
        trim.code_between(16, 0.9, 20, 0.8)
    with pytest.raises(measure.MeasureError):
        trim.code_between(16, 0.9, 20, float("nan"))


def test_code_for_unity_refuses_a_gain_that_cannot_be_trimmed():
    with pytest.raises(measure.MeasureError):
        trim.code_for_unity(16, -0.9)
    with pytest.raises(measure.MeasureError):
        trim.code_for_unity(16, float("nan"))


def test_trim_pins_carry_the_code():
    assert trim.trim_pins(23, 1.2).splitlines() == [
        "vtrim0 T0 0 1.2", "vtrim1 T1 0 1.2", "vtrim2 T2 0 1.2", "vtrim3 T3 0 0", "vtrim4 T4 0 1.2"]


def test_bench_deck_gets_the_corner_and_the_code(tmp_path):
    text = command_deck.from_bench("benches/path2.sp", tmp_path / "h.spice", tmp_path / "c.spice",
                                   {trim.TRIM_INCLUDE: trim.trim_pins(5, 1.08)})
    lines = text.splitlines()
    assert lines[0].startswith("Path-2 gain")
    assert lines[1] == f".include {tmp_path / 'h.spice'}"
    assert "vtrim2 T2 0 1.08" in lines
    assert "$ROOT" not in text and trim.TRIM_INCLUDE not in text


def test_bench_deck_needs_the_line_it_replaces():
    with pytest.raises(measure.MeasureError):
        command_deck.from_bench("benches/path2.sp", "h", "c", {".include nothing": "x"})


def test_corner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(measure.MeasureError):
        command_deck.corner()


def run_search(monkeypatch, capsys, gains):
    measured = []

    def gain_at(code, folder, vdd, header, netlist):
        measured.append(code)
        return gains(code)

    monkeypatch.setattr(trim.command_deck, "corner", lambda: ("f", 1.2, "h", "n"))
    monkeypatch.setattr(trim, "gain_at", gain_at)
    trim.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return measured, int(printed["code"]), float(printed["gain"])


def test_search_refines_a_code_that_the_slope_model_misses(monkeypatch, capsys):
    # 1.2% a code from 0.745 at code 8, as at slow: the slope model picks 24, the secant 29
    measured, code, gain = run_search(monkeypatch, capsys, lambda code: 0.745 + 0.012 * (code - 8))
    assert measured == [8, 24, 29]
    assert code == 29 and abs(gain - 0.997) < 1e-9


def test_search_keeps_the_better_code_when_two_read_in_the_wrong_order(monkeypatch, capsys):
    measured, code, gain = run_search(monkeypatch, capsys, {8: 1.025, 7: 1.028}.get)
    assert measured == [8, 7]
    assert code == 8 and gain == 1.025
