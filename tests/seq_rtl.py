#!/usr/bin/env python3
"""Sequencer RTL bench and reset test in Icarus, for signoff's seq_rtl bench."""

import os
import re
import subprocess
import sys

RTL = "rtl/banmira_seq.sv"
BENCHES = (
    ("seq_tb", "tests/seq_tb.sv", "seq_tb finished", ("scenarios", "failures")),
    ("seq_reset_tb", "tests/seq_reset_tb.sv", "seq_reset_tb finished", ("reset_unknowns", "reset_failures")),
)


class BenchError(Exception):
    pass


def parse_log(text, end_line, keys, source="log"):
    """The named counts of one bench's log, which must end with its end line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    finished = [index for index, line in enumerate(lines) if line == end_line]
    if not finished:
        raise BenchError(f"{source}: no '{end_line}' line, so the bench did not run to its end")
    counts = {}
    for line in lines[: finished[-1]]:
        name = line.split("=")[0].strip()
        if name not in keys:
            continue
        match = re.fullmatch(rf"{name}\s*=\s*(\d+)", line)
        if not match:
            raise BenchError(f"{source}: can't read '{line}'")
        if name in counts:
            raise BenchError(f"{source}: {name} is given twice")
        counts[name] = int(match.group(1))
    missing = [key for key in keys if key not in counts]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    return counts


def figures(counts):
    """Scenarios, failures and reset_unknowns from the counts of both benches."""
    if counts["scenarios"] == 0:
        raise BenchError("the RTL bench ran no scenario")
    return {
        "scenarios": counts["scenarios"],
        "failures": counts["failures"] + counts["reset_failures"],
        "reset_unknowns": counts["reset_unknowns"],
    }


def run(command, log_path):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"{command[0]}: {error.strerror}") from None
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n{text[-2000:]}")
    return text


def main():
    work = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not work:
        print("seq_rtl: set SIGNOFF_DIR or give a work folder", file=sys.stderr)
        return 1
    os.makedirs(work, exist_ok=True)
    counts = {}
    try:
        for name, source, end_line, keys in BENCHES:
            image = os.path.join(work, f"{name}.vvp")
            run(["iverilog", "-g2012", "-o", image, RTL, source], os.path.join(work, f"{name}.build.log"))
            log_path = os.path.join(work, f"{name}.log")
            text = run(["vvp", "-n", image], log_path)
            for line in text.splitlines():
                if line.startswith(("miss:", "unknown:")):
                    print(f"{name}: {line}")
            counts.update(parse_log(text, end_line, keys, log_path))
    except BenchError as error:
        print(f"seq_rtl: {error}", file=sys.stderr)
        return 1
    try:
        result = figures(counts)
    except BenchError as error:
        print(f"seq_rtl: {error}", file=sys.stderr)
        return 1
    print(f"scenarios = {result['scenarios']}")
    print(f"failures = {result['failures']}")
    print(f"reset_unknowns = {result['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
