import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import path2_post  # noqa: E402


def test_path2_gain_of_unity():
    # the fine count moves against the coarse count by the same amount
    assert path2_post.path2_gain((-2.2, 2.2), (2.2, -2.2)) == pytest.approx(1.0)


def test_path2_gain_known_ratio_and_order():
    assert path2_post.path2_gain((-2.0, 1.94), (2.0, -1.94)) == pytest.approx(0.97)
    assert path2_post.path2_gain((2.0, -1.94), (-2.0, 1.94)) == pytest.approx(0.97)


def test_path2_gain_sign():
    # a fine count that follows the coarse count is a negative path-2 gain
    assert path2_post.path2_gain((-2.0, -2.0), (2.0, 2.0)) == pytest.approx(-1.0)


def test_path2_gain_needs_a_coarse_step():
    with pytest.raises(measure.MeasureError):
        path2_post.path2_gain((1.0, 0.0), (1.2, -0.2))


def test_post_fails_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        measure.run_post(path2_post.main, "path2_post")
    assert "missing or bad environment" in str(stop.value)


def test_path2_windows_follow_the_deck():
    deck = (ROOT / "benches" / "path2.sp").read_text()
    step = re.search(r"^\.param step_at = ([\d.]+)n\s*$", deck, re.M)
    tran = re.search(r"^tran\s+\S+\s+([\d.]+)n\s*$", deck, re.M)
    assert step and tran, "the path2 deck's step or tran line is not where the test reads it"
    step_at, end = float(step.group(1)) * 1e-9, float(tran.group(1)) * 1e-9
    (first_start, first_stop), (second_start, second_stop) = path2_post.WINDOWS
    assert first_stop <= step_at
    assert second_start >= step_at + path2_post.SETTLING
    assert second_stop <= end


def test_post_fails_on_missing_run_file(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit) as stop:
        measure.run_post(path2_post.main, "path2_post")
    assert "cannot read" in str(stop.value)


import numpy as np  # noqa: E402

import path2_step_post  # noqa: E402


def test_step_response_sign_and_base():
    counts = np.concatenate([np.full(8, 0.5), [0.5, 0.0, -0.5, -0.5], np.full(18, -0.5)])
    response, final = path2_step_post.step_response(counts, 8)
    assert response[:4] == pytest.approx([0.0, 0.5, 1.0, 1.0])
    assert final == pytest.approx(1.0)


def test_step_response_needs_the_clocks_around_the_step():
    with pytest.raises(measure.MeasureError):
        path2_step_post.step_response(np.zeros(30), 4)
    with pytest.raises(measure.MeasureError):
        path2_step_post.step_response(np.zeros(18), 8)


def test_step_post_fails_without_the_run_without_the_step(monkeypatch, tmp_path):
    (tmp_path / "path2_step.txt").write_text("time v(ck)\n0 0\n1e-9 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit) as stop:
        measure.run_post(path2_step_post.main, "path2_step_post")
    assert "path2_step_ref.txt" in str(stop.value)


import converter_post  # noqa: E402


def staircase_codes(shift=0):
    """Codes of a converter whose sample e follows the input of the period that starts at edge e - 6.

    Each level's value holds from that latency on; the four clocks after each step carry overshoot,
    which the window must leave out. A fifth level follows the staircase, as the run's tail does.
    """
    delay = 6 + shift
    codes = {}
    for level, value in enumerate((4, 10, 18, 24, 2)):
        start = converter_post.FIRST_EDGE + 12 * level + delay
        for clock in range(12):
            codes[start + clock] = value + (7 if clock < 4 else 0)
    return codes


def test_staircase_window_follows_the_latency():
    assert converter_post.level_means(staircase_codes()) == pytest.approx([4, 10, 18, 24])


@pytest.mark.parametrize("shift", [-1, 1])
def test_staircase_window_off_by_one_clock_is_caught(shift):
    means = converter_post.level_means(staircase_codes(shift))
    assert means != pytest.approx([4, 10, 18, 24])


@pytest.mark.parametrize("coarse_delay", [2, 5, 8])
def test_staircase_window_does_not_move_with_the_coarse_delay(monkeypatch, coarse_delay):
    monkeypatch.setattr(measure, "encoder_coarse_delay", lambda *args: coarse_delay)
    assert converter_post.level_means(staircase_codes()) == pytest.approx([4, 10, 18, 24])


def level_power_run(level_currents, spike=0.0):
    """Supply current that takes a given value in each power level's second half.

    The first four clocks after each change carry an extra spike, which the window must leave out.
    Clock edges every 1 ns from edge 0, 20 time points a clock.
    """
    period = 1e-9
    edges = np.arange(converter_post.FIRST_EDGE + 100) * period
    time = np.arange(0, edges[-1], period / 20)
    supply = np.zeros_like(time)
    for (_, start), current in zip(converter_post.POWER_LEVELS, level_currents):
        first = converter_post.FIRST_EDGE + start
        supply[(time >= edges[first] - period / 2) & (time < edges[first + 12] - period / 2)] = current
        supply[(time >= edges[first] - period / 2) & (time < edges[first + 3])] += spike
    zeros = np.zeros_like(time)
    return time, edges, [supply, zeros, zeros, zeros]


def test_level_powers_known_answer():
    currents = [1e-3, 2e-3, 3e-3, 4e-3, 10e-3]
    time, edges, supply = level_power_run(currents, spike=50e-3)
    powers = converter_post.level_powers(1.2, time, edges, supply)
    assert powers == pytest.approx([1.2, 2.4, 3.6, 4.8, 12.0], rel=2e-3)


@pytest.mark.parametrize("worst", [0, 4])
def test_level_powers_keep_each_level_apart(worst):
    # the worst level is first or last, so a max taken over a shifted window would be caught
    currents = [2e-3] * 5
    currents[worst] = 9e-3
    time, edges, supply = level_power_run(currents)
    powers = converter_post.level_powers(1.0, time, edges, supply)
    assert max(powers) == pytest.approx(9.0, rel=2e-3)
    assert int(np.argmax(powers)) == worst


def test_level_powers_fail_on_a_short_run():
    time, edges, supply = level_power_run([1e-3] * 5)
    last = converter_post.FIRST_EDGE + converter_post.POWER_LEVELS[-1][1] + 11
    with pytest.raises(measure.MeasureError):
        converter_post.level_powers(1.2, time, edges[:last], supply)


def test_converter_deck_zero_level_matches_the_post():
    deck = (ROOT / "benches" / "converter.sp").read_text()
    step = re.search(r"^\.param step_start = (\d+)\s*$", deck, re.M)
    zero = re.search(r"^\.param zero_start = (\d+)\s*$", deck, re.M)
    tran = re.search(r"^tran\s+\S+\s+([\d.]+)n\s*$", deck, re.M)
    assert step and zero and tran, "the converter deck's 0 V level is not where the test reads it"
    assert converter_post.POWER_LEVELS[-1] == (0.0, int(zero.group(1)))
    # the input leaves the last level after the count window of the last averaged code, which closes two clocks before
    # that code's edge
    last_code = converter_post.FIRST_EDGE + converter_post.latency() + 36 + 11
    assert converter_post.FIRST_EDGE + int(step.group(1)) - 0.5 > last_code - 2
    last_edge = converter_post.FIRST_EDGE + int(zero.group(1)) + 11
    assert float(tran.group(1)) > last_edge * 1e3 / 1280 + 0.1


import sine_post  # noqa: E402


def test_sine_records_pair_the_coarse_word_of_earlier_clocks():
    clocks = sine_post.FIRST_EDGE + sine_post.SAMPLES + 5
    coarse = np.arange(clocks)
    fine = np.zeros(clocks, dtype=int)
    coarse_part, fine_part, total = sine_post.records(coarse, fine, 3)
    assert coarse_part[0] == sine_post.FIRST_EDGE
    assert total[0] == sine_post.FIRST_EDGE
    assert fine_part.size == sine_post.SAMPLES


def test_sine_records_need_the_whole_run():
    with pytest.raises(measure.MeasureError):
        sine_post.records(np.zeros(100), np.zeros(100), 3)


import startup_post  # noqa: E402


def write_startup_case(path, ring_tau, bias_tau, stop_ring=None, ramp=2e-9, vdd=1.2):
    """A start-up record: supply ramp, four rings whose frequency and bias lines that settle exponentially."""
    time = np.arange(0, ramp + 150e-9, 20e-12)
    after = np.clip(time - ramp, 0, None)
    columns = {"time": time, "v(vdd)": np.minimum(time / ramp, 1) * vdd}
    for ring in startup_post.RINGS:
        frequency = 345e6 * (1 - np.exp(-after / ring_tau))
        if ring == stop_ring:
            frequency[time > ramp + 120e-9] = 0
        phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
        for stage in range(1, 8):
            columns[f"v({ring}.r{stage})"] = vdd / 2 * (1 + np.sin(2 * np.pi * (phase + stage / 7)))
    for name in startup_post.BIAS_LINES:
        columns[name] = 0.6 * (1 - np.exp(-after / bias_tau)) + 0.01
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.6e")


def run_startup_post(folder, capsys):
    startup_post.main(str(folder), 1.2)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return float(lines["settle_ns"])


@pytest.mark.parametrize("slow_case", [0, 3])
def test_startup_reports_the_slowest_case(tmp_path, capsys, slow_case):
    for case in range(4):
        write_startup_case(tmp_path / f"startup_case_{case}", 20e-9 if case == slow_case else 5e-9, 2e-9)
    # a ring within 1% after tau ln(100), about 92 ns for tau = 20 ns
    assert run_startup_post(tmp_path, capsys) == pytest.approx(20 * np.log(100), abs=3)


def test_startup_reports_a_slow_bias_line(tmp_path, capsys):
    for case in range(4):
        write_startup_case(tmp_path / f"startup_case_{case}", 2e-9, 10e-9 if case == 2 else 2e-9)
    # 0.6 (1 - exp(-t/tau)) + 0.01 is within 1% of 0.61 after tau ln(0.6/0.0061)
    assert run_startup_post(tmp_path, capsys) == pytest.approx(10 * np.log(0.6 / 0.0061), abs=1)


def test_startup_fails_on_a_ring_that_stops(tmp_path, capsys):
    for case in range(4):
        write_startup_case(tmp_path / f"startup_case_{case}", 5e-9, 2e-9, stop_ring="xqf.xvn" if case == 1 else None)
    with pytest.raises(measure.MeasureError, match="xqf.xvn"):
        startup_post.main(str(tmp_path), 1.2)


def test_startup_fails_on_a_missing_or_garbled_case(tmp_path, capsys):
    for case in range(3):
        write_startup_case(tmp_path / f"startup_case_{case}", 5e-9, 2e-9)
    with pytest.raises(measure.MeasureError):
        startup_post.main(str(tmp_path), 1.2)
    (tmp_path / "startup_case_3").write_text("time v(vdd)\n0 0\n1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        startup_post.main(str(tmp_path), 1.2)


def last_frame_read_ns(first_edge, latency, period_ns=1e3 / 1280):
    """Time at which FRAME falls with the frame that holds the staircase's last averaged sample.

    The sample keyed k sits in lane k + 11 - E of the frame registered after rising edge E, where frames
    are registered after edges 14, 18, 22, ..., and the bench reads a frame when FRAME falls two clocks
    later, half a period after a rising edge.
    """
    last = first_edge + latency + 3 * 12 + 11
    frame_edge = next(edge for edge in range(last + 8, last + 12) if (edge - 14) % 4 == 0)
    return (frame_edge + 2.5) * period_ns + 0.05


def test_last_frame_read_known_answer():
    # the review's case: the last averaged key 73 is read when FRAME falls at 66.06 ns
    assert last_frame_read_ns(18, 8) == pytest.approx(66.06, abs=0.02)
    assert last_frame_read_ns(18, 5) == pytest.approx(62.94, abs=0.02)


def test_converter_deck_runs_past_the_last_frame():
    deck = (ROOT / "benches" / "converter.sp").read_text()
    tran = re.search(r"^tran\s+\S+\s+([\d.]+)n\s*$", deck, re.M)
    first_edge = re.search(r"^\.param first_edge = (\d+)\s*$", deck, re.M)
    assert tran and first_edge, "the converter deck's tran line or first_edge is not where the test reads it"
    assert int(first_edge.group(1)) == converter_post.FIRST_EDGE
    assert float(tran.group(1)) > last_frame_read_ns(converter_post.FIRST_EDGE, converter_post.latency()) + 0.2
