"""Runs one ngspice deck with the kit's models in a folder of its own."""

import os
import shutil
import subprocess
from pathlib import Path

from . import tech


class SpiceError(RuntimeError):
    """ngspice or the kit's set-up is missing, or a run failed."""


def kit_folder():
    folder = Path(os.environ.get("PDK_ROOT", "")) / tech.KIT
    if not (folder / "libs.tech/ngspice/.spiceinit").is_file():
        raise SpiceError(f"no ngspice set-up of the kit under {folder}")
    return folder


def fill(template, values):
    """The deck with each {key} of values replaced; floats are written to six digits."""
    for key, value in values.items():
        template = template.replace("{" + key + "}", f"{value:.6g}" if isinstance(value, float) else str(value))
    return template


def run(folder, deck, name="deck.cir"):
    """Write the deck beside the kit's .spiceinit in folder, run it in batch mode and return what it printed.

    A failed run raises SpiceError with the end of its output, and leaves the output in name.out.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_folder() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / name).write_text(deck)
    environment = dict(os.environ, PDK=tech.KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed on {folder / name} with code {result.returncode}:\n{output[-2000:]}")
    return result.stdout
