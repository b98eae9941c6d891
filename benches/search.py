#!/usr/bin/env python3
"""Cutoff search of the whole filter in co-simulation, and the AC response at the code it finds."""

import argparse
import os
import shutil
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import banmira as model  # noqa: E402
import measure  # noqa: E402

LEVEL_PINS = [f"level{bit}" for bit in range(7, -1, -1)]
TOP_PORTS = ["vdd", "vss", "iref", "trim2", "trim1", "trim0", "iin", "iout", "inject", "test_en",
             "above_lo", "above_hi", "inject2", "freeze_en", "hold", "above_level", *LEVEL_PINS]
SEQ_PORTS = ["clk", "rst_n", "start", "above_lo", "above_hi", "inject", "test_en", "test_pass", "test_fail",
             "search", "trim_pin2", "trim_pin1", "trim_pin0", "trim2", "trim1", "trim0",
             "search_done", "in_range", "check", "above_level", "inject2", "freeze_en", "hold", *LEVEL_PINS]

# The pins hold a code away from the nominal one, so a search that leaves the trim alone shows.
PIN_CODE = 3
TRIGGER_RISE_NS = 40
STOP_NS = 1300
VVP = "$ROOT/build/seq.vvp"

TRIM_BITS = ["v(seq_trim2)", "v(seq_trim1)", "v(seq_trim0)"]
RESULT_VECTORS = ["v(search_done)", "v(in_range)", *TRIM_BITS, "v(test_pass)", "v(test_fail)"]

# a logic output must sit within 20% of a rail where it is read
LOGIC_MARGIN = 0.2
# outputs are read this long after search_done rises, past the output bridges' edges
READ_DELAY_NS = 1.0


# reading the runs

def code_from_bits(bits):
    """The trim code from its bits, MSB first."""
    code = 0
    for bit in bits:
        if bit not in (0, 1):
            raise measure.SimulationError(f"trim bit {bit!r} is not 0 or 1")
        code = 2 * code + bit
    return code


def crossing_ns(time, signal, level, after=0.0):
    """First rising crossing of level after a time, interpolated, in ns."""
    time, signal = np.asarray(time), np.asarray(signal)
    above = signal >= level
    for k in np.nonzero(above[1:] & ~above[:-1])[0] + 1:
        crossing = time[k - 1] + (level - signal[k - 1]) * (time[k] - time[k - 1]) / (signal[k] - signal[k - 1])
        if crossing > after:
            return crossing * 1e9
    return None


def logic_at(time, signal, when, supply, name):
    value = float(np.interp(when, time, signal))
    if value <= LOGIC_MARGIN * supply:
        return 0
    if value >= (1 - LOGIC_MARGIN) * supply:
        return 1
    raise measure.SimulationError(f"{name} at {value:.3f} V at {when * 1e9:.2f} ns, neither low nor high")


def read_search(path, supply, trigger="search"):
    """Code, in_range, verdict and the time from the trigger's rise to the verdict, from the co-simulation's table."""
    vectors = [f"v({trigger})", *RESULT_VECTORS]
    time, columns = measure.read_table(path, vectors, least_rows=100)
    signals = dict(zip(vectors, columns))
    mid = supply / 2

    rise = crossing_ns(time, signals[f"v({trigger})"], mid)
    if rise is None:
        raise measure.SimulationError(f"{Path(path).name}: {trigger} never rises")
    done = crossing_ns(time, signals["v(search_done)"], mid, after=rise * 1e-9)
    if done is None:
        raise measure.SimulationError(f"{Path(path).name}: search_done never rises after the search "
                                      f"(run ends at {time[-1] * 1e9:.0f} ns)")

    when = (done + READ_DELAY_NS) * 1e-9
    if when > time[-1]:
        raise measure.SimulationError(f"{Path(path).name}: the run ends before the code can be read")
    bits = [logic_at(time, signals[name], when, supply, name) for name in TRIM_BITS]
    in_range = logic_at(time, signals["v(in_range)"], when, supply, "in_range")

    passed = logic_at(time, signals["v(test_pass)"], time[-1], supply, "test_pass")
    failed = logic_at(time, signals["v(test_fail)"], time[-1], supply, "test_fail")
    if passed == failed:
        raise measure.SimulationError(f"{Path(path).name}: test_pass and test_fail both read {passed} "
                                      "at the end of the run")
    verdict = crossing_ns(time, signals["v(test_pass)" if passed else "v(test_fail)"], mid, after=rise * 1e-9)
    return {"code": code_from_bits(bits), "in_range": in_range, "verdict_pass": passed,
            "search_ns": verdict - rise}


def read_cutoff(path):
    """-3 dB frequency of the current out of iout, against its gain at the first point (100 kHz)."""
    frequency, (response,) = measure.read_table(path, ["i(vpout)"], complex_values=True, least_rows=100)
    if abs(frequency[0] - 1e5) > 1:
        raise measure.SimulationError(f"{Path(path).name}: sweep starts at {frequency[0]:.6g} Hz, not 100 kHz")
    return measure.f3db_hz(frequency, response)


# decks

def expect_ports(path, cell, expected):
    """The subcircuit's ports in their own order, which must be exactly the expected names."""
    found = model.netlist_ports(path).get(cell)
    if found is None:
        raise measure.SimulationError(f"{Path(path).name} holds no subcircuit {cell}")
    if sorted(found) != sorted(expected) or len(set(found)) != len(found):
        raise measure.SimulationError(f"{cell} in {Path(path).name} has ports {' '.join(found)}, "
                                      f"the bench expects {' '.join(expected)}")
    return found


def with_trim_code(lines, code):
    """Fixture lines with the trim pins' parameter set to code."""
    found = [k for k, line in enumerate(lines) if line.lower().replace(" ", "").startswith(".paramtrim_code=")]
    if len(found) != 1:
        raise measure.SimulationError("the fixture sets trim_code on no single .param line")
    lines = list(lines)
    lines[found[0]] = f".param trim_code={code}"
    return lines


class Decks(model.Decks):
    """The model's decks, with the top level and the sequencer's co-simulation beside them."""

    def __init__(self, header, netlist):
        super().__init__(header, netlist)
        self.top_path = ROOT / "ip" / "banmira.spice"
        self.fixture_path = ROOT / "benches" / "fixture.inc"
        self.cosim_path = ROOT / "benches" / "seq_cosim.inc"
        # instances follow each subcircuit's own port order
        self.top_ports = expect_ports(self.top_path, "banmira", TOP_PORTS)
        self.seq_ports = expect_ports(self.cosim_path, "seq_cosim", SEQ_PORTS)
        self.top = model.lines_without_includes(self.top_path)
        self.tran_sources, _ = model.bench_elements(ROOT / "benches" / "testmode.sp")

    def cosim_include(self, folder):
        """seq_cosim.inc in the run folder, pointing at a copy of the sequencer there.

        ngspice lower-cases the path in d_cosim's sim_args, so the copy is named by a relative path.
        """
        built = ROOT / "build" / "seq.vvp"
        if not built.is_file():
            raise measure.SimulationError(f"{built} is missing (make seq)")
        text = self.cosim_path.read_text()
        if VVP not in text:
            raise measure.SimulationError(f"{self.cosim_path.name} does not name {VVP}")
        shutil.copyfile(built, Path(folder) / "seq.vvp")
        (Path(folder) / "seq_cosim.inc").write_text(text.replace(VVP, "seq.vvp"))

    def search(self, trigger="search", pin_code=PIN_CODE):
        """The search (or the check) in co-simulation, the sequencer driving the filter's trim and level pins."""
        dut = {port: port for port in TOP_PORTS}
        dut.update({"vss": "0", "trim2": "seq_trim2", "trim1": "seq_trim1", "trim0": "seq_trim0"})
        sequencer = {port: port for port in SEQ_PORTS}
        sequencer.update({"start": "0", "trim_pin2": "trim2", "trim_pin1": "trim1", "trim_pin0": "trim0",
                          "trim2": "seq_trim2", "trim1": "seq_trim1", "trim0": "seq_trim0"})
        idle = "check" if trigger == "search" else "search"
        sequencer[idle] = "0"
        loads = ["test_pass", "test_fail", "search_done", "in_range"]

        rise = TRIGGER_RISE_NS
        vectors = [f"v({trigger})", *RESULT_VECTORS]
        lines = (with_trim_code(self.fixture_params, pin_code)
                 + model.pick(self.fixture, ["vt2", "vt1", "vt0", "rdac", "cdac", "vpin", "vpout", "rload",
                                             "cload", "vload", "cdlo", "cdhi", "cdlev"])
                 + model.pick(self.tran_sources, ["vdd", "iref", "rref", "cref", "vclk", "rclk", "cclk"])
                 + self.top
                 + [f"Xdut {' '.join(dut[port] for port in self.top_ports)} banmira",
                    '.include "seq_cosim.inc"',
                    f"Xseq {' '.join(sequencer[port] for port in self.seq_ports)} seq_cosim",
                    *[f"C{net} {net} 0 5f" for net in loads],
                    "Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})",
                    f"V{trigger} {trigger} 0 pwl(0 0 {rise}n 0 {rise + 0.1:g}n {{vdd}})",
                    "Isrc 0 dac dc 0",
                    f".save {' '.join(vectors)}"])
        # ngspice holds every step to TSTEP unless given a ceiling; the clock edges are breakpoints.
        control = [f"tran 20p {STOP_NS}n 0 500p", f"wrdata search.dat {' '.join(vectors)}"]
        return self.deck(f"cutoff {trigger} in co-simulation, trim pins at code {pin_code}", lines, control)

    def ac(self, code):
        lines = (self.top + with_trim_code(model.lines_without_includes(self.fixture_path), code)
                 + model.pick(self.sources, ["vdd", "iref", "rref", "cref", *model.IDLE_CONTROLS, "isrc"])
                 + [".save i(vpout)"])
        control = ["ac dec 50 100k 2g", "wrdata search_ac.txt i(vpout)"]
        return self.deck(f"AC response at trim code {code}", lines, control)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="run the check input at the pins' code instead of a search")
    parser.add_argument("--pins", type=int, default=PIN_CODE, choices=range(8), help="trim code on the pins")
    options = parser.parse_args(arguments)
    trigger = "check" if options.check else "search"

    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.SimulationError(f"not set: {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    decks = Decks(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    decks.cosim_include(folder)
    log = measure.run_ngspice(decks.search(trigger, options.pins), folder, "search")
    # A failed operating point falls back to a transient one, which leaves the latches undefined.
    if "Transient op started" in log:
        raise measure.SimulationError("search: the operating point failed and ngspice fell back to a transient one")
    found = read_search(folder / "search.dat", supply, trigger)

    measure.run_ngspice(decks.ac(found["code"]), folder, "search_ac")
    cutoff = read_cutoff(folder / "search_ac.txt")

    figures = {"code": found["code"], "f3db_mhz": cutoff / 1e6, "in_range": found["in_range"],
               "search_ns": found["search_ns"], "verdict_pass": found["verdict_pass"]}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (measure.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"search failed: {error}", file=sys.stderr)
        sys.exit(1)
