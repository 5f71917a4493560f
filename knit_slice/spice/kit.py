"""The kit's ngspice files"""

import re
from dataclasses import dataclass
from pathlib import Path

from ..layout.kit import KitError, pdk_root
from .errors import SpiceError

MODELS = "cornerMOSlv.lib"
STDCELL = "sg13g2_stdcell.spice"
RANGE = re.compile(r"Temperature range:\s*([-+]?\d+(?:\.\d+)?)\s*\W{0,2}C\s*\.\.\.\s*([-+]?\d+(?:\.\d+)?)\s*\W{0,2}C",
                   re.IGNORECASE)


@dataclass(frozen=True)
class KitFiles:
    folder: Path
    spiceinit: Path
    models: Path
    stdcell: Path

    @property
    def name(self):
        return self.folder.name

    @property
    def root(self):
        return self.folder.parent


def kit_files(folder=None):
    """The kit's .spiceinit, model library and standard-cell netlist, in the kit under PDK_ROOT unless a folder is given."""
    if folder is None:
        try:
            folder = pdk_root()
        except KitError as error:
            raise SpiceError(str(error)) from None
    folder = Path(folder)
    if not folder.is_dir():
        raise SpiceError(f"{folder}: kit {folder.name} is not installed")

    files = KitFiles(
        folder=folder,
        spiceinit=folder / "libs.tech" / "ngspice" / ".spiceinit",
        models=folder / "libs.tech" / "ngspice" / "models" / MODELS,
        stdcell=folder / "libs.ref" / "sg13g2_stdcell" / "spice" / STDCELL,
    )
    for label in ("spiceinit", "models", "stdcell"):
        path = getattr(files, label)
        if not path.is_file():
            raise SpiceError(f"{path}: the kit's {label} file is missing")
    return files


def temperature_range(models):
    """The temperature range that the model files in a folder state, which must be one range."""
    models = Path(models)
    if not models.is_dir():
        raise SpiceError(f"{models}: the kit's model folder is missing")
    found = {}
    for path in sorted(models.glob("*.lib")):
        text = path.read_text(encoding="utf-8", errors="replace")
        for low, high in RANGE.findall(text):
            found.setdefault((float(low), float(high)), path.name)
    if not found:
        raise SpiceError(f"{models}: no model file states a temperature range")
    if len(found) > 1:
        shown = ", ".join(f"{low:g} C to {high:g} C in {name}" for (low, high), name in sorted(found.items()))
        raise SpiceError(f"{models}: the model files state more than one temperature range ({shown})")
    (low, high), = found
    if low >= high:
        raise SpiceError(f"{models}: the model files state the temperature range {low:g} C to {high:g} C, "
                         f"which is empty")
    return low, high
