"""Path 2's answer in the fine count to a one-unit step of the DAC word, and the coarse error it leaves."""

import os

import numpy as np

import measure

FS = 1.28e9
BAND = 16e6
BEFORE = 8
AFTER = 14
SETTLED = 4
# the runs with and without the step are the same circuit until the step; a larger difference before it
# means that they were not
BEFORE_LIMIT = 0.02
# the deck's step_edge: the stepped unit's flip-flop takes the new word at this clock edge
STEP_EDGE = 24

# The fine word registered by the encoder at edge e counts the period that starts at edge e - 3, and
# the coarse word it is added to was launched to the DAC at edge e - 1 - COARSE_DELAY. The encoder
# therefore pairs a word launched at edge m with the fine period that starts COARSE_DELAY - 2 clocks later.
FINE_PIPELINE = 2


def step_response(counts, launch):
    """Fine count change after the launch edge, sign turned so that path-2 gain is positive."""
    counts = np.asarray(counts, dtype=float)
    if launch < BEFORE or launch + AFTER + SETTLED > counts.size:
        raise measure.MeasureError("the record does not hold the clocks around the step")
    base = counts[launch - BEFORE:launch].mean()
    response = -(counts[launch:launch + AFTER] - base)
    final = float(-(counts[launch + AFTER:launch + AFTER + SETTLED] - base).mean())
    return response, final


def fine_difference(time, table, vdd, window):
    """Fine count of the P ring minus the N ring in each clock of the window."""
    count = {}
    for ring, prefix in (("fp", "v(xqf.xvp.r"), ("fn", "v(xqf.xvn.r")):
        taps = [measure.column(table, f"{prefix}{tap})") for tap in range(1, 8)]
        count[ring] = measure.ring_counts(time, taps, vdd / 2, window)
    return count["fp"] - count["fn"]


def main(folder, vdd):
    table = measure.read_wrdata(os.path.join(folder, "path2_step.txt"))
    reference = measure.read_wrdata(os.path.join(folder, "path2_step_ref.txt"))
    time = measure.column(table, "time")
    ref_time = measure.column(reference, "time")
    clock_edges = measure.crossings(time, measure.column(table, "v(ck)"), vdd / 2, rising=True)
    ref_edges = measure.crossings(ref_time, measure.column(reference, "v(ck)"), vdd / 2, rising=True)
    if ref_edges.size != clock_edges.size or np.max(np.abs(ref_edges - clock_edges)) > 2e-12:
        raise measure.MeasureError("the runs with and without the step do not share their clock edges")
    period = float(np.median(np.diff(clock_edges)))

    word = measure.crossings(time, measure.column(table, "v(c3)"), vdd / 2, rising=True)
    if word.size != 1:
        raise measure.MeasureError(f"the stepped unit's switch gate rose {word.size} times, not once")
    if measure.crossings(ref_time, measure.column(reference, "v(c3)"), vdd / 2, rising=True).size:
        raise measure.MeasureError("the stepped unit's switch gate rose in the run without the step")
    launch = int(np.nonzero(clock_edges < word[0])[0][-1])
    alpha = (word[0] - clock_edges[launch]) / period
    if launch != STEP_EDGE or not 0 < alpha < 1:
        raise measure.MeasureError(f"the word moved {alpha:.2f} clock after edge {launch}, not after edge {STEP_EDGE}")

    first = launch - BEFORE
    if first < 0 or launch + AFTER + SETTLED >= clock_edges.size:
        raise measure.MeasureError("the record does not hold the clocks around the step")
    window = clock_edges[first:launch + AFTER + SETTLED + 1]
    difference = fine_difference(time, table, vdd, window) - fine_difference(ref_time, reference, vdd, window)
    before = float(np.max(np.abs(difference[:BEFORE])))
    if before > BEFORE_LIMIT:
        raise measure.MeasureError(f"the two runs differ by {before:.3f} count before the step")
    response, final = step_response(difference, BEFORE)

    impulse = np.diff(np.concatenate([[0.0], response, [final]]))
    delay = float(np.sum(np.arange(impulse.size) * impulse) / np.sum(impulse))
    pairing = measure.encoder_coarse_delay() - FINE_PIPELINE

    print(f"alpha = {alpha:.3f}")
    print(f"before_step_count = {before:.4f}")
    for clock, value in enumerate(response):
        print(f"response_{clock} = {value:.4f}")
    print(f"gain = {final:.4f}")
    print(f"delay_clocks = {delay:.3f}")
    print(f"pairing_clocks = {pairing}")
    print(f"rejection_db = {measure.rejection_db(response, final, pairing, BAND / FS):.2f}")


if __name__ == "__main__":
    measure.run_post(main, "path2_step_post")
