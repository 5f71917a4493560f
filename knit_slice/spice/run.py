"""ngspice runner"""

import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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


def run_deck(deck, run_dir, kit, command=None, guard=GUARD_SECONDS, report=log):
    """Run one deck in its own folder, beside a copy of the kit's .spiceinit, and parse its measurements."""
    command = command or ngspice_command()

    # Write the deck beside the kit's .spiceinit
    folder = Path(run_dir) / deck.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck.text)

    # Run with the kit named as its .spiceinit expects
    environment = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.root), OMP_NUM_THREADS="1")
    report(f"running {deck.name} in {folder}")
    start = time.monotonic()
    try:
        process = subprocess.run(
            command, cwd=folder, env=environment, capture_output=True, text=True, timeout=guard
        )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck.name}: ngspice did not finish within {guard} s") from None
    except OSError as error:
        raise SpiceError(f"{deck.name}: ngspice could not start ({error})") from None

    # Keep both streams and fail on a non-zero exit
    (folder / "ngspice.log").write_text(process.stdout)
    (folder / "ngspice_stderr.log").write_text(process.stderr)
    if process.returncode != 0:
        last = (process.stderr.strip().splitlines() or ["no message"])[-1]
        raise SpiceError(f"{deck.name}: ngspice exited with {process.returncode} ({last}); see {folder}")

    values = parse_measures(process.stdout, process.stderr, deck.measures, deck.name, deck.any_sign)
    report(f"{deck.name} done in {time.monotonic() - start:.1f} s, {len(values)} measurements")
    return values


def run_decks(decks, run_dir, kit, jobs, command=None, guard=GUARD_SECONDS, report=log):
    """Run decks at most jobs at a time and fail with every failure once all have ended."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise SpiceError(f"the job count must be a whole number from 1, not {jobs!r}")
    if not decks:
        raise SpiceError("no decks to run")
    names = [deck.name for deck in decks]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SpiceError(f"deck {', '.join(repeated)} appears twice and would share a run folder")

    # Collect every failure before raising
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {
            deck.name: pool.submit(run_deck, deck, run_dir, kit, command, guard, report) for deck in decks
        }
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except SpiceError as error:
                failures.append(str(error))
    if failures:
        raise SpiceError("\n".join(failures))
    return results
