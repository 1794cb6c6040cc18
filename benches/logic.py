#!/usr/bin/env python3
# ============================================================================
# logic.py              Icarus run of the logic bench around the model
# ============================================================================
"""Compile and run benches/logic_tb.sv and print its figures.

Usage: python3 benches/logic.py [FOLDER]

The run folder is FOLDER, else SIGNOFF_DIR, else build/logic_tb.
"""

import os
import re
import shutil
import subprocess
import sys

SOURCES = ["benches/logic_tb.sv", "rtl/csdac_model.sv", "rtl/csdac_logic.sv"]
FIGURES = ("failures", "reset_unknowns")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def figures(text):
    """The bench's counts, each printed exactly once as a whole number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            name, value = match.groups()
            if name in found:
                raise BenchError(f"{name} printed twice")
            if not re.fullmatch(r"\d+", value):
                raise BenchError(f"{name} is not a count: {value!r}")
            found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the bench output")
    return found


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool {tool}")
    for source in SOURCES:
        if not os.path.isfile(source):
            raise BenchError(f"missing source {source}")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "logic_tb.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "logic_tb", *SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exit {compiled.returncode}: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", image, "+csdac_ideal"], capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "logic_tb.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)\b", output, re.M):
        raise BenchError(f"vvp exit {result.returncode}, log in {folder}/logic_tb.log")
    return output


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "build/logic_tb")
    try:
        output = run(folder)
        values = figures(output)
    except BenchError as error:
        sys.stderr.write(f"logic: {error}\n")
        return 1
    for line in output.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
