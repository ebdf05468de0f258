"""Start-up time of the self-biased blocks after the supply reaches VDD, worst of the four cases."""

import os
import sys

import numpy as np

import measure

CASES = 4
RINGS = [f"{quantizer}.{vco}" for quantizer in ("xqc", "xqf") for vco in ("xvp", "xvn")]
BIAS_LINES = ["v(iref)", "v(ibc)", "v(ibf)", "v(xdac.vbn)", "v(xdac.vcas)", "v(xqc.cm)", "v(xqf.cm)"]
BIAS_LINES += [f"v({ring}.{node})" for ring in RINGS for node in ("xa", "ya")]
BIAS_LINES += [f"v({quantizer}.xrep.{node})" for quantizer in ("xqc", "xqf") for node in ("xb", "yb")]

# the shortest final window; a ring's window grows to three of its last periods (measure.ring_settle_time)
FINAL_WINDOW = 40e-9


def case_settle(table, vdd):
    """Latest settling time of any ring or bias line in one case, from the supply reaching VDD, and its name."""
    time = measure.column(table, "time")
    up = measure.supply_up_time(time, measure.column(table, "v(vdd)"), vdd)
    until = float(time[-1])
    times = {}
    for ring in RINGS:
        taps = [measure.column(table, f"v({ring}.r{stage})") for stage in range(1, 8)]
        try:
            times[ring] = measure.ring_settle_time(time, taps, vdd / 2, until, final_window=FINAL_WINDOW)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"ring {ring}: {error}") from error
    for name in BIAS_LINES:
        try:
            times[name] = measure.settle_time(time, measure.column(table, name), until, final_window=FINAL_WINDOW)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}: {error}") from error
    worst = max(times, key=times.get)
    return max(times[worst] - up, 0.0), worst


def main(folder, vdd):
    settle = []
    peak = 0.0
    for case in range(CASES):
        table = measure.read_wrdata(os.path.join(folder, f"startup_case_{case}"))
        value, worst = case_settle(table, vdd)
        settle.append(value)
        for node in ("v(xqc.cm)", "v(xqf.cm)"):
            peak = max(peak, float(np.max(measure.column(table, node))))
        print(f"settle_ns_case{case} = {value * 1e9:.2f}")
        print(f"case {case}: last to settle is {worst}", file=sys.stderr)
    print(f"cm_peak_v = {peak:.3f}")
    print(f"settle_ns = {max(settle) * 1e9:.2f}")


if __name__ == "__main__":
    measure.run_post(main, "startup_post")
