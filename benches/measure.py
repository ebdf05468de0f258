"""Figures computed from the converter's transistor runs."""

import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    """An input that cannot give a figure."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path} has no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has a row of the wrong width")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a value that is no number") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} has a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} runs backwards in time")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError as error:
        raise MeasureError(f"no column {name}") from error


def crossings(time, voltage, threshold, rising=True):
    """Interpolated times at which the voltage crosses the threshold in one direction."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("time and voltage must be equal arrays of two or more points")
    above = voltage > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, voltage, threshold, start, stop):
    """Mean frequency from the first to the last rising crossing within [start, stop]."""
    edges = crossings(time, voltage, threshold, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges between {start} and {stop}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def ring_frequency(time, taps, threshold, start, stop):
    """Mean frequency of a ring from the rising edges of each of its taps within [start, stop].

    Each tap with two or more rising edges gives whole periods of its own, so a ring that shows
    little more than one period in the window is still measured.
    """
    estimates = []
    for voltage in taps:
        edges = crossings(time, voltage, threshold, rising=True)
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size >= 2:
            estimates.append((edges.size - 1) / (edges[-1] - edges[0]))
    if not estimates:
        raise MeasureError(f"no tap shows a whole period between {start} and {stop}")
    return float(np.mean(estimates))


def ring_mean_frequency(time, taps, threshold, start, stop):
    """Mean frequency of a ring over [start, stop] from the rising edges of all its N taps together.

    In an odd ring the rising edges of the taps follow one another T/N apart, so the merged edges
    give N samples a period and a ring with little more than one period in the window is still read
    to a fraction of a percent.
    """
    merged = []
    for voltage in taps:
        voltage = np.asarray(voltage, dtype=float)
        if voltage.shape != np.shape(time) or not np.all(np.isfinite(voltage)):
            raise MeasureError("each tap needs one finite value per time point")
        edges = crossings(time, voltage, threshold, rising=True)
        merged.append(edges[(edges >= start) & (edges <= stop)])
    merged = np.sort(np.concatenate(merged)) if merged else np.array([])
    if merged.size < len(taps) + 1:
        raise MeasureError(f"the ring shows less than one period between {start} and {stop}")
    return float((merged.size - 1) / (len(taps) * (merged[-1] - merged[0])))


def tap_edges(time, voltage, threshold, min_pulse):
    """Crossings of one tap either way, less the pairs that a flip-flop's kickback makes within min_pulse."""
    edges = np.sort(np.concatenate([crossings(time, voltage, threshold, rising=True),
                                    crossings(time, voltage, threshold, rising=False)]))
    kept = []
    for edge in edges:
        if kept and edge - kept[-1] < min_pulse:
            kept.pop()
        else:
            kept.append(edge)
    return np.array(kept)


def ring_events(time, taps, threshold, min_pulse=150e-12):
    """Sorted times at which any tap of a ring crosses the threshold, either way (2 N a period for N taps).

    A tap of a ring below fs/2 stays at least 780 ps on each side, so a pulse shorter than min_pulse is
    a glitch from the sampler's kickback and is dropped with both its edges.
    """
    events = [tap_edges(time, voltage, threshold, min_pulse) for voltage in taps]
    events = np.sort(np.concatenate(events)) if events else np.array([])
    if events.size < 2:
        raise MeasureError("the ring shows fewer than two tap edges")
    return events


def counts_per_clock(events, clock_edges):
    """Edges of a ring between successive clock edges, interpolated between its tap edges."""
    events = np.asarray(events, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if clock_edges.size < 2:
        raise MeasureError("need two or more clock edges")
    if clock_edges[0] < events[0] or clock_edges[-1] > events[-1]:
        raise MeasureError("clock edges outside the span of the ring's tap edges")
    count = np.interp(clock_edges, events, np.arange(events.size, dtype=float))
    return np.diff(count)


def ring_counts(time, taps, threshold, clock_edges, min_pulse=150e-12):
    """Ring edges between successive clock edges, from the rising tap edges alone, 2 N a period for N taps.

    In an odd ring each rising edge follows the one before by a rise and a fall delay, so the rising
    edges are evenly spaced even where the stages rise and fall at different speeds, and the count
    interpolated between them carries no ripple from that difference.
    """
    rising = []
    for voltage in taps:
        kept = tap_edges(time, voltage, threshold, min_pulse)
        up = crossings(time, voltage, threshold, rising=True)
        rising.append(up[np.isin(up, kept)])
    events = np.sort(np.concatenate(rising)) if rising else np.array([])
    if events.size < 2:
        raise MeasureError("the ring shows fewer than two rising tap edges")
    return 2 * counts_per_clock(events, clock_edges)


def rejection_db(step_response, final, pairing, frequency_ratio):
    """Attenuation of the coarse error at the output, -20 log |z^-p - H2(z)| at z = exp(j 2 pi f/fs).

    step_response[j] is path 2's answer in the fine count j clocks after a unit step of the DAC word,
    final its settled value, which stands for every later clock, and pairing p the clock whose fine
    count the encoder adds to the stepped coarse word.
    """
    response = np.asarray(step_response, dtype=float)
    if response.size < 2 or not np.all(np.isfinite(response)) or not math.isfinite(final):
        raise MeasureError("the step response needs two or more finite clocks and a finite final value")
    if not 0 < frequency_ratio < 0.5:
        raise MeasureError("the frequency must lie between 0 and half the clock")
    impulse = np.diff(np.concatenate([[0.0], response, [final]]))
    omega = 2 * math.pi * frequency_ratio
    transfer = np.sum(impulse * np.exp(-1j * omega * np.arange(impulse.size)))
    leak = abs(np.exp(-1j * omega * pairing) - transfer)
    return -20 * math.log10(max(leak, 1e-12))


def settle_time(time, voltage, until, tolerance=0.01, final_window=2e-9, average=0.0):
    """Time from which the voltage stays within a fraction of its value at `until` (mean of the window before it).

    With `average` set to the clock period, the record is first averaged over one period, so that the
    clock-rate ripple of a bias line is not taken for a lack of settling.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 2 or until - time[0] <= final_window + average or until > time[-1]:
        raise MeasureError("record too short for the settling window")
    if average > 0:
        step = average / 50
        uniform = np.arange(time[0], until + step / 2, step)
        voltage = np.convolve(np.interp(uniform, time, voltage), np.ones(50) / 50, mode="valid")
        time = uniform[49:]
    keep = time <= until
    time, voltage = time[keep], voltage[keep]
    final = voltage[time >= until - final_window].mean()
    if final == 0:
        raise MeasureError("final value is zero, a relative band has no meaning")
    outside = np.nonzero(np.abs(voltage - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return time[0]
    last = outside[-1]
    if last + 1 >= time.size or time[-1] - time[last + 1] < final_window:
        raise MeasureError("still outside the band at the end of the settling window")
    return time[last + 1]


def supply_up_time(time, supply, vdd, tolerance=1e-3):
    """First time at which the supply reaches its final value, within a fraction of it."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if time.shape != supply.shape or time.size < 2 or not np.all(np.isfinite(supply)):
        raise MeasureError("the supply needs one finite value per time point")
    up = np.nonzero(supply >= (1 - tolerance) * vdd)[0]
    if up.size == 0:
        raise MeasureError("the supply never reaches VDD")
    return float(time[up[0]])


def ring_settle_time(time, taps, threshold, until, tolerance=0.01, final_window=30e-9, final_periods=3):
    """Time from which every period of every tap stays within a fraction of the ring's final frequency.

    Each period is judged at its end, against the mean frequency of the periods that end within the
    final window before `until`. The window is `final_window` long or `final_periods` of the slowest
    tap's last period, whichever is longer, so a slow ring is judged over whole periods too. A ring
    must show two or more periods of each tap in that window and an edge of each tap within two final
    periods of `until`, so a ring that stops fails.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or until > time[-1] or until - time[0] <= final_window:
        raise MeasureError("record too short for the ring's final window")
    tap_edges_up = []
    for voltage in taps:
        voltage = np.asarray(voltage, dtype=float)
        if voltage.shape != time.shape or not np.all(np.isfinite(voltage)):
            raise MeasureError("each tap needs one finite value per time point")
        edges = crossings(time, voltage, threshold, rising=True)
        tap_edges_up.append(edges[edges <= until])
    if not tap_edges_up:
        raise MeasureError("no taps")
    if any(edges.size < 3 for edges in tap_edges_up):
        raise MeasureError("a tap shows fewer than two periods; the ring does not run")
    longest = max(float(edges[-1] - edges[-2]) for edges in tap_edges_up)
    window = max(final_window, final_periods * longest)
    if until - time[0] <= window:
        raise MeasureError("record too short for the ring's final window")
    ends, periods, last_edges = [], [], []
    for edges in tap_edges_up:
        if np.count_nonzero(edges >= until - window) < 3:
            raise MeasureError("a tap shows fewer than two periods in the final window; the ring does not run")
        ends.append(edges[1:])
        periods.append(np.diff(edges))
        last_edges.append(edges[-1])
    ends = np.concatenate(ends)
    frequencies = 1 / np.concatenate(periods)
    final = frequencies[ends >= until - window].mean()
    if until - min(last_edges) > 2 / final:
        raise MeasureError("a tap stops before the end of the record")
    outside = np.abs(frequencies / final - 1) > tolerance
    if not np.any(outside):
        return float(ends.min())
    return float(ends[outside].max())


def staircase_error(levels, means):
    """Largest distance of the mean codes from their least-squares line, in codes."""
    levels = np.asarray(levels, dtype=float)
    means = np.asarray(means, dtype=float)
    if levels.shape != means.shape or levels.size < 3:
        raise MeasureError("need three or more levels, each with one mean code")
    if not np.all(np.isfinite(means)) or np.ptp(levels) == 0:
        raise MeasureError("levels must differ and codes must be finite")
    slope, offset = np.polyfit(levels, means, 1)
    return float(np.max(np.abs(means - (slope * levels + offset)))), float(slope), float(offset)


def decode_frames(time, frame, bits, clock_edges, vdd, latency=11):
    """Codes of the encoder, each keyed by the clock edge that captured its fine word.

    A frame rises at a falling clock edge. Its code is read at the frame's next falling edge,
    and lane l of a frame that rose after clock edge n carries the fine word of edge n - latency + l.
    """
    threshold = vdd / 2
    rises = crossings(time, frame, threshold, rising=True)
    falls = crossings(time, frame, threshold, rising=False)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if len(bits) != 20:
        raise MeasureError("the encoder has 20 output bits")
    codes = {}
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            break
        read = after[0]
        earlier = np.nonzero(clock_edges < rise)[0]
        if earlier.size == 0:
            continue
        edge = int(earlier[-1])
        word = [int(np.interp(read, time, bit) > threshold) for bit in bits]
        for lane in range(4):
            value = sum(word[5 * lane + bit] << bit for bit in range(5))
            if value > 28:
                raise MeasureError(f"code {value} above 28 at {read:.3e} s")
            codes[edge - latency + lane] = value
    return codes


def level_means(codes, first_edge, levels, clocks_per_level=12, averaged=8):
    """Mean code over the last clocks of each level; level j holds edges first_edge + 12 j onwards."""
    means = []
    for level in range(levels):
        start = first_edge + level * clocks_per_level + clocks_per_level - averaged
        keys = range(start, start + averaged)
        missing = [key for key in keys if key not in codes]
        if missing:
            raise MeasureError(f"no code for clock edges {missing}")
        means.append(float(np.mean([codes[key] for key in keys])))
    return means


def saturation_margin(sink_drain, sink_vdss, first_side, second_side):
    """Smallest sink and on-side cascode margin over every unit and every time point, in volts.

    Arrays are time by unit. Each side is (drain, source, vdss, current) of one output cascode. The
    sink's margin is its drain voltage less its vdss. At each point only the cascode that carries the
    larger current is judged, since the other one is off by design.
    """
    sides = [[np.asarray(a, dtype=float) for a in side] for side in (first_side, second_side)]
    arrays = [np.asarray(sink_drain, dtype=float), np.asarray(sink_vdss, dtype=float)] + sides[0] + sides[1]
    if any(len(side) != 4 for side in sides) or len({a.shape for a in arrays}) != 1 or arrays[0].size == 0:
        raise MeasureError("margin inputs must be equal non-empty arrays")
    sink = arrays[0] - arrays[1]
    margins = [drain - source - vdss for drain, source, vdss, _ in sides]
    first_on = sides[0][3] >= sides[1][3]
    cascode = np.where(first_on, margins[0], margins[1])
    return float(min(sink.min(), cascode.min()))


def power_mw(vdd, time, supply_current, inp_current, inn_current, iref_current):
    """Converter power as VDD times the sum of the currents that the sources deliver, in mW.

    The simulator's time steps are uneven, so each current is averaged over time, not over samples.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] <= time[0]:
        raise MeasureError("the power window needs two or more time points")
    total = 0.0
    for current in (supply_current, inp_current, inn_current, iref_current):
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape:
            raise MeasureError("each current needs one value per time point")
        total += np.trapezoid(current, time) / (time[-1] - time[0])
    if not math.isfinite(total):
        raise MeasureError("a current is not finite")
    return vdd * total * 1e3


def words_at_edges(time, bits, clock_edges, vdd):
    """Logic value of each bit at each clock edge, as the encoder's input register takes it."""
    threshold = vdd / 2
    return np.stack([np.interp(clock_edges, time, bit) > threshold for bit in bits], axis=1).astype(int)


def ring_difference(words):
    """Ones among a word's P-ring bits (0 to 6) less ones among its N-ring bits (7 to 13)."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != 14:
        raise MeasureError("a word has 14 bits")
    return words[:, :7].sum(axis=1) - words[:, 7:].sum(axis=1)


def tone_figures(record, cycles, band_bins):
    """SNDR and SFDR in dB of a coherent tone of `cycles` periods, over bins 1 to band_bins.

    The record must hold a whole number of the tone's periods, so that the tone stays in its bin
    without a window.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 64 or not np.all(np.isfinite(record)):
        raise MeasureError("the record must be 64 or more finite samples")
    if not 0 < cycles <= band_bins < record.size // 2:
        raise MeasureError("the tone and the band must lie between DC and half the rate")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    band = power[1:band_bins + 1]
    signal = band[cycles - 1]
    rest = np.delete(band, cycles - 1)
    if signal <= 0 or rest.size == 0:
        raise MeasureError("no tone in the record")
    sndr = 10 * math.log10(signal / max(rest.sum(), 1e-30))
    sfdr = 10 * math.log10(signal / max(rest.max(), 1e-30))
    return sndr, sfdr


def harmonic_dbc(record, cycles, order):
    """Level of a harmonic of a coherent tone against the tone, in dBc, folded into the first Nyquist zone."""
    record = np.asarray(record, dtype=float)
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    size = record.size
    folded = (order * cycles) % size
    folded = min(folded, size - folded)
    if power[cycles] <= 0:
        raise MeasureError("no tone in the record")
    return 10 * math.log10(max(power[folded], 1e-30) / power[cycles])


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the two injections at one break, Middlebrook's combination (Tv Ti - 1)/(Tv + Ti + 2).

    voltage_ratio is Tv = -v(driver side)/v(load side) with the series voltage injected, and
    current_ratio is Ti = i(into the driver side)/i(into the load side) with the current injected.
    A negative-feedback loop gives a positive real loop gain at low frequency.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0 or not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("the two injection ratios must be equal non-empty finite arrays")
    denominator = tv + ti + 2
    if np.any(np.abs(denominator) < 1e-12):
        raise MeasureError("the injection ratios give no loop gain (Tv + Ti = -2)")
    return (tv * ti - 1) / denominator


def phase_margin(freq, gain):
    """Smallest phase margin in degrees over the loop gain's downward unity crossings, and its frequency.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop sits near 0 degrees.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise MeasureError("the loop gain needs three or more points, one for each frequency")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or np.any(freq <= 0):
        raise MeasureError("frequencies and loop gain must be finite, frequencies positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop is not negative feedback at {freq[0]:.3g} Hz (phase {phase[0]:.1f} deg)")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through unity in the swept band")
    margins = []
    for index in falls:
        decibels = 20 * np.log10(magnitude[index:index + 2])
        share = decibels[0] / (decibels[0] - decibels[1])
        logs = np.log10(freq[index:index + 2])
        crossing = 10 ** (logs[0] + share * (logs[1] - logs[0]))
        margins.append((180 + phase[index] + share * (phase[index + 1] - phase[index]), crossing))
    return min(margins)


ENCODER_RTL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "rtl", "encoder.sv")


def encoder_coarse_delay(path=ENCODER_RTL):
    """Clocks by which the encoder delays the coarse word before adding it, as the RTL states it."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    found = re.findall(r"localparam\s+int\s+COARSE_DELAY\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise MeasureError(f"{path} must state COARSE_DELAY exactly once")
    return int(found[0])


def run_post(main, name):
    """Runs a bench's post script on the run folder and supply that signoff sets, exiting non-zero on any miss."""
    try:
        main(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        sys.exit(f"{name}: missing or bad environment: {error}")
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
