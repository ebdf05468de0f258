"""Staircase, bias settling, headroom, power and residue range of the converter run."""

import os

import numpy as np

import measure

# bench timing, as in converter.sp
FIRST_EDGE = 21
LEVELS = [-0.9, -0.3, 0.3, 0.9]
CLOCKS_PER_LEVEL = 12
AVERAGED = 8

# power of each level over its last eight whole clocks; a level is its value and the clock, counted
# from FIRST_EDGE, that its input change precedes by half a period (0 V: converter.sp, zero_start)
ZERO_START = 56
POWER_LEVELS = [(level, CLOCKS_PER_LEVEL * index) for index, level in enumerate(LEVELS)] + [(0.0, ZERO_START)]

# bias lines and the samplers' thresholds
BIAS_LINES = ("v(iref)", "v(xadc.xdac.vbn)", "v(xadc.ibc)", "v(xadc.ibf)", "v(xadc.xqc.cm)", "v(xadc.xqf.cm)",
              "v(xadc.xqc.ref)", "v(xadc.xqf.ref)")

# The encoder's sample e carries the fine word captured at clock edge e, which the fine rings
# counted in the period that starts at edge e - 3 (SAFF, TSPC, TSPC, encoder input register). With
# the coarse word paired to path 2's delay, the sum follows the input through the fine path, and the
# fine rings answer an input step about three clocks late (residue and fine V-to-I, as path2_step's
# centroid less the DAC launch: 3.0 to 3.3 clocks). The window therefore does not move with the
# encoder's coarse delay.
FINE_PIPELINE = 3
FINE_PATH = 3


def latency():
    """Clocks from an input step to the first sample that carries it."""
    return FINE_PIPELINE + FINE_PATH


def level_means(codes):
    return measure.level_means(codes, FIRST_EDGE + latency(), len(LEVELS), CLOCKS_PER_LEVEL, AVERAGED)


def level_powers(vdd, time, clock_edges, currents):
    """Power of each input level in POWER_LEVELS, in mW; currents are the four delivered currents."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    powers = []
    for _, start in POWER_LEVELS:
        last = FIRST_EDGE + start + CLOCKS_PER_LEVEL - 1
        if last >= clock_edges.size:
            raise measure.MeasureError(f"the run ends before clock edge {last}")
        window = (time >= clock_edges[last - AVERAGED]) & (time <= clock_edges[last])
        powers.append(measure.power_mw(vdd, time[window], *(current[window] for current in currents)))
    return powers


def main(folder, vdd):
    digital = measure.read_wrdata(os.path.join(folder, "converter_digital.txt"))
    bias = measure.read_wrdata(os.path.join(folder, "converter_bias.txt"))
    margin = measure.read_wrdata(os.path.join(folder, "converter_margin.txt"))

    time = measure.column(digital, "time")
    clock_edges = measure.crossings(time, measure.column(digital, "v(ckin)"), vdd / 2, rising=True)
    bits = [measure.column(digital, f"v(q{bit})") for bit in range(20)]
    codes = measure.decode_frames(time, measure.column(digital, "v(frame)"), bits, clock_edges, vdd)
    means = level_means(codes)
    error, slope, offset = measure.staircase_error(LEVELS, means)

    # bias lines, averaged over a clock, must be within 1% of their value at the start of the staircase
    bias_time = measure.column(bias, "time")
    staircase_start = clock_edges[FIRST_EDGE]
    period = float(np.median(np.diff(clock_edges)))
    settle = max(
        measure.settle_time(bias_time, measure.column(bias, name), staircase_start, average=period)
        for name in BIAS_LINES
    )

    window = bias_time >= staircase_start
    residues = np.concatenate([measure.column(bias, "v(xadc.resp)")[window], measure.column(bias, "v(xadc.resn)")[window]])
    currents = [-measure.column(bias, name) for name in ("i(vdd)", "i(vinp)", "i(vinn)", "i(viref)")]
    powers = level_powers(vdd, bias_time, clock_edges, currents)

    margin_time = measure.column(margin, "time")
    inside = margin_time >= staircase_start
    resp = measure.column(bias, "v(xadc.resp)")[inside]
    resn = measure.column(bias, "v(xadc.resn)")[inside]

    def units(pattern):
        return np.stack([measure.column(margin, pattern.format(k=k))[inside] for k in range(14)], axis=1)

    # P units 0 to 6 steer to RESP through their C-side cascode, N units 7 to 13 to RESN
    c_drain = np.stack([resp if k < 7 else resn for k in range(14)], axis=1)
    b_drain = np.stack([resn if k < 7 else resp for k in range(14)], axis=1)
    c_side = (c_drain, units("v(xadc.xdac.nxc{k})"), units("@n.xsp{k}.xcasc.nsg13_lv_nmos[vdss]"), units("@n.xsp{k}.xcasc.nsg13_lv_nmos[ids]"))
    b_side = (b_drain, units("v(xadc.xdac.nxb{k})"), units("@n.xsp{k}.xcasb.nsg13_lv_nmos[vdss]"), units("@n.xsp{k}.xcasb.nsg13_lv_nmos[ids]"))
    sat_margin = measure.saturation_margin(units("v(xadc.xdac.ns{k})"), units("@n.xsp{k}.xsink.nsg13_lv_nmos[vdss]"), c_side, b_side)

    for level, mean in zip(LEVELS, means):
        print(f"mean_code_{'m' if level < 0 else 'p'}{abs(level):.1f}".replace(".", "") + f" = {mean:.4f}")
    print(f"staircase_slope = {slope:.4f}")
    print(f"staircase_error_lsb = {error:.4f}")
    print(f"bias_settle_ns = {settle * 1e9:.3f}")
    print(f"sat_margin_mv = {sat_margin * 1e3:.2f}")
    for (level, _), power in zip(POWER_LEVELS, powers):
        print(f"power_{'m' if level < 0 else 'p'}{abs(level):.1f}".replace(".", "") + f"_mw = {power:.3f}")
    print(f"power_mw = {max(powers):.3f}")
    print(f"residue_min_v = {residues.min():.4f}")
    print(f"residue_max_v = {residues.max():.4f}")


if __name__ == "__main__":
    measure.run_post(main, "converter_post")
