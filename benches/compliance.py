"""Output compliance from the compliance deck's gain sweep (load voltage, small-signal DC gain)."""
import math
import os
import sys

CENTRE_V = 0.55
TOLERANCE_DB = 0.1


def read_sweep(path):
    volts, gains = [], []
    with open(path) as data:
        for number, line in enumerate(data, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected load voltage and gain, got {line.strip()!r}")
            volt, gain = (float(field) for field in fields)
            if not (math.isfinite(volt) and math.isfinite(gain)):
                raise ValueError(f"{path}:{number}: not a finite number")
            if volts and volt <= volts[-1]:
                raise ValueError(f"{path}:{number}: load voltage does not rise")
            volts.append(volt)
            gains.append(gain)
    if len(volts) < 2:
        raise ValueError(f"{path}: fewer than two sweep points")
    return volts, gains


def gain_at(volts, gains, volt):
    if not volts[0] <= volt <= volts[-1]:
        raise ValueError(f"{volt} V lies outside the sweep ({volts[0]} to {volts[-1]} V)")
    for index in range(1, len(volts)):
        if volts[index] >= volt:
            left, right = index - 1, index
            share = (volt - volts[left]) / (volts[right] - volts[left])
            return gains[left] + share * (gains[right] - gains[left])
    return gains[-1]


def band_edge(points, low_gain, high_gain):
    """Walk points outward from the centre; return the voltage where the gain leaves
    the band, interpolated, or the last point's voltage if it never does."""
    for (inner_v, inner_g), (outer_v, outer_g) in zip(points, points[1:]):
        if low_gain <= outer_g <= high_gain:
            continue
        limit = high_gain if outer_g > high_gain else low_gain
        share = (limit - inner_g) / (outer_g - inner_g)
        return inner_v + share * (outer_v - inner_v)
    return points[-1][0]


def compliance(volts, gains, centre=CENTRE_V, tolerance_db=TOLERANCE_DB):
    """Return (low_v, high_v, gain_db_centre) for the load range around centre in which
    the gain stays within tolerance_db of its value at centre."""
    centre_gain = gain_at(volts, gains, centre)
    if centre_gain == 0:
        raise ValueError("zero gain at the centre")
    bounds = sorted(centre_gain * 10 ** (sign * tolerance_db / 20) for sign in (-1, 1))
    below = [(centre, centre_gain)] + [(v, g) for v, g in reversed(list(zip(volts, gains))) if v < centre]
    above = [(centre, centre_gain)] + [(v, g) for v, g in zip(volts, gains) if v > centre]
    low_v = band_edge(below, *bounds)
    high_v = band_edge(above, *bounds)

    # An inverted gain is a polarity fault, so it must not read as a small one.
    gain_db = 20 * math.log10(abs(centre_gain)) + 100 * (centre_gain < 0)
    return low_v, high_v, gain_db


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "compliance.dat")
    volts, gains = read_sweep(path)
    low_v, high_v, gain_db = compliance(volts, gains)
    print(f"low_v = {low_v:.4f}")
    print(f"high_v = {high_v:.4f}")
    print(f"gain_db_055 = {gain_db:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, KeyError, ValueError) as error:
        print(f"compliance: {error}", file=sys.stderr)
        sys.exit(1)
