"""ngspice runner"""

import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..processes import Group, Stopped
from .errors import SpiceError
from .measures import parse_measures

# Fail a run that hangs rather than wait for CI's limit
GUARD_SECONDS = 600


def log(message):
    print(f"spice: {message}", flush=True)


def ngspice_command():
    program = shutil.which("ngspice")
    if not program:
        raise SpiceError("ngspice is not on PATH")
    return [program, "-b", "deck.cir"]


def run_deck(deck, run_dir, kit, command=None, guard=GUARD_SECONDS, report=log, group=None):
    """Run one deck in its own folder, beside a copy of the kit's .spiceinit, and parse its measurements."""
    command = command or ngspice_command()
    group = group or Group()

    # Write the deck beside the kit's .spiceinit
    folder = Path(run_dir) / deck.name
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
        (folder / "deck.cir").write_text(deck.text)
    except OSError as error:
        raise SpiceError(f"{folder}: cannot write the deck there ({error.strerror or error})") from None

    # Run with the kit named as its .spiceinit expects
    environment = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.root), OMP_NUM_THREADS="1")
    report(f"running {deck.name} in {folder}")
    start = time.monotonic()
    try:
        process = group.run(command, cwd=folder, env=environment, timeout=guard)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck.name}: ngspice did not finish within {guard} s") from None
    except OSError as error:
        raise SpiceError(f"{deck.name}: ngspice could not start ({error})") from None
    except Stopped as error:
        raise SpiceError(f"{deck.name}: {error}") from None

    # Keep both streams and fail on a non-zero exit
    try:
        (folder / "ngspice.log").write_text(process.stdout)
        (folder / "ngspice_stderr.log").write_text(process.stderr)
    except OSError as error:
        raise SpiceError(f"{folder}: cannot write the ngspice logs there ({error.strerror or error})") from None
    if process.returncode != 0:
        last = (process.stderr.strip().splitlines() or ["no message"])[-1]
        raise SpiceError(f"{deck.name}: ngspice exited with {process.returncode} ({last}); see {folder}")

    values = parse_measures(process.stdout, process.stderr, deck.measures, deck.name, deck.any_sign)
    report(f"{deck.name} done in {time.monotonic() - start:.1f} s, {len(values)} measurements")
    return values


def run_decks(decks, run_dir, kit, jobs, command=None, guard=GUARD_SECONDS, report=log):
    """Run decks at most jobs at a time and fail with every failure once all have ended.

    When the caller is stopped, as by Interrupted or KeyboardInterrupt, no queued deck starts, every running
    ngspice is killed, and the workers have ended before the stop goes on up.
    """
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise SpiceError(f"the job count must be a whole number from 1, not {jobs!r}")
    if not decks:
        raise SpiceError("no decks to run")
    names = [deck.name for deck in decks]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SpiceError(f"deck {', '.join(repeated)} appears twice and would share a run folder")

    # Make the run folder once, so that a folder that cannot be made fails in one line
    try:
        Path(run_dir).mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise SpiceError(f"{run_dir}: cannot make the run folder ({error.strerror or error})") from None

    # Collect every failure before raising
    results, failures = {}, []
    group = Group()
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {
            deck.name: pool.submit(run_deck, deck, run_dir, kit, command, guard, report, group) for deck in decks
        }
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except SpiceError as error:
                failures.append(str(error))
    except BaseException:
        group.stop()
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)
    if failures:
        raise SpiceError("\n".join(failures))
    return results
