import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).parents[2]
CELLS = ROOT / "cells/sg13g2"
GUESSES = ROOT / "benches/sg13g2/csa_nodesets.spice"    # in every CSA header of signoff


def read_figures(log, names):
    """Values printed as "name = number", each exactly once."""
    values = {}
    for name in names:
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", log, re.MULTILINE)
        if not lines:
            raise ValueError(f"{name} is missing from the ngspice output")
        if len(lines) > 1:
            raise ValueError(f"{name} is printed {len(lines)} times")
        text = lines[0].strip()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} reads {text!r}, not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} reads {text!r}, not a finite number")
        values[name] = value
    return values


# KIT AND SIMULATOR

def run_deck(folder, deck, models, ngspice, cells=(), library="cornerMOSlv.lib mos_tt", extra=(), temp=27, vdd=1.2,
             timeout=None):
    """One ngspice run, at tt, 27 C and 1.2 V unless told, in its own folder with the header signoff writes; exit code and log."""
    folder.mkdir()
    init = (models / ".spiceinit").read_text()
    # The project's root on sourcepath, as signoff sets it, for a deck's .include of a project file.
    (folder / ".spiceinit").write_text(init + f"\nset num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (folder / "cells.spice").write_text("\n".join(cells))

    title, body = deck.split("\n", 1)
    header = [
        title,
        f".lib {models}/models/{library}",
        f".temp {temp}",
        f".param vdd={vdd}",
        *extra,
        ".include cells.spice",
    ]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(
        [ngspice, "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return result.returncode, log


def simulate(folder, deck, models, ngspice, cells=(), library="cornerMOSlv.lib mos_tt", extra=(), temp=27, vdd=1.2,
             timeout=None):
    """As run_deck, for a run that must succeed; its log."""
    code, log = run_deck(folder, deck, models, ngspice, cells, library, extra, temp, vdd, timeout)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    assert code == 0 and not errors, f"ngspice failed in {folder}:\n{log[-2000:]}"
    return log


def committed(name):
    path = CELLS / f"{name}.spice"
    assert path.is_file(), f"{path} is not committed"
    return path.read_text()
