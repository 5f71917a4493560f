"""Staged writing of views"""

import os
import shutil
import tempfile
from pathlib import Path


class InstallError(Exception):
    pass


def write_all(outputs, root):
    """Write every view through a staging folder, so a failure leaves nothing half written."""
    if not Path(root).is_dir():
        raise InstallError(f"{root}: the output folder does not exist")
    staging = Path(tempfile.mkdtemp(prefix=".knit-slice-build.", dir=root))
    try:
        staged = []
        for relative, content in outputs.items():
            target = staging / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            if isinstance(content, str):
                target.write_text(content)
            else:
                content.to_gds(target)
            staged.append((target, root / relative))
        for target, final in staged:
            final.parent.mkdir(parents=True, exist_ok=True)
            os.replace(target, final)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
