"""Lock-in gain, offset and tone from the DC readings"""

import math
import os
import re
import sys
from pathlib import Path

READING = re.compile(r"^\s*(d\d+|amplitude|settled|early)\s*=\s*(.*?)\s*$")
BEAT = 200e3

# The tone bench settles for 4 us and then keeps two whole beat periods
BEAT_START = 4e-6

SOLUTION = "Initial Transient Solution"
RETRY = "reading_retry"
SUPPLY = "vdd"

# No node of a 1.8 V block sits more than a diode drop past a rail
RAIL_MARGIN = 0.5


class ReadingError(ValueError):
    pass


def parse(text, source="run.log"):
    """The readings dN (output, V) at each LO phase N, in degrees, and the input amplitude (V) in a
    bench's log."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip().startswith("reading_error"):
            raise ReadingError(f"{source}: line {number}: {line.strip()}")
        match = READING.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            values[name] = float(value)
        except ValueError:
            raise ReadingError(f"{source}: line {number}: {name} = {value!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise ReadingError(f"{source}: line {number}: {name} = {value} is not a finite number")
    phases(values, source)
    if "amplitude" not in values:
        raise ReadingError(f"{source}: no reading amplitude")
    return values


def phases(values, source="run.log"):
    """The LO phases of a reading, in degrees, which must be three or more, spaced equally from 0."""
    found = sorted(int(name[1:]) for name in values if name[0] == "d" and name[1:].isdigit())
    if len(found) < 3:
        raise ReadingError(f"{source}: no reading d0, d120, d240 (found {len(found)} phases)")
    expected = [round(360 * index / len(found)) for index in range(len(found))]
    if found != expected:
        raise ReadingError(f"{source}: phases {', '.join(map(str, found))} are not spaced equally from 0")
    return found


def solutions(text, source="run.log"):
    """Refuse a run whose initial transient solution puts any node beyond the rails.

    Returns the number of solutions checked, leaving out those that the reading retried. Gmin or
    source stepping can settle on a root where the xhigh_po body's voltage coefficient turns its
    resistance negative, kilovolts from the rails, and the run then goes on without an error.
    """
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == SOLUTION]
    count = 0
    for start, end in zip(starts, [*starts[1:], len(lines)]):

        # Skip a solution that the reading rejected and ran again
        if any(line.strip().startswith(RETRY) for line in lines[start:end]):
            continue
        count += 1
        nodes, index = {}, start + 1
        while index < len(lines) and not lines[index].strip().startswith("----"):
            index += 1
        index += 1
        while index < len(lines) and not lines[index].strip().startswith("----"):
            index += 1
        for index in range(index + 1, len(lines)):
            words = lines[index].split()
            if not words:
                break
            if len(words) != 2:
                raise ReadingError(f"{source}: line {index + 1} of a solution does not parse ({lines[index].strip()!r})")
            try:
                value = float(words[1])
            except ValueError:
                raise ReadingError(f"{source}: line {index + 1} of a solution does not parse "
                                   f"({lines[index].strip()!r})") from None
            if "#" not in words[0]:
                nodes[words[0]] = value
        if SUPPLY not in nodes:
            raise ReadingError(f"{source}: the solution at line {start + 1} has no node {SUPPLY}")
        low, high = -RAIL_MARGIN, nodes[SUPPLY] + RAIL_MARGIN
        for name, value in nodes.items():
            if not low <= value <= high:
                raise ReadingError(f"{source}: the solution at line {start + 1} puts {name} at {value:g} V, "
                                   f"outside {low:g} to {high:g} V")
    if not count:
        raise ReadingError(f"{source}: no {SOLUTION.lower()}")
    return count


def settled(values, result):
    """The settled output's difference from the fast reading at phase 0, and its drift over the last
    40 us, both in mV referred to the input through the sample's gain."""
    missing = [name for name in ("settled", "early") if name not in values]
    if missing:
        raise ReadingError(f"no reading {', '.join(missing)}")
    gain = result["conv_gain"]
    return {"difference_mv": (values["settled"] - values["d0"]) / gain * 1e3,
            "drift_mv": (values["settled"] - values["early"]) / gain * 1e3}


def demodulate(values):
    """Gain, offset referred through that gain (mV) and phase (degrees) of one sample's readings.

    The readings at N equally spaced LO phases average to the offset, and their first Fourier
    coefficient gives I and Q, which for 0, 90, 180 and 270 degrees are (D0 - D180)/2 and
    (D90 - D270)/2.
    """
    angles = phases(values, "the readings")
    count = len(angles)
    in_phase = 2 / count * sum(values[f"d{phase}"] * math.cos(math.radians(phase)) for phase in angles)
    quadrature = 2 / count * sum(values[f"d{phase}"] * math.sin(math.radians(phase)) for phase in angles)
    amplitude = values.get("amplitude")
    if amplitude is None:
        raise ReadingError("no reading amplitude")
    if amplitude <= 0:
        raise ReadingError(f"the input amplitude reads {amplitude:g} V, not positive")
    magnitude = math.hypot(in_phase, quadrature)
    if magnitude <= 0:
        raise ReadingError("the readings give no gain")
    gain = magnitude / amplitude
    offset = sum(values[f"d{phase}"] for phase in angles) / count
    return {"conv_gain": gain, "offset_mv": offset / gain * 1e3, "output_v": magnitude,
            "phase_deg": math.degrees(math.atan2(quadrature, in_phase))}


def beat(path, start=0.0, frequency=BEAT):
    """Amplitude of the beat in a two-column waveform file, fitted by least squares with a drift.

    The fit takes a constant, a straight line, and the beat's cosine and sine, and the samples
    must span whole beat periods.
    """
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReadingError(f"{path}: {error.strerror.lower()}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise ReadingError(f"{path}: line {number} does not parse ({line.strip()!r})") from None
        if time >= start:
            rows.append((time, value))
    if len(rows) < 8:
        raise ReadingError(f"{path}: {len(rows)} samples are too few for a fit")
    start, stop = rows[0][0], rows[-1][0]
    periods = (stop - start) * frequency
    if periods < 1 or abs(periods - round(periods)) > 0.01:
        raise ReadingError(f"{path}: the samples span {periods:.3f} beat periods, not a whole number")

    # Solve the normal equations of the four-term fit
    omega = 2 * math.pi * frequency
    middle = (start + stop) / 2
    basis = [lambda t: 1.0, lambda t: t - middle, lambda t: math.cos(omega * t), lambda t: math.sin(omega * t)]
    matrix = [[0.0] * 5 for _ in range(4)]
    for time, value in rows:
        terms = [function(time) for function in basis]
        for row in range(4):
            for column in range(4):
                matrix[row][column] += terms[row] * terms[column]
            matrix[row][4] += terms[row] * value
    solution = _solve(matrix)
    return math.hypot(solution[2], solution[3])


def _solve(matrix):
    """Gauss-Jordan elimination with partial pivoting on an augmented square system."""
    size = len(matrix)
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise ReadingError("the beat fit is singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [left - factor * right for left, right in zip(matrix[row], matrix[column])]
    return [matrix[row][size] / matrix[row][row] for row in range(size)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("gain", "offset", "tone"):
        print("lockin: give gain, offset or tone, and optionally the log (default $SIGNOFF_DIR/run.log)",
              file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = Path(argv[1]) if len(argv) > 1 else folder / "run.log"
    try:
        text = log.read_text()
        solutions(text, str(log))
        values = parse(text, str(log))
        result = demodulate(values)
        if argv[0] == "tone":
            amplitude = beat(log.parent / "beat.txt", start=BEAT_START)
            result["beat_v"] = amplitude
            result["reject_db"] = 20 * math.log10(result["output_v"] / amplitude)
    except OSError as error:
        print(f"lockin: {log}: {error.strerror.lower()}", file=sys.stderr)
        return 1
    except ReadingError as error:
        print(f"lockin: {error}", file=sys.stderr)
        return 1

    # Print every figure, one name = value a line
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
