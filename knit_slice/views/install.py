"""Staged writing of views"""

import os
import shutil
import signal
import tempfile
import threading
from contextlib import contextmanager
from pathlib import Path

HELD = {signal.SIGINT, signal.SIGTERM, signal.SIGHUP}
PREFIX = ".knit-slice-build."


class InstallError(Exception):
    pass


class PartialInstall(InstallError):
    """A move failed and some old views could not be put back, so they stay in the staging folder."""


def reason(error):
    return error.strerror or str(error)


@contextmanager
def held_signals():
    """Hold SIGINT, SIGTERM and SIGHUP until the block ends, then let them land."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return

    # Read the mask before changing it, so an interrupt that lands before the try cannot leave signals held
    previous = signal.pthread_sigmask(signal.SIG_BLOCK, ())
    handlers = {}
    deferred = []
    try:
        signal.pthread_sigmask(signal.SIG_BLOCK, HELD)

        # Defer the Python handlers too. The mask holds the main thread only, and the
        # kernel hands a process signal to any other thread that leaves it open, such
        # as the BLAS threads numpy starts.
        for number in sorted(HELD):
            handler = signal.getsignal(number)
            if handler not in (None, signal.SIG_IGN):
                handlers[number] = signal.signal(number, lambda received, frame: deferred.append(received))
        yield
    finally:
        # Open the mask before the handlers go back. A signal that another thread took may run a
        # restored handler at once, and one that raises to end the process needs its signal open.
        signal.pthread_sigmask(signal.SIG_SETMASK, previous)
        try:
            restore_handlers(handlers)
        finally:
            # Send the deferred signals again, now to their own handlers
            for number in dict.fromkeys(deferred):
                signal.raise_signal(number)


def restore_handlers(handlers):
    """Put every handler back, even when one put back earlier runs and raises."""
    pending = list(handlers.items())
    try:
        while pending:
            number, handler = pending[0]
            signal.signal(number, handler)
            pending.pop(0)
    finally:
        for number, handler in pending:
            signal.signal(number, handler)


class Ended(BaseException):
    """A signal whose default action ends the process, raised so the staging folder goes first."""


@contextmanager
def ending_after_cleanup():
    """Raise Ended for held signals left at their default action, then end the process by the same signal."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return

    # Let the handler end the process itself once the block is left, so a
    # signal that comes while the default actions go back still ends it
    active = True

    def end(number, frame):
        if active:
            raise Ended(number)
        signal.signal(number, signal.SIG_DFL)
        signal.raise_signal(number)

    replaced = []
    try:
        for number in sorted(HELD):
            if signal.getsignal(number) == signal.SIG_DFL:
                signal.signal(number, end)
                replaced.append(number)
        yield
    except Ended as ended:
        active = False
        for number in replaced:
            signal.signal(number, signal.SIG_DFL)
        signal.raise_signal(ended.args[0])
        raise
    finally:
        active = False
        for number in replaced:
            signal.signal(number, signal.SIG_DFL)


def make_folders(folder, root):
    """Make the missing folders down to folder and return them, outermost first."""
    missing = []
    while folder != root and not os.path.lexists(folder):
        missing.append(folder)
        folder = folder.parent
    made = []
    for path in reversed(missing):
        path.mkdir()
        made.append(path)
    return made


def stage(outputs, root, staging):
    """Write every view into the staging folder and return (relative, staged file) pairs."""
    staged = []
    for relative, content in outputs.items():
        target = staging / "new" / relative
        try:
            target.parent.mkdir(parents=True, exist_ok=True)
            if isinstance(content, str):
                target.write_text(content)
            else:
                content.to_gds(target)
        except OSError as error:
            raise InstallError(f"{root / relative}: cannot write the view ({reason(error)})") from None
        staged.append((relative, target))
    return staged


def put_back(moved, made):
    """Undo the moves in reverse order and return whether every old file is back."""
    whole = True
    for final, kept in reversed(moved):
        try:
            if kept is None:
                if os.path.lexists(final):
                    final.unlink()
            else:
                os.replace(kept, final)
        except OSError:
            whole = False
    for folder in reversed(made):
        try:
            folder.rmdir()
        except OSError:
            pass
    return whole


def install(staged, root, staging):
    """Move the staged views into place, keeping each old file aside until all are in."""
    moved = []
    made = []
    final = root
    try:
        for relative, target in staged:
            final = root / relative
            made += make_folders(final.parent, root)
            kept = None
            if os.path.lexists(final):
                kept = staging / "old" / relative
                kept.parent.mkdir(parents=True, exist_ok=True)
                os.replace(final, kept)
            moved.append((final, kept))
            os.replace(target, final)
    except BaseException as error:
        whole = put_back(moved, made)
        if not isinstance(error, OSError):
            raise
        if not whole:
            raise PartialInstall(f"{final}: cannot install the view ({reason(error)}), and the old views "
                                 f"kept in {staging} could not all be put back") from None
        raise InstallError(f"{final}: cannot install the view ({reason(error)}), "
                           f"so every view was put back as it was") from None


def write_all(outputs, root):
    """Write every view through a staging folder, so the views change as a whole set or not at all."""
    root = Path(root)
    if not root.is_dir():
        raise InstallError(f"{root}: the output folder does not exist")

    with ending_after_cleanup():
        write_staged(outputs, root)


def write_staged(outputs, root):
    """Stage, install and clean up, leaving the process signal handling to the caller."""

    # Make the staging folder and later move and remove with signals held, so an
    # interrupt lands before anything is installed or after all of it is
    staging = None
    keep = False
    try:
        with held_signals():
            try:
                staging = Path(tempfile.mkdtemp(prefix=PREFIX, dir=root))
            except OSError as error:
                raise InstallError(f"{root}: cannot write the views there ({reason(error)})") from None
        staged = stage(outputs, root, staging)
        with held_signals():
            try:
                install(staged, root, staging)
            except PartialInstall:
                keep = True
                raise
    except BaseException:
        # Keep the staging folder only while it holds old views that could not be put back
        if staging is not None and not keep:
            with held_signals():
                shutil.rmtree(staging, ignore_errors=True)
        raise

    # Remove the staging folder
    with held_signals():
        shutil.rmtree(staging, ignore_errors=True)
    if os.path.lexists(staging):
        raise InstallError(f"{staging}: the views are installed but the staging folder cannot be removed")
