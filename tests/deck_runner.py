"""Runs a test deck of tests/cases through ngspice and reads the figures that it prints."""
import os
import shutil
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def require_ngspice():
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is needed for the tests of the benches' measurements")


def count_sources(count):
    """One source a bit of count[15:0], at 1.8 V for a one."""
    return "\n".join(f"VB{bit} count{bit} 0 {1.8 if count >> bit & 1 else 0}" for bit in range(16))


def run_case(case, replacements, names):
    """Fills tests/cases/CASE/waveforms.sp, runs it and returns {name: value} for the printed names.

    Each key of replacements is replaced in the order given; @ROOT@ becomes the project's root. A name
    that the run does not print is absent from the result.
    """
    with open(os.path.join(ROOT, "tests", "cases", case, "waveforms.sp")) as handle:
        deck = handle.read().replace("@ROOT@", ROOT)
    for key, value in replacements.items():
        deck = deck.replace(key, value)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, f"{case}.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        if value and name.strip() in names:
            figures[name.strip()] = float(value.split()[0])
    return figures
