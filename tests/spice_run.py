"""Runs a small ngspice deck with no kit models and reads back its measures."""

import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MEAS = ROOT / "benches" / "meas"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationFailed(Exception):
    pass


def run(deck):
    """The measures of a deck, or SimulationFailed when ngspice or any measure failed."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck)
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120,
                              env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": folder, "HOME": folder})
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^error|failed!|no such vector", log):
        raise SimulationFailed(log[-3000:])
    values = {name.lower(): float(value) for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})", log)}
    if not values:
        raise SimulationFailed("no measure in the log")
    return values


def pwl(points):
    """A PWL source's value list from (time in s, volts) pairs."""
    return "pwl(" + " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points) + ")"


def steps(levels, times, edge=20e-12, start=0.0):
    """Points of a waveform that holds levels[0] from start and moves to levels[k] at times[k-1]."""
    points = [(start, levels[0])]
    for time, before, after in zip(times, levels, levels[1:]):
        points += [(time, before), (time + edge, after)]
    return points
