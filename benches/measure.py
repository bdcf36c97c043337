# ------------------------------------------------------------------
# measure.py    Held output, rejection, supply and power figures
# ------------------------------------------------------------------

import os
import sys

import numpy as np

WINDOW_CYCLES  = 32
HOLD_CYCLES    = 8
FRAME_CYCLES   = 80
AVERAGE_CYCLES = 1
MINIMUM_ROWS   = 10

PHASES = ("000", "045", "090", "135")
PRE_LAYOUT_PHASE = "090"
SELS   = (0, 1, 2, 3)

CROSSING_LOS     = (5e7, 2.5e9)
CROSSING_RIPPLES = ("ripple_000.dat", "ripple_090.dat")
OPENING_CYCLES   = 2

RIPPLE_PHASES      = ("000", "090")
RIPPLE_FREQUENCIES = (1e6, 1e7, 5e7, 2e8, 1e9, 2e9, 2.39e9, 2.4e9)
SUPPLY_LO_RIPPLE   = 2.398e9
SWEEP_LOS          = (5e7, 2.5e8, 5e8, 1e9, 1.5e9, 2e9, 2.5e9)

P1DB_FIRST     = (-20.0, -12.0)
P1DB_STEP      = 4.0
P1DB_LAST      = 0.0
COMPRESSION_DB = -1.0


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------

def read_record(path, columns):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: file is missing")
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    header = lines[0]
    for name in columns:
        if name not in header:
            raise MeasurementError(f"{path}: column {name} is missing")

    rows = lines[1:]
    if len(rows) < MINIMUM_ROWS:
        raise MeasurementError(f"{path}: record is too short ({len(rows)} rows)")
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")

    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in enumerate(rows, start=2):
            try:
                [float(field) for field in fields]
            except ValueError:
                raise MeasurementError(f"{path}: line {number} is not numeric") from None
        raise
    if not np.all(np.isfinite(table)):
        number = 2 + int(np.nonzero(~np.all(np.isfinite(table), axis=1))[0][0])
        raise MeasurementError(f"{path}: line {number} holds NaN or infinity")

    record = {name: table[:, header.index(name)] for name in columns}
    if not np.all(np.diff(record["time"]) > 0):
        raise MeasurementError(f"{path}: time is not increasing")
    return record


# ------------------------------------------------------------------
# Edges and averages
# ------------------------------------------------------------------

def crossings(time, signal, rising):
    high = np.max(signal)
    if not high > 0:
        return np.array([])
    level = 0.5 * high
    before, after = signal[:-1], signal[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before >= level) & (after < level))[0]
    fraction = (level - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def interval_mean(time, signal, start, stop):
    if start < time[0] or stop > time[-1] or not stop > start:
        raise MeasurementError(f"interval {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    area = np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)
    return area / (stop - start)


def clock_period(record):
    edges = crossings(record["time"], record["clk"], rising=True)
    if len(edges) < 2:
        raise MeasurementError("clk has fewer than two rising edges")
    return float(np.median(np.diff(edges)))


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def held_value(record, column):
    period = clock_period(record)
    falls = crossings(record["time"], record["rstn"], rising=False)
    rises = crossings(record["time"], record["rstn"], rising=True)
    if len(falls) == 0:
        raise MeasurementError("rstn has no falling edge")

    last_fall = falls[-1]
    earlier = rises[rises < last_fall]
    if len(earlier) == 0:
        raise MeasurementError("rstn has no rising edge before its last falling edge")
    if last_fall - earlier[-1] < (WINDOW_CYCLES + AVERAGE_CYCLES) * period:
        raise MeasurementError("record holds no complete window and hold")

    start = last_fall - AVERAGE_CYCLES * period
    return float(interval_mean(record["time"], record[column], start, last_fall))


def window_start(record):
    """First rising clock edge after rst_n rises, where the reset switches open."""
    rises = crossings(record["time"], record["rstn"], rising=True)
    if len(rises) == 0:
        raise MeasurementError("rstn has no rising edge")
    edges = crossings(record["time"], record["clk"], rising=True)
    later = edges[edges > rises[0]]
    if len(later) == 0:
        raise MeasurementError("clk has no rising edge after rstn rises")
    return float(later[0])


def start_distance(record):
    """Largest distance of either load from VDD as the window opens."""
    at = window_start(record)
    return float(max(abs(np.interp(at, record["time"], record[column])) for column in ("below_p", "below_n")))


def window_span(record, first, cycles):
    """Start and end of cycles clock periods from the window's cycle first (0 is the opening edge)."""
    period = clock_period(record)
    start = window_start(record) + first * period
    stop = start + cycles * period
    if stop > record["time"][-1]:
        raise MeasurementError(f"record ends before window cycle {first + cycles}")
    return start, stop


def smallest_over(record, columns, start, stop):
    time = record["time"]
    inside = (time > start) & (time < stop)
    lowest = []
    for column in columns:
        ends = np.interp([start, stop], time, record[column])
        lowest.append(min(float(np.min(ends)), float(np.min(record[column][inside], initial=np.inf))))
    return min(lowest)


def pair_margins(record):
    """Smallest saturation margin of either pair device over the window's first and last two cycles."""
    opening = window_span(record, 0, OPENING_CYCLES)
    end = window_span(record, WINDOW_CYCLES - OPENING_CYCLES, OPENING_CYCLES)
    return (smallest_over(record, PAIR_COLUMNS, *opening), smallest_over(record, PAIR_COLUMNS, *end))


def largest_output(held_cases):
    if len(held_cases) == 0:
        raise MeasurementError("no case to take the largest output of")
    return float(np.max(np.abs(np.asarray(held_cases, dtype=float))))


def smallest_output(held_cases):
    if len(held_cases) == 0:
        raise MeasurementError("no case to take the smallest output of")
    return float(np.min(np.abs(np.asarray(held_cases, dtype=float))))


def mode_error(outputs):
    """Largest departure of a sel's held output from that of sel 0, in percent, with its sign.

    outputs maps sel to held output. A sel whose output has the opposite
    sign to that of sel 0 departs by more than 100%.
    """
    if 0 not in outputs:
        raise MeasurementError("mode error needs the output of sel 0")
    others = [sel for sel in sorted(outputs) if sel != 0]
    if not others:
        raise MeasurementError("mode error needs a sel other than 0")
    reference = outputs[0]
    if reference == 0:
        raise MeasurementError("the output of sel 0 is zero")
    errors = [100 * (outputs[sel] / reference - 1) for sel in others]
    return float(max(errors, key=abs))


def rejection_db(on, off):
    if not (on > 0 and off > 0):
        raise MeasurementError(f"rejection needs positive outputs (on {on:.4g}, off {off:.4g})")
    return float(20 * np.log10(on / off))


def supply_figure(held_ripple_000, held_ripple_090, held_quiet):
    return float(np.hypot(held_ripple_000 - held_quiet, held_ripple_090 - held_quiet))


def frame_power(record):
    period = clock_period(record)
    time = record["time"]
    power = record["vsupply"] * record["isupply"]

    # Prefer the falling edges, then fall back to the rising ones when the
    # record starts inside a reset.
    for rising in (False, True):
        edges = crossings(time, record["rstn"], rising)
        spans = np.diff(edges)
        whole = np.nonzero(np.abs(spans - FRAME_CYCLES * period) < 0.5 * period)[0]
        if len(whole):
            start = edges[whole[-1]]
            stop = edges[whole[-1] + 1]
            return float(interval_mean(time, power, start, stop))
    raise MeasurementError("record holds no complete 80-cycle frame")


def compression_point(points):
    """Input power where the gain has fallen 1 dB from that of the weakest input.

    points are (input dBm, held output over input amplitude). Returns the
    power found between two points, or the strongest input and True where
    the gain never falls 1 dB, which makes it a lower bound.
    """
    if len(points) < 2:
        raise MeasurementError("compression needs at least two input powers")
    points = sorted(points)
    powers = np.array([power for power, _ in points])
    gains = np.array([gain for _, gain in points])
    if len(set(powers)) != len(powers):
        raise MeasurementError("compression points repeat an input power")
    if not np.all(gains > 0):
        raise MeasurementError("compression needs positive gains")

    deficit = 20 * np.log10(gains / gains[0])
    for index in range(1, len(points)):
        if deficit[index] <= COMPRESSION_DB:
            before, after = deficit[index - 1], deficit[index]
            share = (COMPRESSION_DB - before) / (after - before)
            return float(powers[index - 1] + share * (powers[index] - powers[index - 1])), False
    return float(powers[-1]), True


def open_circuit_amplitude(dbm):
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

SIGNAL_COLUMNS = ("time", "vif", "vload", "rstn", "clk", "below_p", "below_n")
SUPPLY_COLUMNS = ("time", "vsupply", "isupply", "rstn", "clk")
PAIR_COLUMNS   = ("margin_m1", "margin_m2")
SPLIT_COLUMNS  = ("time", "pair_p", "pair_n")


def load(folder, name, columns):
    path = os.path.join(folder, name)
    return path, read_record(path, columns)


def measured(folder, name, figure, columns=SIGNAL_COLUMNS):
    path, record = load(folder, name, columns)
    try:
        return figure(record)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def held(folder, name, column):
    return measured(folder, name, lambda record: held_value(record, column))


def start(folder, names):
    return max(measured(folder, name, start_distance) for name in names)


def phase_names(prefix):
    return [f"{prefix}_{phase}.dat" for phase in PHASES]


def phase_outputs(folder, prefix, column):
    return largest_output([held(folder, name, column) for name in phase_names(prefix)])


def selections(text=None):
    """The sels a modes run covers: BHANU_SELS (for example "0,3"), else all four."""
    if text is None:
        text = os.environ.get("BHANU_SELS", ",".join(str(sel) for sel in SELS))
    try:
        sels = [int(field) for field in text.split(",")]
    except ValueError:
        raise MeasurementError(f"sel list '{text}' is not a list of integers") from None
    if len(set(sels)) != len(sels) or not set(sels) <= set(SELS):
        raise MeasurementError(f"sel list '{text}' repeats a sel or holds one outside 0 to 3")
    if 0 not in sels or len(sels) < 2:
        raise MeasurementError(f"sel list '{text}' needs sel 0 and at least one other")
    return tuple(sorted(sels))


def mode_name(sel):
    return f"sel{sel}.dat"


def crossing_name(lo):
    return f"on_{lo / 1e6:g}mhz.dat"


def frequencies(variable, allowed, text=None):
    """The frequencies of a sweep: those listed in variable (Hz, for example "5e7,2.4e9"), else all allowed."""
    if text is None:
        text = os.environ.get(variable)
        if text is None:
            return tuple(allowed)
    try:
        chosen = [float(field) for field in text.split(",")]
    except ValueError:
        raise MeasurementError(f"{variable} '{text}' is not a list of frequencies in Hz") from None
    if len(set(chosen)) != len(chosen) or not set(chosen) <= set(allowed):
        listed = ", ".join(f"{frequency:g}" for frequency in allowed)
        raise MeasurementError(f"{variable} '{text}' repeats a frequency or holds one outside {listed}")
    return tuple(frequency for frequency in allowed if frequency in chosen)


def ripple_frequencies(text=None):
    return frequencies("BHANU_RIPPLES", RIPPLE_FREQUENCIES, text)


def sweep_los(text=None):
    return frequencies("BHANU_LOS", SWEEP_LOS, text)


def frequency_label(frequency):
    return f"{frequency / 1e6:g}mhz"


def ripple_name(frequency, phase):
    return f"ripple_{frequency_label(frequency)}_{phase}.dat"


def lo_prefix(lo):
    return f"on_{frequency_label(lo)}"


def p1db_name(dbm):
    return f"p1db_{'m' if dbm < 0 else 'p'}{abs(dbm):g}.dat"


def p1db_gain(folder, dbm):
    return abs(held(folder, p1db_name(dbm), "vif")) / open_circuit_amplitude(dbm)


def p1db_deficit(folder, dbm):
    """Gain at dbm against the weakest input's, in dB (negative when compressed)."""
    return 20 * np.log10(p1db_gain(folder, dbm) / p1db_gain(folder, P1DB_FIRST[0]))


def p1db_powers(folder):
    """Input powers of the compression search, in the order run, and the next one to run or None.

    After the first two, a step down where the second has fallen 1 dB, and
    otherwise steps up until the gain has fallen 1 dB or P1DB_LAST is run.
    Each decision reads the runs before it, so a missing one fails.
    """
    def run(dbm):
        return os.path.isfile(os.path.join(folder, p1db_name(dbm)))

    weak, strong = P1DB_FIRST
    powers = [weak, strong]
    if p1db_deficit(folder, strong) <= COMPRESSION_DB:
        lower = strong - P1DB_STEP
        return (powers + [lower], None) if run(lower) else (powers, lower)
    while powers[-1] < P1DB_LAST:
        higher = powers[-1] + P1DB_STEP
        if not run(higher):
            return powers, higher
        powers.append(higher)
        if p1db_deficit(folder, higher) <= COMPRESSION_DB:
            break
    return powers, None


def p1db_next(folder):
    """The next input power that the search must run, or None once it is done."""
    return p1db_powers(folder)[1]


def tone_bench(folder):
    on = phase_outputs(folder, "on", "vif")
    off = phase_outputs(folder, "off", "vif")
    return [
        ("on_mv",        1e3 * on),
        ("off_mv",       1e3 * off),
        ("rejection_db", rejection_db(on, off)),
        ("on_load_mv",   1e3 * phase_outputs(folder, "on", "vload")),
        ("start_mv",     1e3 * start(folder, phase_names("on") + phase_names("off"))),
    ]


def band_bench(folder):
    return [
        ("on_mv",      1e3 * phase_outputs(folder, "on", "vif")),
        ("on_load_mv", 1e3 * phase_outputs(folder, "on", "vload")),
        ("start_mv",   1e3 * start(folder, phase_names("on"))),
    ]


def band_pre_layout_bench(folder):
    name = f"on_{PRE_LAYOUT_PHASE}.dat"
    return [
        ("on_mv",      1e3 * abs(held(folder, name, "vif"))),
        ("on_load_mv", 1e3 * abs(held(folder, name, "vload"))),
        ("start_mv",   1e3 * start(folder, [name])),
    ]


def zero_bench(folder):
    names = ("quiet.dat", "ripple_000.dat", "ripple_090.dat")
    quiet, ripple_000, ripple_090 = (held(folder, name, "vif") for name in names)
    return [
        ("offset_mv", 1e3 * quiet),
        ("psr_mv",    1e3 * supply_figure(ripple_000, ripple_090, quiet)),
        ("start_mv",  1e3 * start(folder, names)),
    ]


def frame_bench(folder):
    return [
        ("power_mw", 1e3 * measured(folder, "frame.dat", frame_power, SUPPLY_COLUMNS)),
        ("held_mv",  1e3 * held(folder, "frame.dat", "vif")),
        ("start_mv", 1e3 * start(folder, ["frame.dat"])),
    ]


def p1db_bench(folder):
    powers, following = p1db_powers(folder)
    if following is not None:
        raise MeasurementError(f"{folder}: the compression search has not run {p1db_name(following)}")
    point, bounded = compression_point([(dbm, p1db_gain(folder, dbm)) for dbm in powers])
    return [
        ("input_dbm",   point),
        ("lower_bound", float(bounded)),
        ("start_mv",    1e3 * start(folder, [p1db_name(dbm) for dbm in powers])),
    ]


def modes_bench(folder):
    sels = selections()
    outputs = {sel: held(folder, mode_name(sel), "vif") for sel in sels}
    figures = [(f"sel{sel}_mv", 1e3 * outputs[sel]) for sel in sels]
    return figures + [
        ("error_pct",   mode_error(outputs)),
        ("smallest_mv", 1e3 * smallest_output(list(outputs.values()))),
        ("start_mv",    1e3 * start(folder, [mode_name(sel) for sel in sels])),
    ]


def crossing_bench(folder):
    names = [crossing_name(lo) for lo in CROSSING_LOS]
    figures = [(name.removesuffix(".dat") + "_mv", 1e3 * abs(held(folder, name, "vif"))) for name in names]
    quiet = held(folder, "quiet.dat", "vif")
    ripple_000, ripple_090 = (held(folder, name, "vif") for name in CROSSING_RIPPLES)
    every = names + ["quiet.dat"] + list(CROSSING_RIPPLES)
    margins = [measured(folder, name, pair_margins, ("time", "rstn", "clk") + PAIR_COLUMNS) for name in every]
    return figures + [
        ("offset_mv",           1e3 * quiet),
        ("psr_mv",              1e3 * supply_figure(ripple_000, ripple_090, quiet)),
        ("pair_opening_margin", min(opening for opening, _ in margins)),
        ("pair_end_margin",     min(end for _, end in margins)),
        ("start_mv",            1e3 * start(folder, every)),
    ]


def ripple_bench(folder):
    quiet = held(folder, "quiet.dat", "vif")
    figures = [("offset_mv", 1e3 * quiet)]
    for frequency in ripple_frequencies():
        ripple_000, ripple_090 = (held(folder, ripple_name(frequency, phase), "vif") for phase in RIPPLE_PHASES)
        figures.append((f"psr_mv_{frequency_label(frequency)}", 1e3 * supply_figure(ripple_000, ripple_090, quiet)))
    return figures


def lo_bench(folder):
    return [(f"on_mv_{frequency_label(lo)}", 1e3 * phase_outputs(folder, lo_prefix(lo), "vif")) for lo in sweep_los()]


def start_split(record):
    """Fold-node difference at the operating point, the record's first row."""
    if record["time"][0] != 0:
        raise MeasurementError(f"record starts at {record['time'][0]:.4g} s, not at the operating point")
    return float(record["pair_p"][0] - record["pair_n"][0])


def supply_lo_names():
    return ["quiet.dat"] + [ripple_name(SUPPLY_LO_RIPPLE, phase) for phase in RIPPLE_PHASES]


def supply_lo_bench(folder):
    names = supply_lo_names()
    quiet, ripple_000, ripple_090 = (held(folder, name, "vif") for name in names)
    return [
        ("offset_mv",     1e3 * quiet),
        ("psr_lo_mv",     1e3 * supply_figure(ripple_000, ripple_090, quiet)),
        ("pair_split_mv", 1e3 * measured(folder, "quiet.dat", start_split, SPLIT_COLUMNS)),
        ("start_mv",      1e3 * start(folder, names)),
    ]


BENCHES = {
    "tone":     tone_bench,
    "band":     band_bench,
    "band_pre_layout": band_pre_layout_bench,
    "zero":     zero_bench,
    "frame":    frame_bench,
    "p1db":     p1db_bench,
    "modes":    modes_bench,
    "crossing": crossing_bench,
    "ripple":   ripple_bench,
    "lo":       lo_bench,
    "supply_lo": supply_lo_bench,
}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: python3 -m benches.measure {{{','.join(BENCHES)}}} [FOLDER]",
              file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", ".")

    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasurementError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        if not np.isfinite(value):
            print(f"measure: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
