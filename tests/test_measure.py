import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# frequency from edges

def square(freq, duty=0.5, stop=100e-9, step=1e-12, high=1.2):
    time = np.arange(0, stop, step)
    phase = (time * freq) % 1.0
    return time, np.where(phase < duty, high, 0.0)


def test_frequency_known_answer():
    time, voltage = square(345e6)
    assert measure.frequency(time, voltage, 0.6, 0, 100e-9) == pytest.approx(345e6, rel=1e-4)


def test_frequency_does_not_depend_on_duty_cycle():
    time, voltage = square(130e6, duty=0.2)
    assert measure.frequency(time, voltage, 0.6, 0, 100e-9) == pytest.approx(130e6, rel=1e-4)


def test_falling_edges_are_not_counted_as_rising():
    time = np.array([0, 1, 2, 3, 4, 5, 6.0])
    voltage = np.array([1.2, 0, 1.2, 0, 1.2, 0, 1.2])
    rising = measure.crossings(time, voltage, 0.6, rising=True)
    falling = measure.crossings(time, voltage, 0.6, rising=False)
    assert rising == pytest.approx([1.5, 3.5, 5.5])
    assert falling == pytest.approx([0.5, 2.5, 4.5])


def test_frequency_needs_edges():
    time, voltage = square(10e6, stop=150e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, voltage, 0.6, 0, 150e-9)


def test_crossings_reject_unequal_arrays():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


def test_ring_frequency_from_taps_with_one_period_each():
    # 50 MHz seen for 26 ns: some taps show two rising edges, none shows three
    time = np.arange(0, 34e-9, 1e-12)
    taps = []
    for tap in range(7):
        phase = (time * 50e6 + tap / 7) % 1.0
        taps.append(np.where(phase < 0.5, 1.2, 0.0))
    assert measure.ring_frequency(time, taps, 0.6, 8e-9, 34e-9) == pytest.approx(50e6, rel=1e-3)


def test_ring_frequency_needs_a_whole_period():
    time = np.arange(0, 34e-9, 1e-12)
    taps = [np.where((time * 20e6 + tap / 7) % 1.0 < 0.5, 1.2, 0.0) for tap in range(7)]
    with pytest.raises(measure.MeasureError):
        measure.ring_frequency(time, taps, 0.6, 8e-9, 34e-9)


# staircase

def test_staircase_of_a_straight_line_is_zero():
    error, slope, _ = measure.staircase_error([-0.9, -0.3, 0.3, 0.9], [4.0, 8.0, 12.0, 16.0])
    assert error == pytest.approx(0, abs=1e-12)
    assert slope == pytest.approx(20 / 3)


def test_staircase_known_bow():
    # a bow of +d, -d, -d, +d about a line is fitted exactly by that line, so the error is d
    levels = np.array([-0.9, -0.3, 0.3, 0.9])
    means = 10 + 7 * levels + np.array([0.3, -0.3, -0.3, 0.3])
    error, _, _ = measure.staircase_error(levels, means)
    assert error == pytest.approx(0.3, rel=1e-9)


def test_staircase_sign_of_deviation_does_not_matter():
    levels = [-0.9, -0.3, 0.3, 0.9]
    up, _, _ = measure.staircase_error(levels, [4.0, 8.0, 12.6, 16.0])
    down, _, _ = measure.staircase_error(levels, [4.0, 8.0, 11.4, 16.0])
    assert up == pytest.approx(down)
    assert up > 0.2


def test_staircase_needs_three_levels():
    with pytest.raises(measure.MeasureError):
        measure.staircase_error([0, 1], [3, 4])


def test_staircase_rejects_nan():
    with pytest.raises(measure.MeasureError):
        measure.staircase_error([0, 1, 2], [3, float("nan"), 5])


# level means

def test_level_means_take_the_last_clocks():
    codes = {}
    for edge in range(100):
        codes[edge] = 0 if (edge - 10) % 12 < 4 else 1 + (edge - 10) // 12
    means = measure.level_means(codes, 10, 3)
    assert means == [1.0, 2.0, 3.0]


def test_level_means_fail_on_a_missing_code():
    codes = {edge: 5 for edge in range(30)}
    del codes[20]
    with pytest.raises(measure.MeasureError):
        measure.level_means(codes, 10, 2)


# frame decoding

def frame_record(words, vdd=1.2, period=1 / 1.28e9, first_rise_edge=20):
    """Frame clock at a quarter of the clock, rising at falling clock edges, with code words."""
    step = period / 20
    time = np.arange(0, period * (first_rise_edge + 4 * len(words) + 8), step)
    clock_edges = np.arange(0, time[-1], period)
    frame = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(20)]
    for index, word in enumerate(words):
        rise = (first_rise_edge + 4 * index + 0.5) * period
        fall = rise + 2 * period
        frame[(time >= rise) & (time < fall)] = vdd
        for bit in range(20):
            if word >> bit & 1:
                bits[bit][(time >= rise + 0.1 * period) & (time < rise + 4 * period)] = vdd
    return time, frame, bits, clock_edges


def pack(lanes):
    return sum(code << (5 * lane) for lane, code in enumerate(lanes))


def test_decode_frames_lane_order_and_latency():
    time, frame, bits, clock_edges = frame_record([pack([1, 2, 3, 4]), pack([5, 6, 7, 8])])
    codes = measure.decode_frames(time, frame, bits, clock_edges, 1.2, latency=11)
    # the first frame rose after clock edge 20, so lane l is the fine word of edge 9 + l
    assert [codes[edge] for edge in range(9, 17)] == [1, 2, 3, 4, 5, 6, 7, 8]


def test_decode_frames_rejects_codes_above_28():
    time, frame, bits, clock_edges = frame_record([pack([29, 0, 0, 0])])
    with pytest.raises(measure.MeasureError):
        measure.decode_frames(time, frame, bits, clock_edges, 1.2)


def test_decode_frames_needs_20_bits():
    time, frame, bits, clock_edges = frame_record([pack([1, 1, 1, 1])])
    with pytest.raises(measure.MeasureError):
        measure.decode_frames(time, frame, bits[:19], clock_edges, 1.2)


# settling

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 40e-9, 40001)
    voltage = 0.5 * (1 - np.exp(-time / 2e-9))
    # within 1% after 2 ns * ln(100)
    assert measure.settle_time(time, voltage, 40e-9) == pytest.approx(2e-9 * np.log(100), rel=2e-3)


def test_settle_time_ignores_what_follows_the_window():
    time = np.linspace(0, 40e-9, 40001)
    voltage = 0.5 * (1 - np.exp(-time / 2e-9))
    voltage[time > 30e-9] += 0.1
    assert measure.settle_time(time, voltage, 25e-9) == pytest.approx(2e-9 * np.log(100), rel=2e-3)


def test_settle_time_averages_clock_ripple():
    time = np.linspace(0, 40e-9, 40001)
    voltage = 0.5 * (1 - np.exp(-time / 2e-9)) + 0.02 * np.sin(2 * np.pi * 1.28e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, voltage, 40e-9)
    settled = measure.settle_time(time, voltage, 40e-9, average=1 / 1.28e9)
    # the one-period average lags by half a period
    assert settled == pytest.approx(2e-9 * np.log(100) + 0.5 / 1.28e9, rel=0.05)


def test_settle_time_fails_when_still_moving():
    time = np.linspace(0, 10e-9, 1001)
    voltage = time * 1e8 + 0.1
    voltage[-1] = 10
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, voltage, 10e-9)


# saturation margin

def side(drain, source, vdss, current):
    return tuple(np.asarray(a, dtype=float) for a in (drain, source, vdss, current))


def test_margin_picks_the_worst_unit_and_device():
    sink_drain = np.array([[0.30, 0.25], [0.28, 0.26]])
    sink_vdss = np.full((2, 2), 0.15)
    on = side(np.full((2, 2), 0.55), sink_drain + 0.02, np.full((2, 2), 0.12), np.full((2, 2), 40e-6))
    off = side(np.full((2, 2), 0.45), np.full((2, 2), 0.35), np.full((2, 2), 0.05), np.full((2, 2), 1e-6))
    # sinks: 0.15 0.10 0.13 0.11, on cascodes: 0.11 0.16 0.13 0.15
    assert measure.saturation_margin(sink_drain, sink_vdss, on, off) == pytest.approx(0.10)
    assert measure.saturation_margin(sink_drain, sink_vdss, off, on) == pytest.approx(0.10)


def test_margin_judges_only_the_cascode_that_is_on():
    sink = np.array([[0.30], [0.30]])
    vdss = np.full((2, 1), 0.10)
    # the first cascode is on at the first point and off at the second, where its margin is poor
    first = side([[0.40], [0.40]], [[0.20], [0.38]], [[0.12], [0.12]], [[40e-6], [1e-6]])
    second = side([[0.60], [0.60]], [[0.38], [0.20]], [[0.12], [0.12]], [[1e-6], [40e-6]])
    assert measure.saturation_margin(sink, vdss, first, second) == pytest.approx(0.08)
    assert measure.saturation_margin(sink, vdss, second, first) == pytest.approx(0.08)


def test_margin_can_be_negative():
    one = np.array([[0.10]])
    cascode = side(one * 5, one, one, one)
    assert measure.saturation_margin(one, one * 1.5, cascode, cascode) < 0


def test_margin_rejects_unequal_shapes_and_short_sides():
    good = side(np.zeros((2, 2)), np.zeros((2, 2)), np.zeros((2, 2)), np.zeros((2, 2)))
    with pytest.raises(measure.MeasureError):
        measure.saturation_margin(np.zeros((2, 2)), np.zeros((2, 1)), good, good)
    with pytest.raises(measure.MeasureError):
        measure.saturation_margin(np.zeros((2, 2)), np.zeros((2, 2)), good[:3], good)


# power

def test_power_known_answer():
    time = np.linspace(0, 1e-9, 10)
    ones = np.ones(10)
    assert measure.power_mw(1.2, time, 5e-3 * ones, 0.3e-3 * ones, 0.3e-3 * ones, 0.664e-3 * ones) == pytest.approx(7.5168)


def test_power_follows_iref():
    time = np.linspace(0, 1e-9, 10)
    ones = np.ones(10)
    base = measure.power_mw(1.2, time, 5e-3 * ones, 0.3e-3 * ones, 0.3e-3 * ones, 0.664e-3 * ones)
    more = measure.power_mw(1.2, time, 5e-3 * ones, 0.3e-3 * ones, 0.3e-3 * ones, 1.664e-3 * ones)
    assert more - base == pytest.approx(1.2)


def test_power_is_a_mean_over_time_not_over_steps():
    # a current rising from 0 to 2 mA, sampled densely over its first half and twice over the second
    time = np.concatenate([np.linspace(0, 1e-9, 1001), [1.5e-9, 2e-9]])
    current = time / 1e-9 * 1e-3
    zeros = np.zeros_like(time)
    assert measure.power_mw(1.0, time, current, zeros, zeros, zeros) == pytest.approx(1.0)


def test_power_rejects_nan_and_bad_shapes():
    time = np.linspace(0, 1e-9, 3)
    ones = np.ones(3)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(1.2, time, ones, ones * np.nan, ones, ones)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(1.2, time, ones[:2], ones, ones, ones)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(1.2, time[:1], ones[:1], ones[:1], ones[:1], ones[:1])


# reading ngspice output

def test_read_wrdata_case():
    table = measure.read_wrdata(os.path.join(CASES, "wrdata_small.txt"))
    assert table["time"][-1] == pytest.approx(3e-9)
    assert table["v(p1)"][1] == pytest.approx(1.2)


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path))


def test_read_wrdata_short_row(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "none.txt"))


def test_missing_column():
    with pytest.raises(measure.MeasureError):
        measure.column({"time": np.zeros(2)}, "v(q0)")


# ring counts per clock

def ring_taps(freq, stop=20e-9, step=1e-12, taps=7, high=1.2):
    time = np.arange(0, stop, step)
    waves = []
    for tap in range(taps):
        phase = (time * freq + tap / (2 * taps)) % 1.0
        waves.append(np.where(phase < 0.5, high, 0.0))
    return time, waves


def test_counts_per_clock_known_answer():
    time, taps = ring_taps(345e6)
    clocks = np.arange(2e-9, 18e-9, 1 / 1.28e9)
    counts = measure.counts_per_clock(measure.ring_events(time, taps, 0.6), clocks)
    assert counts == pytest.approx(np.full(clocks.size - 1, 14 * 345e6 / 1.28e9), abs=0.01)


def test_counts_per_clock_follow_a_frequency_step():
    time = np.arange(0, 20e-9, 1e-12)
    phase = np.where(time < 10e-9, time * 200e6, 10e-9 * 200e6 + (time - 10e-9) * 400e6)
    taps = [np.where((phase + tap / 14) % 1.0 < 0.5, 1.2, 0.0) for tap in range(7)]
    clocks = np.arange(1e-9, 19e-9, 1e-9)
    counts = measure.counts_per_clock(measure.ring_events(time, taps, 0.6), clocks)
    assert counts[2] == pytest.approx(2.8, abs=0.05)
    assert counts[12] == pytest.approx(5.6, abs=0.05)


def test_counts_per_clock_reject_clocks_outside_the_record():
    time, taps = ring_taps(345e6, stop=10e-9)
    with pytest.raises(measure.MeasureError):
        measure.counts_per_clock(measure.ring_events(time, taps, 0.6), [1e-9, 12e-9])


def test_ring_events_need_edges():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.ring_events(time, [np.zeros_like(time)], 0.6)


# coarse error left by path 2

RATIO = 16 / 1280


def test_rejection_of_a_matched_delay_is_large():
    assert measure.rejection_db([0, 1, 1], 1.0, 1, RATIO) > 100


def test_rejection_of_a_gain_error_alone():
    # a 3% gain error leaves 0.03 of the coarse error
    assert measure.rejection_db([0, 0.97, 0.97], 0.97, 1, RATIO) == pytest.approx(30.46, abs=0.01)


def test_rejection_of_one_clock_of_mismatch():
    # |1 - exp(-j w)| = 2 sin(w / 2) at w = 2 pi / 80
    expected = -20 * np.log10(2 * np.sin(np.pi * RATIO))
    assert measure.rejection_db([0, 1, 1], 1.0, 0, RATIO) == pytest.approx(expected, abs=0.01)
    assert measure.rejection_db([1, 1, 1], 1.0, 1, RATIO) == pytest.approx(expected, abs=0.01)


def test_rejection_of_a_wrong_sign():
    # a path 2 that adds the coarse error doubles it
    assert measure.rejection_db([0, -1, -1], -1.0, 1, RATIO) == pytest.approx(-6.02, abs=0.01)


def test_rejection_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.rejection_db([0, float("nan")], 1.0, 1, RATIO)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db([0, 1], 1.0, 1, 0.6)


# encoder pairing

def test_encoder_coarse_delay_of_the_design():
    assert measure.encoder_coarse_delay() >= 2


def test_encoder_coarse_delay_needs_one_statement(tmp_path):
    garbled = tmp_path / "encoder.sv"
    garbled.write_text("module encoder; localparam int COARSE_DELAY = ;\nendmodule\n")
    with pytest.raises(measure.MeasureError):
        measure.encoder_coarse_delay(garbled)
    with pytest.raises(measure.MeasureError):
        measure.encoder_coarse_delay(tmp_path / "missing.sv")


# spectra of a coherent tone

def tone(amplitude=4.0, cycles=3, size=1024):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(size) / size)


def test_tone_figures_with_a_known_harmonic():
    record = tone() + 0.004 * np.sin(2 * np.pi * 9 * np.arange(1024) / 1024)
    sndr, sfdr = measure.tone_figures(record, 3, 12)
    assert sndr == pytest.approx(60.0, abs=0.01)
    assert sfdr == pytest.approx(60.0, abs=0.01)
    assert measure.harmonic_dbc(record, 3, 3) == pytest.approx(-60.0, abs=0.01)


def test_tone_figures_count_only_the_band():
    # a spur at bin 20 lies outside 12 bins and must not count
    record = tone() + 0.4 * np.sin(2 * np.pi * 20 * np.arange(1024) / 1024) + 0.04 * np.sin(2 * np.pi * 7 * np.arange(1024) / 1024)
    sndr, sfdr = measure.tone_figures(record, 3, 12)
    assert sndr == pytest.approx(40.0, abs=0.01)
    assert sfdr == pytest.approx(40.0, abs=0.01)


def test_tone_figures_of_white_noise():
    generator = np.random.default_rng(5)
    noise = generator.normal(0, 0.01, 1024)
    sndr, _ = measure.tone_figures(tone(1.0) + noise, 3, 511)
    # 0.5 / 1e-4 over the whole Nyquist band, less the tone bin's share
    assert sndr == pytest.approx(10 * np.log10(0.5 / 1e-4), abs=0.5)


def test_tone_figures_reject_bad_records():
    with pytest.raises(measure.MeasureError):
        measure.tone_figures(np.zeros(1024), 3, 12)
    with pytest.raises(measure.MeasureError):
        measure.tone_figures(tone(), 13, 12)
    with pytest.raises(measure.MeasureError):
        measure.tone_figures(tone()[:10], 3, 12)


def test_ring_difference_counts_p_less_n():
    word = np.zeros((2, 14), dtype=int)
    word[0, :5] = 1
    word[0, 7:9] = 1
    word[1, 7:] = 1
    assert list(measure.ring_difference(word)) == [3, -7]
    with pytest.raises(measure.MeasureError):
        measure.ring_difference(np.zeros((2, 13)))


def test_ring_events_drop_kickback_glitches():
    time, taps = ring_taps(345e6)
    clean = measure.ring_events(time, taps, 0.6)
    glitched = [tap.copy() for tap in taps]
    # a 100 ps pulse across the threshold on one tap, and one of 400 ps that is a real edge pair
    glitched[2][(time > 4.2e-9) & (time < 4.3e-9)] = 1.2 - glitched[2][(time > 4.2e-9) & (time < 4.3e-9)]
    assert measure.ring_events(time, glitched, 0.6).size == clean.size
    wide = [tap.copy() for tap in taps]
    wide[2][(time > 4.2e-9) & (time < 4.6e-9)] = 1.2 - wide[2][(time > 4.2e-9) & (time < 4.6e-9)]
    assert measure.ring_events(time, wide, 0.6).size == clean.size + 2



def odd_ring(event_times, stop=20e-9, step=1e-12, taps=7):
    """Taps of an odd ring from its switching events: event j moves tap j mod N, rising for even j."""
    time = np.arange(0, stop, step)
    waves = [np.zeros(time.size) for _ in range(taps)]
    level = [0.0 if tap % 2 == 0 else 1.2 for tap in range(taps)]
    start = [0] * taps
    for j, at in enumerate(event_times):
        tap = j % taps
        index = int(np.searchsorted(time, at))
        waves[tap][start[tap]:index] = level[tap]
        level[tap] = 1.2 - level[tap]
        start[tap] = index
    for tap in range(taps):
        waves[tap][start[tap]:] = level[tap]
    return time, waves


def ring_event_times(freq, rise_share=0.5, stop=20e-9, taps=7):
    """Events of a ring at freq whose rising stage delay takes rise_share of a rise and fall pair."""
    pair = 1 / freq / taps
    times, at, j = [], 0.1e-9, 0
    while at < stop:
        times.append(at)
        at += pair * (rise_share if j % 2 == 0 else 1 - rise_share)
        j += 1
    return times


def test_ring_counts_known_answer():
    time, taps = odd_ring(ring_event_times(345e6))
    clocks = np.arange(2e-9, 18e-9, 1 / 1.28e9)
    counts = measure.ring_counts(time, taps, 0.6, clocks)
    assert counts == pytest.approx(np.full(clocks.size - 1, 14 * 345e6 / 1.28e9), abs=0.01)
    half = measure.ring_counts(time, taps, 0.6, clocks[::2])
    assert half == pytest.approx(np.full(half.size, 2 * 14 * 345e6 / 1.28e9), abs=0.02)


def test_ring_counts_carry_no_ripple_from_unequal_rise_and_fall():
    time, taps = odd_ring(ring_event_times(345e6, rise_share=0.7))
    clocks = np.arange(2e-9, 18e-9, 1 / 1.28e9)
    both = measure.counts_per_clock(measure.ring_events(time, taps, 0.6), clocks)
    rising = measure.ring_counts(time, taps, 0.6, clocks)
    expected = 14 * 345e6 / 1.28e9
    assert np.ptp(both) > 0.2
    assert rising == pytest.approx(np.full(clocks.size - 1, expected), abs=0.02)


def test_ring_counts_follow_a_frequency_step():
    slow = [t for t in ring_event_times(200e6, stop=10e-9)]
    fast = [slow[-1] + t - 0.1e-9 + 1 / 400e6 / 14 for t in ring_event_times(400e6, stop=10.5e-9)]
    time, taps = odd_ring(slow + fast)
    counts = measure.ring_counts(time, taps, 0.6, np.arange(1e-9, 19e-9, 1e-9))
    assert counts[2] == pytest.approx(2.8, abs=0.05)
    assert counts[12] == pytest.approx(5.6, abs=0.05)


def test_ring_counts_fail_on_a_stopped_ring():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.ring_counts(time, [np.full(time.size, 1.2)] * 7, 0.6, [1e-9, 2e-9])


# start-up

def running_ring(time, frequency, stages=7, high=1.2):
    """Taps of a ring whose instantaneous frequency is the array `frequency`."""
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    return [np.where((phase + stage / stages) % 1.0 < 0.5, high, 0.0) for stage in range(stages)]


def test_supply_up_time_of_a_ramp():
    time = np.linspace(0, 10e-9, 10001)
    supply = np.minimum(time / 2e-9, 1.0) * 1.08
    assert measure.supply_up_time(time, supply, 1.08) == pytest.approx(2e-9 * 0.999, abs=2e-12)


def test_supply_up_time_fails_on_a_low_supply():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.supply_up_time(time, np.full(101, 1.0), 1.08)


def test_ring_settle_time_of_an_exponential_frequency():
    # 345 MHz approached with a 10 ns time constant from zero: within 1% after 10 ns * ln(100)
    time = np.arange(0, 200e-9, 2e-12)
    frequency = 345e6 * (1 - np.exp(-time / 10e-9))
    settled = measure.ring_settle_time(time, running_ring(time, frequency), 0.6, time[-1])
    assert settled == pytest.approx(10e-9 * np.log(100), abs=3e-9)


def test_ring_settle_time_tells_a_slow_ring_from_a_fast_one():
    time = np.arange(0, 300e-9, 2e-12)
    fast = measure.ring_settle_time(time, running_ring(time, 345e6 * (1 - np.exp(-time / 10e-9))), 0.6, time[-1])
    slow = measure.ring_settle_time(time, running_ring(time, 345e6 * (1 - np.exp(-time / 20e-9))), 0.6, time[-1])
    assert slow / fast == pytest.approx(2, rel=0.1)


def test_ring_settle_time_sees_a_falling_frequency():
    time = np.arange(0, 200e-9, 2e-12)
    frequency = 130e6 * (1 + 3 * np.exp(-time / 10e-9))
    settled = measure.ring_settle_time(time, running_ring(time, frequency), 0.6, time[-1])
    # 3 exp(-t/tau) < 0.01 after tau ln(300)
    assert settled == pytest.approx(10e-9 * np.log(300), abs=8e-9)


def test_ring_settle_time_judges_a_slow_ring_over_whole_periods():
    # a 40 MHz ring shows under two periods in a 40 ns window; the window grows to three of its periods
    time = np.arange(0, 300e-9, 5e-12)
    frequency = 40e6 * (1 + np.exp(-time / 10e-9))
    settled = measure.ring_settle_time(time, running_ring(time, frequency), 0.6, time[-1], final_window=40e-9)
    # within 1% from 10 ns ln(100) = 46 ns on, judged at the end of a 25 ns period
    assert 10e-9 * np.log(100) < settled < 10e-9 * np.log(100) + 25e-9


def test_ring_settle_time_fails_when_the_grown_window_outruns_the_record():
    time = np.arange(0, 60e-9, 5e-12)
    with pytest.raises(measure.MeasureError):
        measure.ring_settle_time(time, running_ring(time, np.full(time.size, 40e6)), 0.6, time[-1],
                                 final_window=40e-9)


def test_ring_mean_frequency_of_a_slow_ring_in_a_short_window():
    # 130 MHz shows under two periods of each tap in 15 ns; the merged edges still read it closely
    time = np.arange(0, 40e-9, 2e-12)
    taps = running_ring(time, np.full(time.size, 130e6))
    assert measure.ring_mean_frequency(time, taps, 0.6, 14e-9, 29e-9) == pytest.approx(130e6, rel=2e-3)


def test_ring_mean_frequency_tells_two_rings_apart():
    time = np.arange(0, 40e-9, 2e-12)
    slow = measure.ring_mean_frequency(time, running_ring(time, np.full(time.size, 200e6)), 0.6, 10e-9, 30e-9)
    fast = measure.ring_mean_frequency(time, running_ring(time, np.full(time.size, 400e6)), 0.6, 10e-9, 30e-9)
    assert fast / slow == pytest.approx(2, rel=2e-3)


def test_ring_mean_frequency_needs_a_period():
    time = np.arange(0, 40e-9, 2e-12)
    with pytest.raises(measure.MeasureError):
        measure.ring_mean_frequency(time, running_ring(time, np.full(time.size, 50e6)), 0.6, 14e-9, 29e-9)
    taps = running_ring(time, np.full(time.size, 200e6))
    taps[2] = taps[2][:-5]
    with pytest.raises(measure.MeasureError):
        measure.ring_mean_frequency(time, taps, 0.6, 10e-9, 30e-9)


def test_ring_that_stops_fails():
    time = np.arange(0, 200e-9, 2e-12)
    frequency = np.where(time < 150e-9, 345e6, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.ring_settle_time(time, running_ring(time, frequency), 0.6, time[-1])


def test_ring_that_never_runs_fails():
    time = np.arange(0, 200e-9, 2e-12)
    taps = [np.full(time.size, 0.6 + 0.01 * stage) for stage in range(7)]
    with pytest.raises(measure.MeasureError):
        measure.ring_settle_time(time, taps, 0.6, time[-1])


def test_ring_settle_time_rejects_garbled_taps():
    time = np.arange(0, 200e-9, 2e-12)
    taps = running_ring(time, np.full(time.size, 345e6))
    taps[3] = taps[3].copy()
    taps[3][5000] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.ring_settle_time(time, taps, 0.6, time[-1])
    with pytest.raises(measure.MeasureError):
        measure.ring_settle_time(time, [taps[0][:-1]], 0.6, time[-1])
    with pytest.raises(measure.MeasureError):
        measure.ring_settle_time(time, [], 0.6, time[-1])
