"""Extraction with signoff"""

import shutil
import subprocess
from pathlib import Path

from .. import processes
from .errors import SpiceError

SIGNOFF_CONFIG = Path("signoff") / "knit_slice.toml"
GUARD_SECONDS = 600


def extract(root, names, folder, jobs=None, report=print, guard=GUARD_SECONDS):
    """Extract the named cells with signoff into FOLDER/extracted, its logs into FOLDER/signoff, and return
    FOLDER/extracted.

    Each caller gives a folder of its own, so that two runs in one checkout do not overwrite each other's netlists.
    """
    program = shutil.which("signoff")
    if not program:
        raise SpiceError(f"signoff is not on PATH, so {', '.join(names)} cannot be extracted")
    folder = Path(folder)
    command = [program, "extract", str(SIGNOFF_CONFIG), *names, "--to", str(folder / "extracted"),
               "--out", str(folder / "signoff"), *(["-j", str(jobs)] if jobs else [])]
    report(f"extracting {', '.join(names)} with signoff extract {SIGNOFF_CONFIG} into {folder / 'extracted'}")
    try:
        process = processes.run(command, cwd=root, timeout=guard)
    except OSError as error:
        raise SpiceError(f"signoff extract could not start ({error.strerror or error})") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"signoff extract did not finish within {guard} s") from None
    if process.returncode != 0:
        last = (process.stderr.strip() or process.stdout.strip() or "no message").splitlines()[-1]
        raise SpiceError(f"signoff extract exited with {process.returncode}: {last}")
    return folder / "extracted"
