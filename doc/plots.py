"""Makes the datasheet's transistor plots from the signoff runs under build/plots (make plots)."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_hot", "fast_cold"]
TEST_SIGNALS = ["clk", "inject", "test_en", "above_lo", "above_hi", "test_pass", "test_fail"]


def read_columns(path, count):
    """Read a wrdata file of count vectors; return the scale and one array per vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {2 * count} columns, got {data.shape[1]}")
    scale = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], scale):
            raise ValueError(f"{path}: scale columns differ")
    return scale, [data[:, column] for column in range(1, data.shape[1], 2)]


def run_file(runs, folder, corner, bench, name):
    path = os.path.join(runs, folder, "spec", bench, corner, name)
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path} is missing; run make plots")
    return path


def ac_plot(runs, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        frequency, (gain_db,) = read_columns(run_file(runs, "corners", corner, "ac", "ac_response.dat"), 1)
        axes.semilogx(frequency, gain_db, linewidth=1, label=corner)
    ideal = -10 * np.log10(1 + (frequency / 50e6) ** 4)
    axes.semilogx(frequency, ideal, "k--", linewidth=1, label="ideal, 50 MHz")
    axes.set_xlim(1e6, 2e9)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("iout / iin (dB)")
    axes.set_title("AC response, trim code 4")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "ac_response.png")


def step_plot(runs, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        time, (current,) = read_columns(run_file(runs, "corners", corner, "step", "step_response.dat"), 1)
        window = (time >= 40e-9) & (time <= 150e-9)
        axes.plot((time[window] - 50e-9) * 1e9, current[window] * 1e6, linewidth=1, label=corner)
    axes.set_xlabel("time after the input step (ns)")
    axes.set_ylabel("iout (uA)")
    axes.set_title("Response to a 10 uA input step")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "step_response.png")


def testmode_plot(runs, out):
    path = run_file(runs, "typical", "typical", "testmode", "testmode.dat")
    time, traces = read_columns(path, len(TEST_SIGNALS))
    supply = max(trace.max() for trace in traces)
    figure, axes = plt.subplots(figsize=(8.0, 4.0))
    for row, (name, trace) in enumerate(zip(TEST_SIGNALS, traces)):
        offset = (len(TEST_SIGNALS) - 1 - row) * 1.5
        axes.plot(time * 1e9, trace / supply + offset, linewidth=0.6)
        axes.text(-15, offset + 0.3, name, ha="right", fontsize=8)
    for start, label in ((100, "idle: PASS"), (500, "+8 uA: FAIL"), (900, "-8 uA: FAIL")):
        axes.text(start, len(TEST_SIGNALS) * 1.5, label, fontsize=8)
    axes.set_xlim(0, time[-1] * 1e9)
    axes.set_ylim(-0.5, len(TEST_SIGNALS) * 1.5 + 0.6)
    axes.set_yticks([])
    axes.set_xlabel("time (ns)")
    axes.set_title("Production test at typical, three runs after reset")
    save(figure, out, "testmode.png")


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(os.path.join(out, name), dpi=100)
    plt.close(figure)


def main(argv):
    runs = argv[1] if len(argv) > 1 else "build/plots"
    out = argv[2] if len(argv) > 2 else "doc"
    ac_plot(runs, out)
    step_plot(runs, out)
    testmode_plot(runs, out)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
