#!/usr/bin/env python3
# ============================================================================
# trimmed.py            trim search, then a d_cosim bench at that code
# ============================================================================
"""Runs the tone, step or crossing bench at the trim code found at the same corner.

The trim search (benches/trim.sp) is a DC deck that sets each cell's slave
latch through bench resistors, which must not stay in a transient, and
Icarus runs once in an ngspice process, so the trim search and every
transient get a process of their own. The decks are assembled from the
header and cell netlist that signoff gives in SIGNOFF_HEADER and
SIGNOFF_NETLIST, and run in SIGNOFF_DIR.

Usage: python3 benches/trimmed.py tone|step|crossing
"""

import os
import re
import subprocess
import sys

FULL_SCALE_MA = (1.96, 2.04)
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"can not be reused|mismatched XSPICE/co-simulator", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def fail(message):
    sys.stderr.write(f"trimmed: {message}\n")
    sys.exit(1)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def inline(path, root):
    """The text of PATH with $ROOT set and every .include under $ROOT inlined."""
    lines = []
    with open(path) as handle:
        for line in handle.read().replace("$ROOT", root).splitlines():
            fields = line.split()
            if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith(root):
                lines.append(inline(fields[1], root))
            else:
                lines.append(line)
    return "\n".join(lines)


def assemble(bench, name, settings, tail=""):
    """Write run folder deck NAME.sp from benches/BENCH.sp with .param settings.

    TAIL, a further control block for example, goes in just before .end.
    """
    root = os.getcwd()
    title, body = inline(os.path.join(root, "benches", f"{bench}.sp"), root).split("\n", 1)
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M)
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             body.rstrip()]
    lines += [f".param {key} = {value}" for key, value in settings.items()]
    if tail:
        lines.append(tail.rstrip())
    lines.append(".end")
    path = os.path.join(os.environ["SIGNOFF_DIR"], f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def simulate(bench, name, settings=None, tail=""):
    """Run one deck and return its figures; any ngspice error ends the bench."""
    deck = assemble(bench, name, settings or {}, tail)
    folder = os.environ["SIGNOFF_DIR"]
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    errors = [line for line in output.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        fail(f"{name}: ngspice exit {result.returncode}: {(errors or ['no error line'])[0].strip()}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, name, run):
    if name not in figures:
        fail(f"{run}: no figure {name}")
    return figures[name]


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------
def trim():
    figures = simulate("trim", "trim")
    code = need(figures, "trim_code", "trim")
    full_scale = need(figures, "fs_ma", "trim")
    print(f"trim_code = {code:g}")
    print(f"fs_ma = {full_scale:.5g}")
    if not FULL_SCALE_MA[0] <= full_scale <= FULL_SCALE_MA[1]:
        fail(f"full scale {full_scale:.4f} mA after trim lies outside "
             f"{FULL_SCALE_MA[0]} to {FULL_SCALE_MA[1]} mA")
    return int(round(code))


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def tone(code):
    figures = simulate("tone", "tone", {"trim_code": code})
    print(f"power_mw = {need(figures, 'power_mw', 'tone'):.5g}")
    data = os.path.join(os.environ["SIGNOFF_DIR"], "tone.dat")
    result = subprocess.run([sys.executable, os.path.join("measure", "spectrum.py"), data],
                            capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        fail("spectrum.py failed")
    sys.stdout.write(result.stdout)


def keep_waveform(run):
    """Rename the step deck's step.dat after RUN, so the second run keeps the first's."""
    folder = os.environ["SIGNOFF_DIR"]
    written = os.path.join(folder, "step.dat")
    if not os.path.isfile(written):
        fail(f"{run}: no step.dat written")
    os.replace(written, os.path.join(folder, f"{run}.dat"))


def step(code):
    worst = None
    worst_alone = None
    for end in ("min", "max"):
        run = f"step_delay_{end}"
        figures = simulate("step", run, {"trim_code": code, "logic_delay": f"{{logic_delay_{end}}}"})
        keep_waveform(run)
        up = need(figures, "settle_up_ns", run)
        down = need(figures, "settle_down_ns", run)
        early = need(figures, "early_move_lsb", run)
        alone = need(figures, "settle_outputs_ns", run)
        print(f"settle_{end}_delay_ns = {max(up, down):.4g}")
        print(f"settle_outputs_{end}_delay_ns = {alone:.4g}")
        print(f"early_move_{end}_delay_lsb = {early:.4g}")
        if early > 0.5:
            fail(f"{run}: the output moved {early:.2f} LSB before the capturing edge")
        worst = max(up, down) if worst is None else max(worst, up, down)
        worst_alone = alone if worst_alone is None else max(worst_alone, alone)
    print(f"settle_ns = {worst:.4g}")
    print(f"settle_outputs_ns = {worst_alone:.4g}")


def crossing(code):
    figures = simulate("crossing", "crossing", {"trim_code": code})
    for name in ("crossing_margin_mv", "source_node_dip_mv", "stack_margin_mv",
                 "clock_to_crossing_ns", "switch_fall_ns", "clock_buffer_ns",
                 "lsb1_crossing_margin_mv", "lsb2_crossing_margin_mv",
                 "lsb4_crossing_margin_mv", "lsb8_crossing_margin_mv",
                 "lsb_crossing_margin_mv"):
        print(f"{name} = {need(figures, name, 'crossing'):.6g}")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("tone", "step", "crossing"):
        fail("usage: trimmed.py tone|step|crossing")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    code = trim()
    {"tone": tone, "step": step, "crossing": crossing}[arguments[0]](code)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
