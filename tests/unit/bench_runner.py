"""A bench deck run by ngspice on a stand-in of its cell, outside signoff."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    pass


def run(deck, stand_in, tmp_path, wanted, models=False, vdd=1.8):
    """Figures that the deck prints with the stand-in included and vdd at 1.8 V unless set.

    Fails when ngspice fails, a figure is garbled, or a wanted figure is missing.
    With models set, the kit's tt models are loaded for the bench's own devices.
    """
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not installed")
    lines = []
    if models:
        if not MODELS.is_file():
            raise BenchError(f"{MODELS} is missing")
        lines.append(f".lib {MODELS} tt")
    title, body = Path(deck).read_text().split("\n", 1)
    text = "\n".join([title, *lines, f".param vdd={vdd}", f".include {stand_in}", body])
    path = tmp_path / "run.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                          timeout=120, cwd=tmp_path)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"garbled figure {line!r}") from error
    if done.returncode or not set(wanted) <= set(figures):
        raise BenchError(f"ngspice ended {done.returncode} with figures {sorted(figures)}:\n"
                         f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return figures


def with_params(stand_in, tmp_path, **params):
    """A copy of the stand-in in tmp_path with the defaults of its parameters replaced as given."""
    if not params:
        return stand_in
    text = Path(stand_in).read_text()
    for name, value in params.items():
        default = next(word for word in text.split() if word.startswith(name + "="))
        text = text.replace(default, f"{name}={value}")
    path = tmp_path / Path(stand_in).name
    path.write_text(text)
    return path
