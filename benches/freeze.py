"""Decision time of the freeze block bench, from the above_level waves that its deck writes."""
import math
import os
import sys

# Level schedule of the deck's second run: the hold edge S, then a level launched 0.22 ns
# after every fourth clock edge and read at the next one. 1 means below the threshold.
CLOCK = 5e-9
COMPARE_CYCLES = 4
HOLD_EDGE = 22.5e-9
READ_STEP = COMPARE_CYCLES * CLOCK
FIRST_READ = HOLD_EDGE + READ_STEP
LAUNCH_DELAY = 0.22e-9
EXPECTED = (1, 0, 1, 1, 0, 0, 0, 1, 1, 0, 1, 1, 0, 1)

def schedule():
    """(launch, read, expected) for each read of the second run."""
    rows = []
    for index, expected in enumerate(EXPECTED):
        read = FIRST_READ + index * READ_STEP
        launch = HOLD_EDGE if index == 0 else read - READ_STEP + LAUNCH_DELAY
        rows.append((launch, read, expected))
    return rows


def read_waves(path):
    """Time and the two above_level outputs, with the supply, from wrdata with names."""
    times, first, second, supply = [], [], [], []
    with open(path) as data:
        header = data.readline().split()
        if len(header) != 4:
            raise ValueError(f"{path}: expected four named columns, got {header}")
        for number, line in enumerate(data, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: expected four columns")
            values = [float(field) for field in fields]
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: not a finite number")
            if times and values[0] < times[-1]:
                raise ValueError(f"{path}:{number}: time runs backwards")
            times.append(values[0])
            first.append(values[1])
            second.append(values[2])
            supply.append(values[3])
    if len(times) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    return times, first, second, supply


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise ValueError(f"{when} s lies outside the run ({times[0]} to {times[-1]} s)")
    for index in range(1, len(times)):
        if times[index] >= when:
            left = index - 1
            span = times[index] - times[left]
            share = 0.0 if span == 0 else (when - times[left]) / span
            return values[left] + share * (values[index] - values[left])
    return values[-1]


def settle_time(times, values, half, launch, read, expected):
    """Time from launch to the last crossing into the expected level before read, 0 where the
    output already holds it, None where it reads wrong at read."""
    if (value_at(times, values, read) > half) != bool(expected):
        return None
    last_wrong = None
    for index, when in enumerate(times):
        if when < launch:
            continue
        if when > read:
            break
        if (values[index] > half) != bool(expected):
            last_wrong = index
    if last_wrong is None:
        return 0.0
    right = last_wrong + 1
    share = (half - values[last_wrong]) / (values[right] - values[last_wrong])
    crossing = times[last_wrong] + share * (times[right] - times[last_wrong])
    return max(crossing - launch, 0.0)


def decisions(times, outputs, supply, rows=None):
    """Return (slowest settle in ns over the reads that come out right, count of wrong reads)."""
    rows = schedule() if rows is None else rows
    slowest, wrong = 0.0, 0
    for launch, read, expected in rows:
        half = value_at(times, supply, read) / 2
        for values in outputs:
            settle = settle_time(times, values, half, launch, read, expected)
            if settle is None:
                wrong += 1
            else:
                slowest = max(slowest, settle)
    return slowest * 1e9, wrong


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    times, first, second, supply = read_waves(os.path.join(folder, "decisions.dat"))
    decide_ns, wrong = decisions(times, (first, second), supply)
    print(f"decide_ns = {decide_ns:.4f}")
    print(f"decisions_wrong = {wrong}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, KeyError, ValueError) as error:
        print(f"freeze: {error}", file=sys.stderr)
        sys.exit(1)
