import re
import shutil
import subprocess

import pytest

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def run_deck(folder, deck, cell, vdd=None, models=(), timeout=120):
    """Run a bench deck's text on a stand-in cell in folder with one ngspice thread, and keep its output as
    run.log there, as signoff does. The cell goes in by .include, after the model lines, with vdd set when given."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, rest = deck.split("\n", 1)
    header = [*models, ".include cell.sp"] + ([f".param vdd={vdd}"] if vdd is not None else [])
    (folder / "cell.sp").write_text(cell)
    (folder / "bench.sp").write_text("\n".join([title, *header, rest]))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / "run.log").write_text(done.stdout)
    return done


def figures(text):
    """Every 'name = number' line of a run's output."""
    return {name: float(value) for name, value in FIGURE.findall(text)}
