"""ngspice runs and the measurements shared by the Banmira model and its tests."""

import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


# lines of an ngspice log that make its results worthless
ERROR_LINE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|timestep too small|no such command|is not a valid .* line, ignored|"
    r"^Undefined parameter|Unable to open input file|Unable to find definition|"
    r"^Too (few|many) parameters for subcircuit|iteration limit reached|failed!$",
    re.MULTILINE)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def check_log(text, name):
    if not text.strip():
        raise SimulationError(f"{name}: empty ngspice log")
    found = ERROR_LINE.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise SimulationError(f"{name}: {line.strip()}")


def run_ngspice(deck, folder, name):
    """Run one deck in batch mode in folder and return its log. Any error raises."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}")
    check_log(text, name)
    return text


def read_values(text, names, source="log"):
    """The last 'name = number' of each name in an ngspice log."""
    values = {}
    for name in names:
        pattern = rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$"
        found = re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise SimulationError(f"{source}: no value of {name}")
        values[name] = float(found[-1])
    if not all(np.isfinite(list(values.values()))):
        raise SimulationError(f"{source}: a value is not finite: {values}")
    return values


def read_table(path, names, complex_values=False, least_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale. A complex vector takes two columns, real then imaginary.
    Returns the scale and one array for each name.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name}: missing")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header:
        raise SimulationError(f"{path.name}: empty")
    width = 1 + len(names) * (2 if complex_values else 1)
    expected = [header[0]] + [name for name in names for _ in range(2 if complex_values else 1)]
    if len(header) != width or [word.lower() for word in header[1:]] != [name.lower() for name in expected[1:]]:
        raise SimulationError(f"{path.name}: header {header} does not hold {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != width or not all(re.fullmatch(NUMBER, word) for word in words):
            raise SimulationError(f"{path.name}: line {number} garbled: {line[:80]!r}")
        rows.append([float(word) for word in words])
    if len(rows) < least_rows:
        raise SimulationError(f"{path.name}: {len(rows)} rows, at least {least_rows} expected")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name}: values that are not finite")
    scale = table[:, 0]
    if complex_values:
        columns = [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(len(names))]
    else:
        columns = [table[:, 1 + k] for k in range(len(names))]
    return scale, columns


def f3db_hz(frequency, response, sign=1):
    """First frequency where the gain falls 3.0103 dB below its value at the lowest frequency.

    The gain at the lowest frequency must have the expected sign, so an inverted filter raises.
    The crossing is interpolated linearly in dB against log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise through at least three points")
    start = np.real(response[0])
    if not np.isfinite(start) or start * sign <= 0:
        raise ValueError(f"gain at {frequency[0]:.3g} Hz has the wrong sign or is zero")
    gain_db = 20 * np.log10(np.abs(response))
    level = gain_db[0] - 3.0103
    below = np.nonzero(gain_db < level)[0]
    if len(below) == 0:
        raise ValueError("the gain never falls 3 dB")
    k = below[0]
    if np.any(gain_db[1:k] > gain_db[0] + 3.0103):
        raise ValueError("the gain rises by more than 3 dB before it falls")
    x0, x1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    y0, y1 = gain_db[k - 1], gain_db[k]
    return 10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def harmonics(signal, periods, count=5):
    """Amplitudes of the fundamental and its harmonics in a record of exactly `periods` periods."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim < 1 or signal.shape[-1] < 4 * periods * count:
        raise ValueError("record too short for the harmonics asked")
    if not np.all(np.isfinite(signal)):
        raise ValueError("record holds values that are not finite")
    length = signal.shape[-1]
    spectrum = np.fft.rfft(signal - signal.mean(axis=-1, keepdims=True), axis=-1) * 2 / length
    bins = periods * np.arange(1, count + 1)
    return np.abs(spectrum[..., bins])


def distortion_dbc(amplitudes):
    """THD, HD2 and HD3 in dBc from the amplitudes of the fundamental and its harmonics."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    fundamental = amplitudes[..., 0]
    if np.any(fundamental <= 0):
        raise ValueError("no fundamental")
    total = np.sqrt(np.sum(amplitudes[..., 1:] ** 2, axis=-1))
    return (20 * np.log10(total / fundamental),
            20 * np.log10(amplitudes[..., 1] / fundamental),
            20 * np.log10(amplitudes[..., 2] / fundamental))


def yield_pct(*conditions):
    """Percentage of samples that meet every condition (boolean arrays of equal length)."""
    passed = np.logical_and.reduce([np.asarray(condition, dtype=bool) for condition in conditions])
    if passed.size == 0:
        raise ValueError("no samples")
    return 100.0 * np.count_nonzero(passed) / passed.size
