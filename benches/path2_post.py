"""Path-2 gain from the mean counts of the rings at two coarse settings."""

import os

import measure

FS = 1.28e9
EDGES_PER_PERIOD = 14
# the first window opens once the bias lines are up; the second opens 12 ns (15 clocks) after the
# coarse step at 29 ns, once the coarse ring, the DAC word and the fine rings have settled (path 2
# settles within eight clocks of the launch, path2_step)
WINDOWS = ((12e-9, 29e-9), (41e-9, 64e-9))
SETTLING = 12e-9


def mean_counts(table, vdd, start, stop):
    time = measure.column(table, "time")
    count = {}
    for ring, prefix in (("cp", "v(xqc.xvp.r"), ("cn", "v(xqc.xvn.r"), ("fp", "v(xqf.xvp.r"), ("fn", "v(xqf.xvn.r")):
        taps = [measure.column(table, f"{prefix}{tap})") for tap in range(1, 8)]
        count[ring] = EDGES_PER_PERIOD * measure.ring_mean_frequency(time, taps, vdd / 2, start, stop) / FS
    return count["cp"] - count["cn"], count["fp"] - count["fn"]


def path2_gain(first, second):
    """G2 = -(change of the mean fine count) / (change of the mean coarse count)."""
    coarse_change = second[0] - first[0]
    if abs(coarse_change) < 0.5:
        raise measure.MeasureError(f"the coarse count moved by {coarse_change:.3f} only")
    return -(second[1] - first[1]) / coarse_change


def counts_from_run(folder, vdd):
    table = measure.read_wrdata(os.path.join(folder, "path2_taps.txt"))
    return [mean_counts(table, vdd, *window) for window in WINDOWS]


def gain_from_run(folder, vdd):
    return path2_gain(*counts_from_run(folder, vdd))


def main(folder, vdd):
    first, second = counts_from_run(folder, vdd)
    print(f"coarse_count_low = {first[0]:.4f}")
    print(f"coarse_count_high = {second[0]:.4f}")
    print(f"fine_count_low = {first[1]:.4f}")
    print(f"fine_count_high = {second[1]:.4f}")
    print(f"gain = {path2_gain(first, second):.4f}")


if __name__ == "__main__":
    measure.run_post(main, "path2_post")
