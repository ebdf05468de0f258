#!/usr/bin/env python3
"""Compiles and runs the encoder testbench in Icarus, and prints its two result lines."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ("failures", "reset_unknowns")


class BenchError(Exception):
    pass


def parse_results(text):
    """Return {name: count} for the result lines. A missing, repeated or garbled line raises BenchError."""
    found = {}
    for name in RESULTS:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
        if len(lines) != 1:
            raise BenchError(f"expected one line '{name} = N', found {len(lines)}")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if not match:
            raise BenchError(f"garbled result line: {lines[0]!r}")
        found[name] = int(match[1])
    return found


def run_bench(folder, rtl, bench):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    compiled = folder / "encoder_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(rtl), str(bench)],
                          capture_output=True, text=True)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not compiled.exists():
        raise BenchError(f"iverilog failed, see {folder / 'compile.log'}")

    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=folder)
    (folder / "encoder_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}, see {folder / 'encoder_tb.log'}")
    return parse_results(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "encoder.sv")
    parser.add_argument("--bench", type=Path, default=ROOT / "tb" / "encoder_tb.sv")
    arguments = parser.parse_args(argv)

    given = os.environ.get("SIGNOFF_DIR")
    try:
        if given:
            folder = Path(given)
            folder.mkdir(parents=True, exist_ok=True)
            results = run_bench(folder, arguments.rtl.resolve(), arguments.bench.resolve())
        else:
            with tempfile.TemporaryDirectory(prefix="encoder_tb_") as scratch:
                results = run_bench(Path(scratch), arguments.rtl.resolve(), arguments.bench.resolve())
    except BenchError as error:
        print(f"run_encoder_tb: {error}", file=sys.stderr)
        return 1

    for name in RESULTS:
        print(f"{name} = {results[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
