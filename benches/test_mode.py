import os
import sys

STROBE_THRESHOLD = 0.5   # V, the tester's strobe is a core-supply signal
BASELINE_LEAD = 1e-6     # s, baseline taken this long before each step


class ReadoutError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file with a header line, by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise ReadoutError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise ReadoutError(f"{path} holds no waveform")
    names = lines[0]
    columns = {name: [] for name in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise ReadoutError(f"line has {len(row)} columns, header has {len(names)}: {' '.join(row)}")
        for name, text in zip(names, row):
            try:
                columns[name].append(float(text))
            except ValueError:
                raise ReadoutError(f"not a number: {text}")
    return columns


def column(columns, name):
    if name not in columns:
        raise ReadoutError(f"no column {name}")
    return columns[name]


def value_at(times, values, when):
    for index, time in enumerate(times):
        if time >= when:
            if index == 0 or time == times[index - 1]:
                return values[index]
            share = (when - times[index - 1]) / (time - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise ReadoutError(f"time {when} is past the end of the waveform")


def strobes(times, strobe):
    """(first, last) sample indices of each interval where the strobe is high."""
    intervals = []
    first = None
    for index, level in enumerate(strobe):
        if level > STROBE_THRESHOLD and first is None:
            first = index
        elif level <= STROBE_THRESHOLD and first is not None:
            intervals.append((first, index - 1))
            first = None
    if first is not None:
        raise ReadoutError("waveform ends while the strobe is high")
    return intervals


def mean(values, first, last):
    return sum(values[first:last + 1]) / (last - first + 1)


def fit_line(charges, levels):
    """Least-squares slope and intercept."""
    count = len(charges)
    if len(set(charges)) < 2:
        raise ReadoutError("a line needs at least two different charges")
    charge_mean = sum(charges) / count
    level_mean = sum(levels) / count
    spread = sum((charge - charge_mean) ** 2 for charge in charges)
    slope = sum((charge - charge_mean) * (level - level_mean) for charge, level in zip(charges, levels)) / spread
    return slope, level_mean - slope * charge_mean


def analyse(columns, first_step, gap, charges):
    times = column(columns, "time")
    out = column(columns, "v(out)")
    atest = column(columns, "v(atest)")
    strobe = column(columns, "v(strobe)")
    cell = column(columns, "v(cell)")

    intervals = strobes(times, strobe)
    if len(intervals) != len(charges):
        raise ReadoutError(f"{len(intervals)} readouts for {len(charges)} steps")

    levels = []
    atest_error = 0.0
    cell_b_reads = 0
    for index, (first, last) in enumerate(intervals):
        baseline = value_at(times, out, first_step + index * gap - BASELINE_LEAD)
        if times[first] < first_step + index * gap:
            raise ReadoutError(f"readout {index + 1} comes before its step")
        levels.append((mean(out, first, last) - baseline) * 1000.0)
        atest_error = max(atest_error, abs(mean(atest, first, last) - mean(out, first, last)) * 1000.0)
        if mean(cell, first, last) > STROBE_THRESHOLD:
            cell_b_reads += 1

    slope, intercept = fit_line(charges, levels)
    if slope <= 0:
        raise ReadoutError(f"fitted slope {slope:.3f} mV/fC is not positive")
    full_scale = slope * max(charges) + intercept
    if full_scale <= 0:
        raise ReadoutError(f"fitted full scale {full_scale:.3f} mV is not positive")
    deviation = max(abs(level - (slope * charge + intercept)) for charge, level in zip(charges, levels))
    return {
        "levels": levels,
        "gain_mv_per_fc": slope,
        "nonlinearity_pct_fs": 100.0 * deviation / full_scale,
        "atest_error_mv": atest_error,
        "cell_b_reads": cell_b_reads,
    }


def main(arguments):
    if len(arguments) < 5:
        raise ReadoutError("usage: test_mode.py FILE FIRST_STEP_TIME GAP Q1 Q2 [Q3 ...]")
    path = arguments[0]
    if "SIGNOFF_DIR" in os.environ and not os.path.isabs(path):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        first_step, gap, *charges = [float(text) for text in arguments[1:]]
    except ValueError as error:
        raise ReadoutError(str(error))
    result = analyse(read_table(path), first_step, gap, charges)
    for index, level in enumerate(result["levels"], 1):
        print(f"readout_{index}_mv = {level:.2f}")
    print(f"readouts = {len(result['levels'])}")
    for name in ("gain_mv_per_fc", "nonlinearity_pct_fs", "atest_error_mv"):
        print(f"{name} = {result[name]:.4f}")
    print(f"cell_b_reads = {result['cell_b_reads']}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReadoutError as error:
        print(f"test_mode: {error}", file=sys.stderr)
        sys.exit(1)
