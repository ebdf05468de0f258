import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dac_load_post  # noqa: E402
import dac_step_post  # noqa: E402
import measure  # noqa: E402

PERIOD = 1 / 1.28e9


def clocked_record(levels, vdd=1.2, points=64):
    """Clock and a differential residue that holds levels[n] from edge n to edge n + 1."""
    time = np.arange(len(levels) * points + 1) * PERIOD / points
    phase = (time / PERIOD) % 1
    clock = np.where((phase > 0.05) & (phase < 0.55), vdd, 0.0)
    index = np.minimum(((time - 0.1 * PERIOD) // PERIOD).astype(int), len(levels) - 1)
    residue = np.asarray(levels, dtype=float)[np.maximum(index, 0)]
    return {"time": time, "v(ck)": clock, "v(resp)": 0.55 + residue / 2, "v(resn)": 0.55 - residue / 2}


def test_clock_means_of_a_square_wave():
    time = np.linspace(0, 4, 4001)
    signal = np.where(time % 2 < 1, 1.0, -1.0)
    means = dac_load_post.clock_means(time, signal, [0.0, 1.0, 2.0, 3.0])
    assert means == pytest.approx([1.0, -1.0, 1.0], abs=2e-3)


def test_clock_means_with_a_ramp_inside_the_clock():
    time = np.linspace(0, 2, 2001)
    means = dac_load_post.clock_means(time, time, [0.5, 1.5])
    assert means == pytest.approx([1.0])


def test_clock_means_reject_edges_outside_the_record():
    with pytest.raises(measure.MeasureError):
        dac_load_post.clock_means([0.0, 1.0], [0.0, 1.0], [0.5, 1.5])


def test_residue_mean_leaves_out_the_settling_clocks():
    levels = [0.3] * dac_load_post.SETTLE + [0.1, 0.2] * 5
    mean, window = dac_load_post.residue_mean(clocked_record(levels), 1.2)
    assert mean == pytest.approx(0.15, abs=2e-3)
    assert window.size == dac_load_post.AVERAGED + 1


def test_residue_mean_needs_enough_clocks():
    with pytest.raises(measure.MeasureError):
        dac_load_post.residue_mean(clocked_record([0.1] * 6), 1.2)


def test_change_per_unit_known_slope():
    # 0.1% per unit from a gain of 0.95
    units = [0, 4, 8, 14]
    gains = [0.95 * (1 + 0.001 * n) for n in units]
    assert dac_load_post.change_per_unit(units, gains) == pytest.approx(0.001)
    falling = [0.95 * (1 - 0.03 * n) for n in units]
    assert dac_load_post.change_per_unit(units, falling) == pytest.approx(-0.03)


def test_change_per_unit_needs_the_gain_with_none():
    with pytest.raises(measure.MeasureError):
        dac_load_post.change_per_unit([4, 8], [1.0, 1.1])
    with pytest.raises(measure.MeasureError):
        dac_load_post.change_per_unit([0, 4], [1.0, math.nan])


def test_worst_change_in_both_orders():
    assert dac_load_post.worst_change(0.0002, -0.0007) == pytest.approx(0.0007)
    assert dac_load_post.worst_change(-0.0007, 0.0002) == pytest.approx(0.0007)
    with pytest.raises(measure.MeasureError):
        dac_load_post.worst_change(math.nan, 0.0)


@pytest.mark.parametrize("order", [("v(a)", "v(b)"), ("v(b)", "v(a)")])
def test_worst_ripple_in_both_orders(order):
    time = np.linspace(0, 4e-9, 4001)
    table = {"time": time, "v(a)": 0.7 + 0.002 * np.sin(2e9 * time), "v(b)": 0.7 + 0.010 * np.sin(2e9 * time)}
    assert dac_load_post.worst_ripple(table, order, [0.0, 4e-9]) == pytest.approx(0.020, rel=1e-3)


def test_worst_ripple_of_a_missing_line():
    table = {"time": np.linspace(0, 1e-9, 11), "v(a)": np.zeros(11)}
    with pytest.raises(measure.MeasureError):
        dac_load_post.worst_ripple(table, ("v(a)", "v(b)"), [0.0, 1e-9])
    with pytest.raises(measure.MeasureError):
        dac_load_post.worst_ripple(table, (), [0.0, 1e-9])


def test_charge_of_a_constant_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full(time.size, 2e-6)
    assert dac_step_post.charge(time, current, 1.05e-9, 3.05e-9) == pytest.approx(4e-15)


def test_charge_window_outside_the_record():
    with pytest.raises(measure.MeasureError):
        dac_step_post.charge([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_after_of_an_exponential(sign):
    tau = 40e-12
    time = np.linspace(0, 14 * PERIOD, 28001)
    start = 3 * PERIOD
    signal = np.where(time < start, 0.0, sign * 0.085 * (1 - np.exp(-(time - start) / tau)))
    settle, step = dac_step_post.settle_after(time, signal, start, PERIOD)
    assert step == pytest.approx(sign * 0.085, rel=1e-3)
    assert settle == pytest.approx(tau * math.log(100), rel=0.02)


def test_settle_after_ignores_a_clock_ripple():
    tau = 40e-12
    time = np.linspace(0, 14 * PERIOD, 28001)
    start = 3 * PERIOD
    ripple = 0.005 * np.sin(2 * math.pi * time / PERIOD)
    signal = ripple + np.where(time < start, 0.0, 0.085 * (1 - np.exp(-(time - start) / tau)))
    settle, _ = dac_step_post.settle_after(time, signal, start, PERIOD)
    assert settle == pytest.approx(tau * math.log(100), rel=0.02)


def test_settle_after_of_a_slow_exponential():
    tau = 0.55e-9
    time = np.linspace(0, 14 * PERIOD, 28001)
    start = 3 * PERIOD
    signal = np.where(time < start, 0.0, 0.085 * (1 - np.exp(-(time - start) / tau)))
    settle, _ = dac_step_post.settle_after(time, signal, start, PERIOD)
    assert settle == pytest.approx(tau * math.log(100), rel=0.02)


def test_settle_after_fails_when_still_moving():
    time = np.linspace(0, 14 * PERIOD, 28001)
    start = 3 * PERIOD
    signal = np.where(time < start, 0.0, (time - start) / PERIOD)
    with pytest.raises(measure.MeasureError):
        dac_step_post.settle_after(time, signal, start, PERIOD)


def test_step_post_fails_on_missing_run_file(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit) as stop:
        measure.run_post(dac_step_post.main, "dac_step_post")
    assert "cannot read" in str(stop.value)


import dac_headroom_post  # noqa: E402


def test_margins_at_a_residue_in_either_sweep_direction():
    residue = np.array([0.30, 0.40, 0.50])
    margin = np.array([-0.01, 0.04, 0.09])
    assert dac_headroom_post.margins_at(residue, [margin], 0.35) == pytest.approx([0.015])
    assert dac_headroom_post.margins_at(residue[::-1], [margin[::-1]], 0.35) == pytest.approx([0.015])


def test_margins_at_a_residue_outside_the_sweep():
    with pytest.raises(measure.MeasureError):
        dac_headroom_post.margins_at([0.40, 0.50], [[0.0, 0.1]], 0.35)


def test_headroom_post_needs_a_known_corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "hot")
    monkeypatch.setenv("SIGNOFF_PROCESS", "xx")
    with pytest.raises(SystemExit) as stop:
        measure.run_post(dac_headroom_post.main, "dac_headroom_post")
    assert "no residue floor" in str(stop.value)


def test_headroom_floor_of_a_crossing_follows_its_transistors():
    assert dac_headroom_post.residue_floor("slow", "ss") == pytest.approx(0.35)
    assert dac_headroom_post.residue_floor("fast", "ff") == pytest.approx(0.40)
    assert dac_headroom_post.residue_floor("slow_hot", "ss") == pytest.approx(0.35)
    assert dac_headroom_post.residue_floor("fast_cold", "ff") == pytest.approx(0.40)
    assert dac_headroom_post.residue_floor("sf", "sf") == pytest.approx(0.38)
    with pytest.raises(measure.MeasureError):
        dac_headroom_post.residue_floor("hot", "")


def headroom_record(path, ns0, nxc0, ns7, nxb7):
    """A residue sweep with fixed unit nodes and probe vdss of 0.15 V (sinks) and 0.10 V (cascodes)."""
    names = ["v-sweep", "v(resp)", "v(xdac.ns0)", "v(xdac.nxc0)", "v(xdac.ns7)", "v(xdac.nxb7)",
             "@n.xsp0.xsink.nsg13_lv_nmos[vdss]", "@n.xsp0.xcasc.nsg13_lv_nmos[vdss]",
             "@n.xsp7.xsink.nsg13_lv_nmos[vdss]", "@n.xsp7.xcasb.nsg13_lv_nmos[vdss]"]
    lines = [" ".join(names)]
    for residue in np.linspace(0.30, 0.50, 21):
        lines.append(" ".join(f"{v:.6f}" for v in (residue, residue, ns0, nxc0, ns7, nxb7, 0.15, 0.10, 0.15, 0.10)))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", ["unit 0 worst sink", "unit 7 worst sink"])
def test_headroom_post_takes_the_worst_probe(monkeypatch, tmp_path, capsys, order):
    # sinks 30 and 50 mV, cascodes at 0.38 V 20 and 40 mV, in both orders
    if order == "unit 0 worst sink":
        headroom_record(tmp_path / "dac_headroom.txt", 0.18, 0.26, 0.20, 0.24)
    else:
        headroom_record(tmp_path / "dac_headroom.txt", 0.20, 0.24, 0.18, 0.26)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    measure.run_post(dac_headroom_post.main, "dac_headroom_post")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["sink_margin_mv"]) == pytest.approx(30.0, abs=0.01)
    assert float(printed["cascode_margin_mv"]) == pytest.approx(20.0, abs=0.01)
    assert float(printed["headroom_margin_mv"]) == pytest.approx(20.0, abs=0.01)
    assert float(printed["headroom_margin_039_mv"]) == pytest.approx(30.0, abs=0.01)


def test_headroom_post_needs_the_probe_columns(monkeypatch, tmp_path):
    headroom_record(tmp_path / "dac_headroom.txt", 0.18, 0.26, 0.20, 0.24)
    text = (tmp_path / "dac_headroom.txt").read_text().replace("@n.xsp7.xcasb", "@n.xdac.xmcasb7")
    (tmp_path / "dac_headroom.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SystemExit) as stop:
        measure.run_post(dac_headroom_post.main, "dac_headroom_post")
    assert "no column" in str(stop.value)


import dac_ramp_post  # noqa: E402


def ramp_record(ramp, taus, vdd=1.2, stop=60e-9, points=30001):
    """Supply ramp to vdd, then bias lines that settle exponentially from half their value."""
    time = np.linspace(0, ramp + stop, points)
    supply = np.minimum(time / ramp, 1.0) * vdd
    table = {"time": time, "v(vdd)": supply}
    for name, tau in zip(dac_ramp_post.LINES, taus):
        after = np.clip(time - ramp, 0, None)
        table[name] = 0.7 * (1 - 0.5 * np.exp(-after / tau)) * np.minimum(time / ramp, 1.0)
    return table


def test_ramp_end_of_a_linear_ramp():
    time = np.linspace(0, 4e-9, 4001)
    supply = np.minimum(time / 2e-9, 1.0) * 1.2
    assert dac_ramp_post.ramp_end(time, supply, 1.2) == pytest.approx(2e-9, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        dac_ramp_post.ramp_end(time, supply * 0.9, 1.2)


@pytest.mark.parametrize("slow_line", [0, 3])
def test_slowest_line_picks_the_latest_in_either_place(slow_line):
    taus = [0.5e-9] * 4
    taus[slow_line] = 2e-9
    settle, name = dac_ramp_post.slowest_line(ramp_record(2e-9, taus), 1.2)
    assert name == dac_ramp_post.LINES[slow_line]
    assert settle == pytest.approx(2e-9 * math.log(50), rel=0.02)


def test_slowest_line_of_a_missing_line():
    table = ramp_record(2e-9, [1e-9] * 4)
    del table["v(xdac.vcasn)"]
    with pytest.raises(measure.MeasureError):
        dac_ramp_post.slowest_line(table, 1.2)


@pytest.mark.parametrize("post", [dac_load_post, dac_ramp_post], ids=lambda post: post.__name__)
def test_post_fails_on_missing_run_file(post, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit) as stop:
        measure.run_post(post.main, post.__name__)
    assert "cannot read" in str(stop.value)
