#!/usr/bin/env python3
"""Measurements on bench data written by ngspice wrdata (wr_singlescale, wr_vecnames)."""

import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# The record's linear interpolant misses (pi f h)^2 / 3 of amplitude for a step h, 0.07 dB at
# 20 points a period.
POINTS_PER_PERIOD = 20

# Below this phase step a segment's integrals are taken from their series, to avoid cancellation.
SERIES_PHASE = 1e-3

# A product closer to the spectrum floor than this is numerical noise, not distortion.
FLOOR_MARGIN_DB = 20

# Tones on one side of the LO must stand this far above their images on the other side of I + jQ,
# or the side that carries them cannot be told.
IMAGE_MARGIN_DB = 20

# The two tones must carry this share of the RF record's power, or they are not at the frequencies
# given (an LO or tone offset that differs from the deck's).
TONE_POWER_SHARE = 0.5

# Each tone and blocker must stand within LEVEL_TOLERANCE_DB of the level the deck gives it. One
# tone of two can be missing while the other still carries half the power, so a line this far
# below its level is reported as missing.
LEVEL_TOLERANCE_DB = 3
MISSING_TONE_DB = 20

# Known lines are the tones, blockers and LO and their products up to this order. The floor beside
# a line is the largest bin within FLOOR_BINS of it that carries none of them. A blocker whose
# products up to this order land on a line that is measured is refused, since its product cannot
# be told from the tones' own.
PRODUCT_ORDER = 5
FLOOR_BINS = 3

# Every window is a whole number of 100 ns, the period of the 10 MHz raster that the LO and tones
# sit on.
WINDOW_UNIT = 100e-9

# A record must end at the deck's record_end within this fraction of it, so that a run that
# stopped early or a file that was cut is not measured.
RECORD_END_TOLERANCE = 1e-6

# The last window and the one before it must give the same figures within 0.1 dB, widened by the
# most that each window's own floor could move them. That widening is capped at 0.2 dB a window,
# since an unsettled line leaking onto the free bins beside it would otherwise widen its own
# allowance (up to 0.41 dB a window for PIIP3 and 0.83 dB for gc at the 20 dB floor margin).
SETTLE_TOLERANCE_DB = 0.1
FLOOR_ALLOWANCE_DB = 0.2

# Two adjacent 100 ns windows only catch settling faster than about 200 ns. A slower drift comes
# from the bias, so the bias record is averaged over 50 ns windows, which hold whole periods of the
# LO and of the tones' 20 and 40 MHz differences, and the drift still to come is the last step
# between window means summed as a geometric series. Its ratio is capped at that of a 2 us time
# constant (0.975 a window), so a steady or growing drift counts as 39 times its last step. Three
# windows fit in conv's 200 ns record with its first 50 ns left out.
BIAS_WINDOW = 50e-9
BIAS_WINDOWS = 3
SLOWEST_DRIFT = 2e-6
R_MAX = math.exp(-BIAS_WINDOW / SLOWEST_DRIFT)

# Most drift still to come. The Mp current's 10 uA is under 2 % of its 0.6 mA, and 1 mV is under
# 0.2 % of the battery and the gate biases.
DRIFT_LIMITS = {"mpa": 10e-6, "mpb": 10e-6, "batta": 1e-3, "battb": 1e-3, "vbn": 1e-3, "vbp": 1e-3}
BIAS_COLUMNS = [*DRIFT_LIMITS, "eaout", "idd", "vsupply"]

# The DC sweep is fitted at both orders, and PIIP3 is taken at the higher. If the two cubics
# differ by more than 0.1 dB of PIIP3 (2.3 % of the cubic), the higher orders of the sweep leak
# into its cubic and the span is wrong for the circuit.
DCIIP3_ORDERS = (5, 7)
DCIIP3_AGREEMENT_DB = 0.1
DCIIP3_MIN_POINTS = 21
DCIIP3_SYMMETRY = 0.01

# Below ten times the fit's residual, the cubic term is numerical noise and its IIP3 is not a figure.
DCIIP3_RESOLUTION = 10

# The running mixer's noise is folded from the LO's odd harmonics up to the seventh, which carry
# 95 % of the switching function's power.
FOLD_HARMONICS = (1, 3, 5, 7)

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MeasureError(Exception):
    pass


# wrdata records

@dataclass
class Record:
    path: Path
    columns: dict

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            have = ", ".join(self.columns)
            raise MeasureError(f"{self.path}: no column '{name}' (columns: {have})")
        return self.columns[key]

    def real(self, name):
        values = self[name]
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column '{name}' is complex, a real vector is needed")
        return values

    def complex(self, name):
        values = self[name]
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column '{name}' is real, an AC (complex) vector is needed")
        return values

    def __len__(self):
        return len(next(iter(self.columns.values())))


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def fast_table(lines):
    """The body of a clean record (a header of names on the first line, then rows of finite
    numbers, no blank line) parsed in one call, or None, so that the reading line by line
    finds and names what is wrong."""
    # np.loadtxt skips blank lines, which the shape check below then refuses
    if len(lines) < 2 or not lines[0].strip():
        return None
    header = lines[0].split()
    if any(is_number(word) for word in header):
        return None
    try:
        table = np.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError:
        return None
    if table.shape != (len(lines) - 1, len(header)) or not np.all(np.isfinite(table)):
        return None
    return table


def read_wrdata(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    table = fast_table(lines)
    if table is not None:
        return Record(path, group_columns(path, lines[0].split(), table))

    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")
    header = rows[0][1]
    if all(is_number(word) for word in header):
        raise MeasureError(f"{path}: no header of vector names (the deck must set wr_vecnames)")
    body = rows[1:]
    if not body:
        raise MeasureError(f"{path}: no data rows")

    table = np.empty((len(body), len(header)))
    for row, (number, words) in enumerate(body):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} fields where the header has {len(header)}")
        try:
            table[row] = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsable line '{lines[number - 1].strip()}'") from None
        if not np.all(np.isfinite(table[row])):
            raise MeasureError(f"{path}:{number}: value is not finite '{lines[number - 1].strip()}'")

    return Record(path, group_columns(path, header, table))


def group_columns(path, header, table):
    # wrdata writes a complex vector as two columns of the same name, real then imaginary
    names = [name.lower() for name in header]
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in columns:
            raise MeasureError(f"{path}: column '{name}' appears twice (the deck must set wr_singlescale)")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


# units

def db20(ratio):
    return 20 * math.log10(ratio)


def dbm(peak_volts, rin):
    return 10 * math.log10(peak_volts**2 / (2 * rin) / 1e-3)


# record ends

def deck_record_end(path):
    """The end of the records that a transient deck writes, from its .param record_end line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    match = re.search(r"^\.param\s+record_end\s*=\s*([0-9.eE+-]+)(meg|[fpnumkg])?s?\s*$", text, re.M | re.I)
    if not match:
        raise MeasureError(f"{path}: no '.param record_end=' line")
    try:
        value = float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)
    except ValueError:
        raise MeasureError(f"{path}: '{match.group(0).strip()}' is not a time") from None
    if not value > 2 * WINDOW_UNIT:
        raise MeasureError(f"{path}: record_end {value:g} s leaves no settling ahead of two {WINDOW_UNIT:g} s windows")
    return value


def stated_record_end(deck=None, record_end=None):
    if (deck is None) == (record_end is None):
        raise MeasureError("the record's end must come from exactly one of a deck (its .param record_end) and a time")
    return deck_record_end(deck) if deck is not None else record_end


def record_time(record, record_end):
    """The record's time points, once they are found to rise and to end at the deck's record_end."""
    if record_end is None or not (record_end > 0 and math.isfinite(record_end)):
        raise MeasureError(f"record_end {record_end} is not a positive time")
    time = record.real("time")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{record.path}: time is not monotonic")
    end = time[-1]
    if end < record_end * (1 - RECORD_END_TOLERANCE):
        raise MeasureError(f"{record.path}: record ends at {end * 1e9:.6g} ns, short of the deck's record_end at "
                           f"{record_end * 1e9:.6g} ns, so the run stopped early or the file was cut")
    if end > record_end * (1 + RECORD_END_TOLERANCE):
        raise MeasureError(f"{record.path}: record runs to {end * 1e9:.6g} ns, past the deck's record_end at "
                           f"{record_end * 1e9:.6g} ns, so it is not that deck's record")
    return time


def cut(time, column, start, stop):
    """The record's linear interpolant from start to stop, as time from the start and values."""
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, column)
    offset = np.concatenate(([0.0], time[inside] - start, [stop - start]))
    return offset, np.concatenate(([edges[0]], column[inside], [edges[1]]))


# spectra of a transient record

def whole_bins(frequencies, window):
    bins = {}
    for frequency in frequencies:
        cycles = frequency * window
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasureError(f"window {window:g} s is not a whole number of periods of {frequency / 1e6:g} MHz")
        bins[frequency] = round(cycles)
    units = window / WINDOW_UNIT
    if round(units) < 1 or abs(units - round(units)) > 1e-6 * units:
        raise MeasureError(f"window {window:g} s is not a whole number of {WINDOW_UNIT * 1e9:g} ns")
    return bins


def stated_blockers(blockers, blocker_dbm):
    """Each blocker's frequency and the level its deck gives it, in dBm at the pins."""
    blockers, levels = list(blockers), list(blocker_dbm)
    if len(levels) != len(blockers):
        raise MeasureError(f"{len(blockers)} blockers and {len(levels)} blocker levels, every blocker needs the level "
                           "its deck gives it (--blocker-dbm, in the order of --blocker)")
    if len(set(blockers)) < len(blockers):
        raise MeasureError("a blocker is given twice")
    if not all(math.isfinite(level) for level in levels):
        raise MeasureError("a blocker level is not a number")
    return dict(zip(blockers, levels))


def spectrum_bins(tones, blockers, flo, window):
    named = [*tones, *blockers]
    if len(set(named)) < len(named):
        raise MeasureError("the tones and blockers must each have a frequency of their own")
    if flo in blockers:
        raise MeasureError(f"a blocker lies on the LO at {flo / 1e6:g} MHz")
    return whole_bins([*named, flo], window)


def baseband_bin(rf_bin, lo_bin):
    # LO0 to LO3 join OUTA to BBIP, BBQP, BBIN and BBQN in turn, so I + jQ is the RF current times
    # exp(+j wLO t), and a tone at fLO + d comes out at -d.
    return lo_bin - rf_bin


def record_windows(record, names, window, highest_frequency, record_end):
    """The record's window before the last and its last window, each as (start, time from the
    start, values), the interpolant cut at the window's edges."""
    time = record_time(record, record_end)
    end = time[-1]
    if time[0] > end - 2 * window + 1e-6 * window:
        raise MeasureError(f"{record.path}: record spans {end - time[0]:g} s, shorter than the windows of 2 x {window:g} s")

    windows = []
    for start in (end - 2 * window, end - window):
        offset, _ = cut(time, time, start, start + window)
        longest_step = np.max(np.diff(offset))
        if longest_step > 1 / (POINTS_PER_PERIOD * highest_frequency):
            raise MeasureError(
                f"{record.path}: time step {longest_step * 1e12:.1f} ps in the window is too coarse for "
                f"{highest_frequency / 1e6:g} MHz (at most {1e12 / (POINTS_PER_PERIOD * highest_frequency):.1f} ps)"
            )
        values = {name: cut(time, record.real(name), start, start + window)[1] for name in names}
        windows.append((start, offset, values))
    return windows


def window_figures(record, window, highest_frequency, record_end, measure_window):
    figures = []
    for start, time, values in record_windows(record, ["vrf", "ii", "iq"], window, highest_frequency, record_end):
        try:
            figures.append(measure_window(time, values))
        except MeasureError as error:
            raise MeasureError(f"window {start * 1e9:.6g} to {(start + window) * 1e9:.6g} ns: {error}") from None
    return figures


def line_coefficients(offset_time, values, window, bins):
    """Fourier coefficients (1/T) integral x(t) exp(-j 2 pi k t / T) dt of the record's linear
    interpolant over the window, for each bin k.

    The integral is taken segment by segment in closed form. Sampling the interpolant on a
    uniform grid instead folds the LO harmonics that the switching edges carry onto the
    baseband bins (71 x 900 MHz + 40 MHz lands on -60 MHz at 64 GS/s)."""
    # a repeated time point (a breakpoint) is a segment of no length
    kept = np.diff(offset_time) > 0
    start = offset_time[:-1][kept]
    step = np.diff(offset_time)[kept]
    head, tail = values[:-1][kept], values[1:][kept]
    slope = (tail - head) / step
    coefficients = {}
    for k in bins:
        if k == 0:
            coefficients[k] = np.sum(step * (head + tail) / 2) / window
            continue
        rate = 2j * np.pi * k / window
        phase = rate * step
        small = np.abs(phase) < SERIES_PHASE
        safe = np.where(small, 1.0, phase)
        flat = np.where(small, step * (1 - phase / 2 + phase**2 / 6 - phase**3 / 24), (1 - np.exp(-safe)) / rate)
        ramp = np.where(
            small,
            step**2 * (0.5 - phase / 3 + phase**2 / 8 - phase**3 / 30),
            (1 - np.exp(-safe) * (1 + safe)) / rate**2,
        )
        coefficients[k] = np.sum(np.exp(-rate * start) * (head * flat + slope * ramp)) / window
    return coefficients


def tone_peak(coefficients, bin_index):
    return 2 * abs(coefficients[bin_index])


def phasor(coefficients, bin_index):
    return abs(coefficients[bin_index])


def nonzero(value, what):
    if not value > 0:
        raise MeasureError(f"{what} is zero, the measurement cannot be made")
    return value


def mean_square(offset_time, values, window):
    step = np.diff(offset_time)
    head, tail = values[:-1], values[1:]
    return np.sum(step * (head**2 + head * tail + tail**2) / 3) / window


def rf_tones(time, vrf, window, bins, tones, pin_dbm, blockers, rin):
    """Peak of each tone at the pins and Pin, the dB mean of the tones, once the tones and
    blockers (frequency to the deck's level) are found to carry the record's power and each
    to stand at its deck's level."""
    named = [*tones, *blockers]
    coefficients = line_coefficients(time, vrf, window, [bins[frequency] for frequency in named])
    peaks = [tone_peak(coefficients, bins[frequency]) for frequency in named]
    share = sum(peak**2 for peak in peaks) / 2 / nonzero(mean_square(time, vrf, window), "vrf")
    if share < TONE_POWER_SHARE:
        listed = ", ".join(f"{frequency / 1e6:g}" for frequency in named)
        raise MeasureError(f"the lines at {listed} MHz carry {100 * share:.3g}% of the power "
                           f"of vrf, at least {100 * TONE_POWER_SHARE:g}% is needed")

    deck_levels = [(frequency, pin_dbm, "tone") for frequency in tones]
    deck_levels += [(frequency, level, "blocker") for frequency, level in blockers.items()]
    levels = [dbm(nonzero(peak, f"vrf at {frequency / 1e6:g} MHz"), rin) for frequency, peak in zip(named, peaks)]
    for (frequency, deck_level, kind), level in zip(deck_levels, levels):
        if level < deck_level - MISSING_TONE_DB:
            raise MeasureError(f"vrf at {frequency / 1e6:g} MHz stands {deck_level - level:.1f} dB below the deck's level, "
                               f"so the {kind} is not where it was told")
    for (frequency, deck_level, kind), level in zip(deck_levels, levels):
        if abs(level - deck_level) > LEVEL_TOLERANCE_DB:
            raise MeasureError(f"vrf at {frequency / 1e6:g} MHz, a {kind}, stands at {level:.2f} dBm at the pins, "
                               f"more than {LEVEL_TOLERANCE_DB:g} dB from the deck's {deck_level:g} dBm")
    return peaks[: len(tones)], sum(levels[: len(tones)]) / len(tones)


# known lines and the floor beside a line

def known_lines(rf_bins, lo_bin, reach):
    """Baseband bins within reach of DC that carry a known line: DC, the LO's harmonics, and every
    product of the RF lines up to PRODUCT_ORDER as the mixer takes it down.

    The four-phase I + jQ takes a line down by the LO harmonics 1, -3, 5, -7 and so on, and its
    image by -1, 3, -5, 7, so every odd harmonic is counted."""
    lines = {k * lo_bin for k in range(-(reach // lo_bin), reach // lo_bin + 1)}
    for orders in itertools.product(range(-PRODUCT_ORDER, PRODUCT_ORDER + 1), repeat=len(rf_bins)):
        if sum(abs(order) for order in orders) > PRODUCT_ORDER:
            continue
        line = sum(order * rf for order, rf in zip(orders, rf_bins))
        for harmonic in range(math.ceil((line - reach) / lo_bin), math.floor((line + reach) / lo_bin) + 1):
            if harmonic % 2:
                lines.add(line - harmonic * lo_bin)
    return lines


def blocker_products(measured, tone_bins, blocker_bins, lo_bin, order=PRODUCT_ORDER):
    """Products up to the given order in which a blocker takes part, as the mixer takes them
    down by an odd LO harmonic, that land on a measured baseband bin: (orders, harmonic, bin)."""
    rf_bins = [*tone_bins, *blocker_bins]
    hits = []
    for orders in itertools.product(range(-order, order + 1), repeat=len(rf_bins)):
        if sum(abs(each) for each in orders) > order or not any(orders[len(tone_bins):]):
            continue
        line = sum(each * rf for each, rf in zip(orders, rf_bins))
        for bin_index in measured:
            harmonic, rest = divmod(line - bin_index, lo_bin)
            if rest == 0 and harmonic % 2:
                hits.append((orders, harmonic, bin_index))
    return hits


def product_name(orders, frequencies):
    terms = sorted(((order, frequency) for order, frequency in zip(orders, frequencies) if order), key=lambda term: term[0] < 0)
    words = []
    for order, frequency in terms:
        size = f"{abs(order)} x " if abs(order) > 1 else ""
        words.append(f"{'-' if order < 0 else '+'} {size}{frequency / 1e6:g}")
    return " ".join(words).removeprefix("+ ") + " MHz"


def refuse_blocker_products(measured, bins, tones, blockers, flo, window):
    frequencies = [*tones, *blockers]
    hits = blocker_products(sorted(set(measured)), [bins[frequency] for frequency in tones],
                            [bins[frequency] for frequency in blockers], bins[flo])
    if not hits:
        return
    orders, harmonic, bin_index = min(hits, key=lambda hit: (sum(abs(order) for order in hit[0]), abs(hit[1])))
    product = sum(order * frequency for order, frequency in zip(orders, frequencies))
    if product < 0:
        orders, harmonic, bin_index, product = [-order for order in orders], -harmonic, -bin_index, -product
    if sum(abs(order) for order in orders) == 1:
        what = f"the blocker at {product / 1e6:g} MHz"
    else:
        what = f"the blocker's product {product_name(orders, frequencies)} = {product / 1e6:g} MHz"
    raise MeasureError(f"{what} lies {abs(bin_index) / window / 1e6:g} MHz from {harmonic} x LO, on a measured line, "
                       "where it cannot be told from the tones' own")


def beside(lines):
    return sorted({k for line in lines for k in range(line - FLOOR_BINS, line + FLOOR_BINS + 1)})


def local_floor(coefficients, bin_index, known, window):
    free = [k for k in range(bin_index - FLOOR_BINS, bin_index + FLOOR_BINS + 1) if k not in known]
    if not free:
        raise MeasureError(f"no free bin within {FLOOR_BINS} bins of {bin_index / window / 1e6:g} MHz, "
                           "every one carries a known line and the floor there cannot be read")
    return max(abs(coefficients[k]) for k in free)


def placed_fundamental(coefficients, bin_index, known, window):
    where = f"{bin_index / window / 1e6:g} MHz"
    fundamental = nonzero(phasor(coefficients, bin_index), f"baseband fundamental at {where}")
    floor = local_floor(coefficients, bin_index, known, window)
    if not fundamental > floor * 10 ** (FLOOR_MARGIN_DB / 20):
        raise MeasureError(f"baseband fundamental at {where} stands less than {FLOOR_MARGIN_DB} dB above the free "
                           "bins beside it, so the tone or the LO is not where it was told")
    return fundamental, floor


def third_order_side(coefficients, fundamental_bin, product_bin, known, window):
    fundamental, fundamental_floor = placed_fundamental(coefficients, fundamental_bin, known, window)
    where = f"{product_bin / window / 1e6:g} MHz"
    product = phasor(coefficients, product_bin)
    floor = local_floor(coefficients, product_bin, known, window)
    if not product > floor * 10 ** (FLOOR_MARGIN_DB / 20):
        raise MeasureError(f"third-order product at {where} is within {FLOOR_MARGIN_DB} dB of the spectrum floor beside it "
                           f"({db20(product / floor) if product > 0 else -math.inf:.1f} dB)")
    if product >= fundamental:
        raise MeasureError(f"third-order product at {where} is not below its fundamental")
    return fundamental, fundamental_floor, product, floor


# settling over two windows

@dataclass
class WindowFigures:
    figures: dict
    # most that the floor beside the lines could move each compared figure, dB
    moves: dict


def floor_move(floor, line):
    # A floor phasor beside a line, added in the worst phase, moves the line by at most
    # 20 log10(1 + floor / line).
    return db20(1 + floor / line)


def intercept(pin, sides, tone_sum):
    im3 = max(db20(product / fundamental) for fundamental, _, product, _ in sides)
    figures = {
        "piip3_dbm": pin - im3 / 2,
        "pin_dbm": pin,
        "gc_ms": 1e3 * sum(fundamental for fundamental, _, _, _ in sides) / tone_sum,
        "im3_dbc": im3,
        "floor_margin_db": min(db20(product / floor) for _, _, product, floor in sides),
    }
    # PIIP3 moves by half of what its product moves
    moves = {
        "piip3": min(max(floor_move(floor, product) / 2 for _, _, product, floor in sides), FLOOR_ALLOWANCE_DB),
        "gc": min(max(floor_move(floor, fundamental) for fundamental, floor, _, _ in sides), FLOOR_ALLOWANCE_DB),
    }
    return WindowFigures(figures, moves)


def settled(windows, compared):
    """The last window's figures, once each compared figure agrees with the window before."""
    early, last = windows
    results = dict(last.figures)
    for name, unit in compared:
        key = f"{name}_{unit}"
        before, after = early.figures[key], last.figures[key]
        change = after - before if unit == "dbm" else db20(after / before)
        tolerance = SETTLE_TOLERANCE_DB + early.moves[name] + last.moves[name]
        if not abs(change) <= tolerance:
            raise MeasureError(f"not settled: {key} is {before:.4g} in the window before the last and {after:.4g} in "
                               f"the last, {abs(change):.3f} dB apart where {tolerance:.3f} dB is allowed")
        results[f"{name}_early_{unit}"] = before
        results[f"{name}_settle_tolerance_db"] = tolerance
    return results


def with_bias(results, bias, record_end):
    if bias is None:
        return results
    return {**results, **bias_figures(bias, record_end)}


# twotone

def twotone(record, f1, f2, flo, window, rin, pin_dbm, *, record_end, blockers=(), blocker_dbm=(), bias=None):
    if abs(f1 + f2 - 2 * flo) > 1e-6 * flo:
        raise MeasureError("the two tones must be symmetric about the LO")
    blocker_levels = stated_blockers(blockers, blocker_dbm)
    bins = spectrum_bins([f1, f2], list(blocker_levels), flo, window)
    offset = bins[f2] - bins[flo]
    pairs = [(sign * offset, 3 * sign * offset) for sign in (-1, 1)]
    lines = [line for pair in pairs for line in pair]
    refuse_blocker_products(lines, bins, (f1, f2), blocker_levels, flo, window)
    known = known_lines([bins[frequency] for frequency in (f1, f2, *blocker_levels)], bins[flo], max(map(abs, lines)) + FLOOR_BINS)
    sidebands = {"lower": min(f1, f2), "upper": max(f1, f2)}

    # Each side pairs the fundamental at d with the product at 3d. For a cubic the IM3 ratio
    # scales with the product of both tone amplitudes, so Pin is the dB mean of the two tones
    # and PIIP3 needs neither assigned to a side.
    def measure_window(time, data):
        peaks, pin = rf_tones(time, data["vrf"], window, bins, (f1, f2), pin_dbm, blocker_levels, rin)
        baseband = line_coefficients(time, data["ii"] + 1j * data["iq"], window, beside(lines))
        sides = [third_order_side(baseband, fundamental, product, known, window) for fundamental, product in pairs]
        result = intercept(pin, sides, sum(peaks))

        # each sideband's own gain, its fundamental over its own tone
        tone_peaks = dict(zip((f1, f2), peaks))
        for name, frequency in sidebands.items():
            fundamental = phasor(baseband, baseband_bin(bins[frequency], bins[flo]))
            result.figures[f"gc_{name}_ms"] = 1e3 * fundamental / tone_peaks[frequency]
        return result

    windows = window_figures(record, window, max([f1, f2, *blocker_levels]), record_end, measure_window)
    return with_bias(settled(windows, [("piip3", "dbm"), ("gc", "ms")]), bias, record_end)


def twotone_files(rf_path, bias_path, deck, f1, f2, flo, pin_dbm, blockers=(), blocker_dbm=(), window=WINDOW_UNIT,
                  rin=100.0, record_end=None):
    """Two-tone and bias figures of one run, from its rf.dat and bias.dat and the deck that
    wrote them (or the deck's record_end, in seconds, with deck None)."""
    end = stated_record_end(deck, record_end)
    record = read_wrdata(rf_path)
    bias = read_wrdata(bias_path)
    return twotone(record, f1, f2, flo, window, rin, pin_dbm, record_end=end, blockers=blockers,
                   blocker_dbm=blocker_dbm, bias=bias)


# closein

def closein_offsets(bins, f1, f2, flo):
    near, far = sorted((bins[f1] - bins[flo], bins[f2] - bins[flo]), key=abs)
    if near * far <= 0:
        raise MeasureError("both tones must lie on the same side of the LO, and neither on it")
    if abs(near) == abs(far):
        raise MeasureError("the two tones are at the same frequency")
    if not abs(far) < 2 * abs(near):
        raise MeasureError("the farther tone must lie less than twice as far from the LO as the nearer, "
                           "or the product beside the nearer tone reaches the LO")
    return near, far


def closein(record, f1, f2, flo, window, rin, pin_dbm, *, record_end, blockers=(), blocker_dbm=(), bias=None):
    if f1 == f2:
        raise MeasureError("the two tones are at the same frequency")
    blocker_levels = stated_blockers(blockers, blocker_dbm)
    bins = spectrum_bins([f1, f2], list(blocker_levels), flo, window)
    near, far = closein_offsets(bins, f1, f2, flo)
    pairs = {sign: [(sign * tone, sign * (2 * tone - other)) for tone, other in ((near, far), (far, near))] for sign in (-1, 1)}
    lines = [line for side in pairs.values() for pair in side for line in pair]
    refuse_blocker_products(lines, bins, (f1, f2), blocker_levels, flo, window)
    known = known_lines([bins[frequency] for frequency in (f1, f2, *blocker_levels)], bins[flo], max(map(abs, lines)) + FLOOR_BINS)

    def measure_window(time, data):
        (tone1, tone2), pin = rf_tones(time, data["vrf"], window, bins, (f1, f2), pin_dbm, blocker_levels, rin)
        baseband = line_coefficients(time, data["ii"] + 1j * data["iq"], window, beside(lines))

        # The mixer puts the tones at +offset or -offset of I + jQ, as its phase order gives.
        upper = phasor(baseband, near) + phasor(baseband, far)
        lower = phasor(baseband, -near) + phasor(baseband, -far)
        sign = 1 if upper > lower else -1
        if not max(upper, lower) > min(upper, lower) * 10 ** (IMAGE_MARGIN_DB / 20):
            raise MeasureError(f"the tones stand less than {IMAGE_MARGIN_DB} dB above their images, "
                               "the baseband side that carries them is not clear")

        # Each product is paired with the tone beside it, 2 f1 - f2 with f1 and 2 f2 - f1 with f2.
        sides = [third_order_side(baseband, fundamental, product, known, window) for fundamental, product in pairs[sign]]
        return intercept(pin, sides, tone1 + tone2)

    windows = window_figures(record, window, max([f1, f2, *blocker_levels]), record_end, measure_window)
    return with_bias(settled(windows, [("piip3", "dbm"), ("gc", "ms")]), bias, record_end)


# conv

def conv(record, frf, flo, window, rin, pin_dbm, *, record_end, blockers=(), blocker_dbm=(), bias=None):
    blocker_levels = stated_blockers(blockers, blocker_dbm)
    bins = spectrum_bins([frf], list(blocker_levels), flo, window)
    offset = bins[frf] - bins[flo]
    if offset == 0:
        raise MeasureError("the tone lies on the LO")
    expected = baseband_bin(bins[frf], bins[flo])
    refuse_blocker_products([offset, -offset], bins, (frf,), blocker_levels, flo, window)
    known = known_lines([bins[frequency] for frequency in (frf, *blocker_levels)], bins[flo], abs(offset) + FLOOR_BINS)

    def measure_window(time, data):
        (tone,), pin = rf_tones(time, data["vrf"], window, bins, (frf,), pin_dbm, blocker_levels, rin)
        baseband = line_coefficients(time, data["ii"] + 1j * data["iq"], window, beside([offset, -offset]))
        wanted_bin, image_bin = sorted((offset, -offset), key=lambda k: -phasor(baseband, k))
        wanted, floor = placed_fundamental(baseband, wanted_bin, known, window)
        if wanted_bin != expected:
            raise MeasureError(f"the tone at {frf / 1e6:g} MHz comes out at {wanted_bin / window / 1e6:+g} MHz of I + jQ, "
                               f"where the mixer's phase order puts it at {expected / window / 1e6:+g} MHz")
        image = nonzero(phasor(baseband, image_bin), "baseband image at the difference frequency")
        figures = {
            "gc_ms": 1e3 * wanted / tone,
            "image_dbc": db20(image / wanted),
            "pin_dbm": pin,
            "floor_margin_db": db20(wanted / floor),
        }
        return WindowFigures(figures, {"gc": min(floor_move(floor, wanted), FLOOR_ALLOWANCE_DB)})

    windows = window_figures(record, window, max([frf, *blocker_levels]), record_end, measure_window)
    return with_bias(settled(windows, [("gc", "ms")]), bias, record_end)


# bias

def window_mean(time, column, start, stop):
    offset, values = cut(time, column, start, stop)
    return np.sum(np.diff(offset) * (values[:-1] + values[1:]) / 2) / (stop - start)


def drift_to_come(means):
    """Drift still to come after the last of three window means, their last step summed as a
    geometric series of the ratio of the last two steps."""
    first, second, third = means
    last_step, step_before = abs(third - second), abs(second - first)
    ratio = R_MAX if step_before == 0 else min(last_step / step_before, R_MAX)
    return last_step * ratio / (1 - ratio)


def bias_figures(record, record_end):
    """Bias figures over the record's last 100 ns window, once no bias quantity drifts by more than
    its limit."""
    time = record_time(record, record_end)
    end = time[-1]
    whole = math.floor((end - time[0]) / BIAS_WINDOW + 1e-6)
    if whole < BIAS_WINDOWS:
        raise MeasureError(f"{record.path}: record spans {(end - time[0]) * 1e9:.6g} ns, {whole} whole windows of "
                           f"{BIAS_WINDOW * 1e9:g} ns where {BIAS_WINDOWS} are needed")
    columns = {name: record.real(name) for name in BIAS_COLUMNS}

    # drift still to come
    starts = [end - count * BIAS_WINDOW for count in range(BIAS_WINDOWS, 0, -1)]
    drifts = {}
    for name, limit in DRIFT_LIMITS.items():
        unit = "A" if name.startswith("mp") else "V"
        means = [window_mean(time, columns[name], start, start + BIAS_WINDOW) for start in starts]
        drifts[name] = drift_to_come(means)
        if not drifts[name] <= limit:
            listed = ", ".join(f"{mean:.6g}" for mean in means)
            raise MeasureError(f"{record.path}: {name} still drifts, {drifts[name]:.3g} {unit} to come after the record "
                               f"ends where {limit:g} {unit} is allowed (means {listed} {unit} over the last "
                               f"{BIAS_WINDOWS} windows)")

    # last window
    start = end - WINDOW_UNIT
    means = {name: window_mean(time, columns[name], start, end) for name in ("mpa", "mpb", "batta", "battb", "eaout")}
    power = window_mean(time, columns["idd"] * columns["vsupply"], start, end)
    if not power > 0:
        raise MeasureError(f"{record.path}: idd times vsupply is {power:.3g} W over the last window, idd must be the "
                           "current drawn from the supply")
    lowest = min(np.min(cut(time, columns[name], start, end)[1]) for name in ("mpa", "mpb"))

    # The halves' batteries differ by microvolts, under the sixth digit that batt_a_v and batt_b_v
    # print, so the difference is a figure of its own.
    difference = window_mean(time, columns["batta"] - columns["battb"], start, end)
    return {
        "mp_a_ma": 1e3 * means["mpa"],
        "mp_b_ma": 1e3 * means["mpb"],
        "mp_low_ma": 1e3 * lowest,
        "batt_a_v": means["batta"],
        "batt_b_v": means["battb"],
        "batt_ab_uv": 1e6 * difference,
        "eaout_v": means["eaout"],
        "p_mw": 1e3 * power,
        "drift_mp_ua": 1e6 * max(drifts["mpa"], drifts["mpb"]),
        "drift_batt_mv": 1e3 * max(drifts["batta"], drifts["battb"]),
        "drift_vb_mv": 1e3 * max(drifts["vbn"], drifts["vbp"]),
    }


# dciip3

def symmetric_span(record):
    vd = record.real("vd")
    if len(vd) < DCIIP3_MIN_POINTS:
        raise MeasureError(f"{record.path}: {len(vd)} points in the sweep, at least {DCIIP3_MIN_POINTS} are needed")
    low, high = vd.min(), vd.max()
    half_span = (high - low) / 2
    if not half_span > 0 or abs(high + low) > DCIIP3_SYMMETRY * half_span:
        raise MeasureError(f"{record.path}: sweep from {low:g} to {high:g} V is not symmetric about zero")
    return vd, record.real("id"), half_span


def polynomial_fit(vd, current, half_span, order):
    """Per-volt coefficients of a least-squares polynomial of the given order, and the rms residual."""
    # fit in vd / half_span for conditioning, then scale back
    scaled = np.polynomial.polynomial.polyfit(vd / half_span, current, order)
    residual = current - np.polynomial.polynomial.polyval(vd / half_span, scaled)
    return scaled / half_span ** np.arange(order + 1), math.sqrt(np.mean(residual**2))


def cubic_piip3(path, vd, current, half_span, order, rin):
    a, residual = polynomial_fit(vd, current, half_span, order)
    if a[1] == 0 or a[3] == 0:
        raise MeasureError(f"{path}: linear or cubic coefficient is zero at order {order}, IIP3 cannot be made")
    if abs(a[3]) * half_span**3 < DCIIP3_RESOLUTION * residual:
        raise MeasureError(f"{path}: cubic term {abs(a[3]) * half_span**3:.3g} A at the sweep's edge is within "
                           f"{DCIIP3_RESOLUTION} times the fit residual {residual:.3g} A at order {order}")
    viip3 = math.sqrt(4 / 3 * abs(a[1] / a[3]))
    return a[3], dbm(viip3, rin)


def dciip3(path, rin):
    record = read_wrdata(path)
    vd, current, half_span = symmetric_span(record)
    results = {}
    for order in DCIIP3_ORDERS:
        cubic, piip3 = cubic_piip3(record.path, vd, current, half_span, order, rin)
        results[f"a3_order{order}"] = cubic
        results[f"piip3_order{order}_dbm"] = piip3

    low, high = (results[f"piip3_order{order}_dbm"] for order in DCIIP3_ORDERS)
    if abs(high - low) > DCIIP3_AGREEMENT_DB:
        raise MeasureError(f"{record.path}: PIIP3 is {low:.3f} dBm at order {DCIIP3_ORDERS[0]} and {high:.3f} dBm at order "
                           f"{DCIIP3_ORDERS[1]}, the orders disagree by more than {DCIIP3_AGREEMENT_DB:g} dB")
    return {"piip3_dbm": high, **results}


# pm

def tian_loop_gain(record):
    """Loop gain T(f) from Tian's double injection, positive at DC in negative feedback.

    The loop is broken between the driving node A and the driven node B, with the sources
    at the deck's top level (give alter the full name otherwise):

        vprobe B A dc 0 ac 0
        iprobe 0 B dc 0 ac 0

    and two AC runs, each written as V(B) and i(vprobe) into one file. Note that i(vprobe)
    is the current from B through the source to A.

        alter vprobe acmag = 1
        ac dec 50 1 10g
        set vinj = $curplot
        alter vprobe acmag = 0
        alter iprobe acmag = 1
        ac dec 50 1 10g
        let v_vinj = {$vinj}.v(B)
        let i_vinj = {$vinj}.i(vprobe)
        let v_iinj = v(B)
        let i_iinj = i(vprobe)
        wrdata loop_NAME.dat v_vinj i_vinj v_iinj i_iinj
        alter iprobe acmag = 0
    """
    v_vinj = record.complex("v_vinj")
    i_vinj = record.complex("i_vinj")
    v_iinj = record.complex("v_iinj")
    i_iinj = record.complex("i_iinj")
    tian = 2 * (i_vinj * v_iinj - v_vinj * i_iinj) + v_vinj + i_iinj
    return tian / (1 - tian)


def unwrapped_phase(record, gain):
    # Unwrapping needs each step below 90 deg, so a coarse sweep across a fast phase change fails here.
    # The caller passes the sweep up to the crossover only, since a notch far above it, where |T|
    # is 1e-5, turns the phase faster than any sweep and has no bearing on the margin.
    steps = np.angle(gain[1:] / gain[:-1])
    if np.any(np.abs(steps) > np.pi / 2):
        raise MeasureError(f"{record.path}: phase of T moves by more than 90 deg between two points, sweep more finely")
    return np.degrees(np.angle(gain[0]) + np.concatenate(([0.0], np.cumsum(steps))))


def crossover(record, frequency, gain):
    above = np.abs(gain) >= 1
    if not above[0]:
        raise MeasureError(f"{record.path}: DC loop gain |T| = {abs(gain[0]):.3g} is below 1")
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        raise MeasureError(f"{record.path}: |T| never crosses 1 up to {frequency[-1]:g} Hz")
    if len(crossings) > 1:
        edges = ", ".join(f"{frequency[k]:.3g}" for k in crossings)
        raise MeasureError(f"{record.path}: |T| crosses 1 {len(crossings)} times (near {edges} Hz), the margin is ambiguous")
    return crossings[0]


def phase_margin(record):
    frequency = record.real("frequency")
    if len(frequency) < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{record.path}: frequency must be positive and increasing over at least 2 points")
    gain = tian_loop_gain(record)
    if gain.real[0] <= 0:
        raise MeasureError(
            f"{record.path}: T has phase {np.degrees(np.angle(gain[0])):.0f} deg at {frequency[0]:g} Hz, "
            "not a negative-feedback loop there (start the sweep below the first pole)"
        )
    k = crossover(record, frequency, gain)
    phase = unwrapped_phase(record, gain[: k + 2])

    log_frequency = np.log(frequency[k : k + 2])
    log_gain = np.log(np.abs(gain[k : k + 2]))
    fraction = log_gain[0] / (log_gain[0] - log_gain[1])
    ugf = math.exp(log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    phase_at_ugf = phase[k] + fraction * (phase[k + 1] - phase[k])
    return 180 + phase_at_ugf, ugf


def loop_name(path):
    return re.sub(r"\W", "_", Path(path).stem)


def pm(paths):
    margins = {}
    for path in paths:
        name = loop_name(path)
        if name in margins:
            raise MeasureError(f"{path}: loop name {name} given twice")
        margins[name] = phase_margin(read_wrdata(path))

    worst = min(margins, key=lambda name: margins[name][0])
    results = {"pm_deg": margins[worst][0], "ugf_mhz": margins[worst][1] / 1e6}
    results.update({f"pm_deg_{name}": margin for name, (margin, _) in margins.items()})
    return results


# settle

def settle_time(time, signal, target, tolerance):
    error = np.abs(signal - target)
    outside = np.flatnonzero(error > tolerance)
    if len(outside) == 0:
        return time[0]
    last = outside[-1]
    if last == len(time) - 1:
        return math.inf
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def settle(record, targets, bands, ramp_end, hold, least=None):
    time = record.real("time")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{record.path}: time is not monotonic")
    if len(targets) != 1:
        raise MeasureError(f"{targets.path}: {len(targets)} rows, an operating point has exactly one")

    # A dead operating point would let a dead start-up pass as settled.
    for name, floor in (least or {}).items():
        value = targets.real(name)[0]
        if not value >= floor:
            raise MeasureError(f"{targets.path}: {name} = {value:g} is below {floor:g}, the operating point is not the working state")

    results = {}
    for name, tolerance in bands.items():
        target = targets.real(name)[0]
        settled_at = settle_time(time, record.real(name), target, tolerance)
        if math.isinf(settled_at):
            raise MeasureError(f"{record.path}: never settled, {name} ends outside {target:g} +- {tolerance:g}")
        results[name] = max(settled_at - ramp_end, 0.0)

    slowest = max(results, key=lambda name: results[name])
    if time[-1] - (ramp_end + results[slowest]) < hold:
        raise MeasureError(
            f"{record.path}: never settled, {slowest} enters its band {(time[-1] - ramp_end - results[slowest]) * 1e6:.3g} us "
            f"before the record ends, at least {hold * 1e6:g} us are needed"
        )
    summary = {"settle_us": results[slowest] * 1e6}
    summary.update({f"settle_us_{name}": value * 1e6 for name, value in results.items()})
    return summary


# noise

def device_totals(record, part):
    # ngspice lists each device's total and then its pieces under longer names
    # (rbody_thermal, .id, .1overf), so a total is a name that extends no other name.
    names = [name for name in record.columns if name.startswith("onoise") and name != "onoise_spectrum"]

    def is_piece(name):
        return any(other != name and name.startswith(other) and name[len(other)] in "._" for other in names)

    return [name for name in names if part in name and not is_piece(name)]


def noise(noise_record, gain_record, part, label):
    if len(noise_record) != 1 or len(gain_record) != 1:
        raise MeasureError(f"{noise_record.path}: noise and gain must each be one frequency point")
    input_noise = noise_record.real("inoise_spectrum")[0]
    output_noise = noise_record.real("onoise_spectrum")[0]
    pin_gain = gain_record.real("hpin")[0]
    nonzero(output_noise, "output noise")
    nonzero(pin_gain, "gain to the pins")

    totals = device_totals(noise_record, part)
    if not totals:
        raise MeasureError(f"{noise_record.path}: no noise source matches '{part}'")
    share = math.sqrt(sum(noise_record.real(name)[0] ** 2 for name in totals)) / output_noise
    if share > 1:
        raise MeasureError(f"{noise_record.path}: '{part}' gives more noise than the whole circuit")

    return {"vn_nv": input_noise * pin_gain * 1e9, f"vn_{label}_nv": input_noise * pin_gain * share * 1e9}


# phases

# Pins that halves A and B reach with each LO phase parked, in the mixer's phase order
PHASE_PINS = (("bbip", "bbin"), ("bbqp", "bbqn"), ("bbin", "bbip"), ("bbqn", "bbqp"))
BASEBAND_PINS = ("bbip", "bbin", "bbqp", "bbqn")
HALF_PINS = {"a": "rfp", "b": "rfn"}
GATE_GROUPS = 3

# A circuit that sends less than this to the baseband pins in every phase carries no signal, and its
# shares would be ratios of numerical noise. The working circuit gives about 28 mS.
LEAST_BASEBAND_SIEMENS = 1e-3

FREQUENCY_TOLERANCE = 1e-6


def frequency_row(record, frequency):
    frequencies = record.real("frequency")
    rows = np.flatnonzero(np.abs(frequencies - frequency) <= FREQUENCY_TOLERANCE * frequency)
    if len(rows) != 1:
        have = ", ".join(f"{value:g}" for value in frequencies)
        raise MeasureError(f"{record.path}: no single point at {frequency:g} Hz (frequencies: {have})")
    return rows[0]


def pin_shares(records, frequency):
    """Share of each parked phase's baseband current that reaches its two pins with the right sign.

    The core inverts, and each sense current flows from its pin towards the next stage, so half B's
    pin less half A's pin is in phase with RFP - RFN. That in-phase part at each phase's own two
    pins is taken over the largest total that any phase sends to all four pins.
    """
    in_phase, arriving = [], []
    for record, (pin_a, pin_b) in zip(records, PHASE_PINS):
        row = frequency_row(record, frequency)
        drive = record.complex("rfp")[row] - record.complex("rfn")[row]
        nonzero(abs(drive), f"{record.path}: differential voltage at the pins")
        admittance = {pin: record.complex(pin)[row] / drive for pin in BASEBAND_PINS}
        in_phase.append((admittance[pin_b] - admittance[pin_a]).real)
        arriving.append(sum(abs(value) for value in admittance.values()))

    reference = max(arriving)
    if not reference >= LEAST_BASEBAND_SIEMENS:
        raise MeasureError(f"{records[0].path}: at most {reference * 1e3:.3g} mS reaches the baseband pins in any "
                           f"phase, under {LEAST_BASEBAND_SIEMENS * 1e3:g} mS, so the circuit carries no signal")
    return [value / reference for value in in_phase], reference


def gate_transfer(records, frequency):
    worst = {}
    for record in records:
        row = frequency_row(record, frequency)
        for half, pin in HALF_PINS.items():
            pin_voltage = record.complex(pin)[row]
            nonzero(abs(pin_voltage), f"{record.path}: voltage at {pin}")
            for kind in ("n", "p"):
                for group in range(GATE_GROUPS):
                    ratio = abs(record.complex(f"g{kind}{half}{group}")[row] / pin_voltage)
                    worst[kind] = min(worst.get(kind, math.inf), ratio)
    return worst


def phases(records, frf, fgate):
    if len(records) != len(PHASE_PINS):
        raise MeasureError(f"{len(records)} records, one for each of the {len(PHASE_PINS)} LO phases is needed")
    shares, reference = pin_shares(records, frf)
    worst_gate = gate_transfer(records, fgate)
    results = {"pin_share": min(shares)}
    results.update({f"pin_share_{phase}": share for phase, share in enumerate(shares)})
    results["baseband_ms"] = reference * 1e3
    results["nmos_gate"] = worst_gate["n"]
    results["pmos_gate"] = worst_gate["p"]
    return results


# noise folded by the running mixer

def switching_coefficient(harmonic):
    """|c_k| of the switching function (+1, 0, -1, 0 over the LO's quarters) that takes the RF
    current to the differential I output of the four-phase 25 % mixer."""
    if harmonic < 1 or harmonic % 2 == 0:
        raise MeasureError(f"harmonic {harmonic} is not an odd harmonic of the LO")
    return 2 * abs(math.sin(math.pi * harmonic / 4)) / (math.pi * harmonic)


def fold(densities):
    """Density of the differential I current at baseband, from the RF current's density at each
    odd LO harmonic (A^2/Hz), both sidebands of every harmonic."""
    if not densities:
        raise MeasureError("no harmonic to fold")
    for harmonic, density in densities.items():
        if not (density >= 0 and math.isfinite(density)):
            raise MeasureError(f"density {density} at {harmonic} x LO is not a noise density")
    return 2 * sum(switching_coefficient(harmonic) ** 2 * density for harmonic, density in densities.items())


def noise_frequency(record):
    # wrdata writes the noise plot's scale and then its own frequency vector, which the reader
    # pairs as the two halves of one complex column.
    frequency = record["frequency"]
    if np.iscomplexobj(frequency):
        if not np.array_equal(frequency.real, frequency.imag):
            raise MeasureError(f"{record.path}: two frequency columns that differ")
        frequency = frequency.real
    return frequency


def harmonic_rows(record, flo, harmonics):
    """Row of each harmonic in a noise record whose every frequency is an odd harmonic of the LO."""
    rows = {}
    for row, frequency in enumerate(noise_frequency(record)):
        harmonic = round(frequency / flo)
        if harmonic % 2 == 0 or abs(frequency - harmonic * flo) > 1e-6 * flo:
            raise MeasureError(f"{record.path}: {frequency / 1e6:g} MHz is not an odd harmonic of the {flo / 1e6:g} MHz LO")
        if harmonic in rows:
            raise MeasureError(f"{record.path}: {harmonic} x LO appears twice")
        rows[harmonic] = row
    missing = [harmonic for harmonic in harmonics if harmonic not in rows]
    if missing:
        raise MeasureError(f"{record.path}: no noise at {', '.join(f'{harmonic} x LO' for harmonic in missing)}")
    return {harmonic: rows[harmonic] for harmonic in harmonics}


def probe_densities(record, names, rows):
    """Density of the given devices' noise at each harmonic's row, as the differential current
    i(vsip) - i(vsin) that gives the same output (A^2/Hz).

    The noise input is a 1 A probe from BBINL into BBIPL, which the sense sources would read
    as 2 A, so each density referred to the probe counts four times."""
    densities = {}
    for harmonic, row in rows.items():
        output = nonzero(record.real("onoise_spectrum")[row], f"output noise at {harmonic} x LO")
        referred = nonzero(record.real("inoise_spectrum")[row], f"input noise at {harmonic} x LO")
        total = sum(record.real(name)[row] ** 2 for name in names)
        densities[harmonic] = 4 * total * (referred / output) ** 2
    return densities


def noise_fold(record, flo, gc, ip_part, next_part, mixer_part=None, harmonics=FOLD_HARMONICS):
    """The IP's input-referred noise with the mixer running, folded from .noise at the LO's odd
    harmonics with phase 0 parked, and the next stage's, whose white noise current meets the
    running conversion gc (S) directly, in V/rtHz at the pins."""
    if not (gc > 0 and math.isfinite(gc)):
        raise MeasureError(f"conversion transconductance {gc} S is not positive")
    rows = harmonic_rows(record, flo, harmonics)
    parts = {"ip": ip_part, "next": next_part}
    devices = {label: device_totals(record, part) for label, part in parts.items()}
    for label, names in devices.items():
        if not names:
            raise MeasureError(f"{record.path}: no noise source matches '{parts[label]}'")
    shared = set(devices["ip"]) & set(devices["next"])
    if shared:
        raise MeasureError(f"{record.path}: {sorted(shared)[0]} is counted in both parts")

    ip = probe_densities(record, devices["ip"], rows)
    results = {"vn_ip_nv": 1e9 * math.sqrt(fold(ip)) / gc}

    # The next stage's white noise current is read at the fundamental.
    fundamental = min(rows)
    next_density = probe_densities(record, devices["next"], {fundamental: rows[fundamental]})[fundamental]
    results["vn_next_nv"] = 1e9 * math.sqrt(next_density) / gc

    if mixer_part is not None:
        mixer = [name for name in devices["ip"] if mixer_part in name]
        if not mixer:
            raise MeasureError(f"{record.path}: no noise source of the IP matches '{mixer_part}'")
        results["vn_mixer_nv"] = 1e9 * math.sqrt(fold(probe_densities(record, mixer, rows))) / gc
    for harmonic, density in ip.items():
        results[f"in_ip_h{harmonic}_pa"] = 1e12 * math.sqrt(density)
    return results


# command line

def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not value > 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' must be positive")
    return value


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' must be finite")
    return value


def band(text):
    name, _, tolerance = text.partition("=")
    try:
        value = float(tolerance)
    except ValueError:
        raise argparse.ArgumentTypeError(f"band '{text}' must be NAME=TOL") from None
    if not name or not value > 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"band '{text}' needs a name and a positive tolerance")
    return name.lower(), value


def parser():
    top = argparse.ArgumentParser(prog="measure.py", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    def record_end(command):
        source = command.add_mutually_exclusive_group(required=True)
        source.add_argument("--deck", help="the deck that wrote the record, for its .param record_end")
        source.add_argument("--record-end", type=positive, help="the deck's record_end, s")

    def spectrum(name, about, bias_required):
        command = commands.add_parser(name, help=about)
        command.add_argument("file")
        command.add_argument("--bias", required=bias_required, help="the run's bias record")
        record_end(command)
        command.add_argument("--window", type=positive, default=WINDOW_UNIT)
        command.add_argument("--rin", type=positive, default=100.0)
        command.add_argument("--blocker", type=positive, action="append", default=[], help="a CW blocker's frequency")
        command.add_argument("--blocker-dbm", type=finite, action="append", default=[],
                             help="the deck's level of a blocker at the pins in RIN, once for each --blocker")
        return command

    def two_tones(name, about, f1, f2, flo, window, bias_required):
        command = spectrum(name, about, bias_required)
        command.add_argument("--f1", type=positive, default=f1)
        command.add_argument("--f2", type=positive, default=f2)
        command.add_argument("--flo", type=positive, default=flo)
        command.add_argument("--pin-dbm", type=finite, required=True, help="the deck's level a tone at the pins in RIN")
        command.set_defaults(window=window)

    two_tones("twotone", "PIIP3 from a two-tone transient", 880e6, 920e6, 900e6, 100e-9, True)
    two_tones("closein", "PIIP3 from two tones on one side of the LO", 300.5e6, 300.7e6, 300e6, 10e-6, False)

    command = spectrum("conv", "conversion transconductance from a one-tone transient", True)
    command.add_argument("--frf", type=positive, default=920e6)
    command.add_argument("--flo", type=positive, default=900e6)
    command.add_argument("--pin-dbm", type=finite, required=True, help="the deck's level at the pins in RIN")
    command.add_argument("--noise", help="the same run's .noise record at the LO's odd harmonics, phase 0 parked")
    command.add_argument("--ip-part", default="xdut", help="devices of the IP in the noise record")
    command.add_argument("--next-part", default="xns", help="devices of the next stage in the noise record")
    command.add_argument("--mixer-part", default="xmixer", help="the mixer's devices among the IP's")

    command = commands.add_parser("bias", help="bias figures over the last window, and their drift")
    command.add_argument("file")
    record_end(command)

    command = commands.add_parser("dciip3", help="PIIP3 from a DC sweep of the differential input")
    command.add_argument("file")
    command.add_argument("--rin", type=positive, default=100.0)

    command = commands.add_parser("pm", help="phase margin from Tian's probe, one file per loop")
    command.add_argument("files", nargs="+")

    command = commands.add_parser("noise", help="input-referred noise at the pins, and one part's share")
    command.add_argument("file")
    command.add_argument("--gain", required=True)
    command.add_argument("--part", required=True)
    command.add_argument("--label", default="part")

    command = commands.add_parser("phases", help="baseband pins of each parked LO phase, and the input network's transfer")
    command.add_argument("files", nargs="+", help="AC records of phases 0 to 3, in that order")
    command.add_argument("--frf", type=positive, default=900e6, help="frequency of the pin check")
    command.add_argument("--fgate", type=positive, default=960e6, help="frequency of the gate transfer")

    command = commands.add_parser("settle", help="start-up settling time")
    command.add_argument("file")
    command.add_argument("--ramp-end", type=positive, default=1e-6)
    command.add_argument("--targets", required=True)
    command.add_argument("--band", type=band, action="append", required=True)
    command.add_argument("--hold", type=positive, default=2e-6)
    command.add_argument("--least", type=band, action="append", default=[])
    return top


def run(arguments):
    if arguments.command in ("twotone", "closein", "conv") and len(arguments.blocker) != len(arguments.blocker_dbm):
        raise MeasureError(f"{len(arguments.blocker)} --blocker and {len(arguments.blocker_dbm)} --blocker-dbm, "
                           "every blocker needs its level, in the same order")
    if arguments.command == "twotone":
        return twotone_files(arguments.file, arguments.bias, arguments.deck, arguments.f1, arguments.f2, arguments.flo,
                             arguments.pin_dbm, blockers=arguments.blocker, blocker_dbm=arguments.blocker_dbm,
                             window=arguments.window, rin=arguments.rin, record_end=arguments.record_end)
    if arguments.command in ("closein", "conv"):
        end = stated_record_end(arguments.deck, arguments.record_end)
        record = read_wrdata(arguments.file)
        bias = read_wrdata(arguments.bias) if arguments.bias else None
        options = {"record_end": end, "blockers": arguments.blocker, "blocker_dbm": arguments.blocker_dbm, "bias": bias}
        if arguments.command == "closein":
            return closein(record, arguments.f1, arguments.f2, arguments.flo, arguments.window, arguments.rin,
                           arguments.pin_dbm, **options)
        results = conv(record, arguments.frf, arguments.flo, arguments.window, arguments.rin, arguments.pin_dbm, **options)
        if arguments.noise:
            results.update(noise_fold(read_wrdata(arguments.noise), arguments.flo, 1e-3 * results["gc_ms"],
                                      arguments.ip_part.lower(), arguments.next_part.lower(), arguments.mixer_part.lower()))
        return results
    if arguments.command == "bias":
        end = stated_record_end(arguments.deck, arguments.record_end)
        return bias_figures(read_wrdata(arguments.file), end)
    if arguments.command == "dciip3":
        return dciip3(arguments.file, arguments.rin)
    if arguments.command == "pm":
        return pm(arguments.files)
    if arguments.command == "phases":
        return phases([read_wrdata(path) for path in arguments.files], arguments.frf, arguments.fgate)
    if arguments.command == "noise":
        return noise(read_wrdata(arguments.file), read_wrdata(arguments.gain), arguments.part.lower(), arguments.label)
    bands = dict(arguments.band)
    if len(bands) != len(arguments.band):
        raise MeasureError("a band name is given twice")
    record = read_wrdata(arguments.file)
    targets = read_wrdata(arguments.targets)
    return settle(record, targets, bands, arguments.ramp_end, arguments.hold, dict(arguments.least))


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        results = run(arguments)
    except MeasureError as error:
        print(f"measure.py {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
