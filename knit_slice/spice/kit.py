"""The kit's ngspice files"""

from dataclasses import dataclass
from pathlib import Path

from ..layout.kit import KitError, pdk_root
from .errors import SpiceError

MODELS = "cornerMOSlv.lib"
STDCELL = "sg13g2_stdcell.spice"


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
