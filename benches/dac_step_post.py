"""Bias start-up, turn-off tail and residue settling of the DAC step run."""

import os

import numpy as np

import measure

RAMP = 2e-9
TAIL_FIRST = 1
TAIL_LAST = 12
LATER = 6
WINDOW = 4


def charge(time, current, start, stop):
    """Integral of a current between two times, with the end points interpolated."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError("the charge window lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2))


def settle_after(time, signal, start, period, tolerance=0.01):
    """Time from start until the signal stays within a share of its step, against the same clock phase later.

    The signal over WINDOW periods from start is compared with itself LATER periods on, which holds the
    same clock ripple and the settled value, so only the part still settling is left.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start - period < time[0] or start + (LATER + WINDOW) * period > time[-1]:
        raise measure.MeasureError("the record does not hold the clocks around the step")
    before = np.interp(start - period / 2, time, signal)
    grid = start + np.linspace(0, WINDOW * period, 1201)
    later = np.interp(grid + LATER * period, time, signal)
    step = later.mean() - before
    if step == 0:
        raise measure.MeasureError("no step to settle")
    error = np.abs(np.interp(grid, time, signal) - later)
    outside = np.nonzero(error > tolerance * abs(step))[0]
    if outside.size and outside[-1] == grid.size - 1:
        raise measure.MeasureError(f"not settled within {WINDOW} clocks")
    return float(grid[outside[-1] + 1] - start) if outside.size else 0.0, float(step)


def main(folder, vdd):
    table = measure.read_wrdata(os.path.join(folder, "dac_step.txt"))
    time = measure.column(table, "time")
    edges = measure.crossings(time, measure.column(table, "v(ck)"), vdd / 2, rising=True)
    period = float(np.median(np.diff(edges)))
    falls = measure.crossings(time, measure.column(table, "v(c3)"), vdd / 2, rising=False)
    if falls.size != 1:
        raise measure.MeasureError(f"the stepped unit's switch gate fell {falls.size} times, not once")
    launch = int(np.nonzero(edges < falls[0])[0][-1])
    if launch + TAIL_LAST >= edges.size:
        raise measure.MeasureError("the record ends before the tail window")

    # bias lines, averaged over a clock, against their value a clock before the step
    settle = {}
    for name in ("v(xdac.vbn)", "v(xdac.vcas)", "v(xdac.vcasp)", "v(xdac.vcasn)"):
        settle[name] = measure.settle_time(time, measure.column(table, name), edges[launch - 1], average=period) - RAMP

    # off cascode less a cascode that has been off from the start
    tail = measure.column(table, "@n.xdac.xmcasc3.nsg13_lv_nmos[ids]") - measure.column(table, "@n.xdac.xmcasc4.nsg13_lv_nmos[ids]")
    first = charge(time, tail, falls[0], edges[launch + TAIL_FIRST])
    late = charge(time, tail, edges[launch + TAIL_FIRST], edges[launch + TAIL_LAST])
    after_two = charge(time, tail, edges[launch + TAIL_FIRST + 1], edges[launch + TAIL_LAST])

    residue = measure.column(table, "v(resp)") - measure.column(table, "v(resn)")
    residue_settle, residue_step = settle_after(time, residue, falls[0], period)
    current = measure.column(table, "@n.xdac.xmcasb3.nsg13_lv_nmos[ids]") - measure.column(table, "@n.xdac.xmcasc3.nsg13_lv_nmos[ids]")
    current_settle, current_step = settle_after(time, current, falls[0], period)

    print(f"vbn_settle_ns = {settle['v(xdac.vbn)'] * 1e9:.3f}")
    print(f"vcas_settle_ns = {settle['v(xdac.vcas)'] * 1e9:.3f}")
    print(f"cascode_gate_settle_ns = {max(settle['v(xdac.vcasp)'], settle['v(xdac.vcasn)']) * 1e9:.3f}")
    print(f"bias_settle_ns = {max(settle.values()) * 1e9:.3f}")
    print(f"tail_first_fc = {first * 1e15:.4f}")
    print(f"tail_late_fc = {late * 1e15:.4f}")
    print(f"tail_after_two_fc = {after_two * 1e15:.4f}")
    print(f"residue_step_mv = {residue_step * 1e3:.3f}")
    print(f"residue_settle_ps = {residue_settle * 1e12:.1f}")
    print(f"current_step_ua = {current_step * 1e6:.3f}")
    print(f"current_settle_ps = {current_settle * 1e12:.1f}")


if __name__ == "__main__":
    measure.run_post(main, "dac_step_post")
