"""Virtual environment set-up"""

import argparse
import fcntl
import hashlib
import json
import operator
import os
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from contextlib import contextmanager
from pathlib import Path

try:
    import tomllib
except ImportError:
    sys.exit(f"setup: {sys.executable} is too old to read pyproject.toml; run this with Python 3.11 or newer")

ROOT = Path(__file__).resolve().parent.parent

# Install this pip rather than the newest, so that every set-up runs the same installer
PIP = "26.3.1"

CANDIDATES = ("python3.11", "python3", "python")
STAMP = "knit-slice-setup.json"
LOG = Path("build") / "setup.log"
PROBE = ("import sys; print('.'.join(map(str, sys.version_info[:3]))); "
         "print(getattr(sys, '_base_executable', sys.executable))")
CLAUSE = re.compile(r"\s*(~=|==|!=|<=|>=|<|>)\s*(\d+(?:\.\d+)*)(\.\*)?\s*")
COMPARE = {"==": operator.eq, "!=": operator.ne, "<=": operator.le, ">=": operator.ge,
           "<": operator.lt, ">": operator.gt}

Interpreter = namedtuple("Interpreter", "command version executable")


class SetupError(Exception):
    pass


def show(version):
    return ".".join(str(part) for part in version)


# Requirement parsing

def parse_requirement(text):
    clauses = []
    for part in text.split(","):
        match = CLAUSE.fullmatch(part)
        if not match:
            raise SetupError(f"requires-python '{text}' has a clause that cannot be read: '{part.strip()}'")
        sign, number, wildcard = match.groups()
        number = tuple(int(piece) for piece in number.split("."))
        if wildcard and sign not in ("==", "!="):
            raise SetupError(f"requires-python '{text}' puts a wildcard after {sign}")
        if sign == "~=" and len(number) < 2:
            raise SetupError(f"requires-python '{text}' needs two parts after ~=")
        clauses.append((sign, number, bool(wildcard)))
    return clauses


def allows(clause, version):
    sign, number, wildcard = clause
    if wildcard:
        same = tuple(version[:len(number)]) == number
        return same if sign == "==" else not same
    length = max(len(number), len(version))
    have = tuple(version) + (0,) * (length - len(version))
    want = number + (0,) * (length - len(number))
    if sign == "~=":
        return have >= want and tuple(version[:len(number) - 1]) == number[:-1]
    return COMPARE[sign](have, want)


def satisfies(version, clauses):
    return all(allows(clause, version) for clause in clauses)


def read_project(path):
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SetupError(f"{path} is missing") from None
    except OSError as error:
        raise SetupError(f"{path} cannot be read ({error.strerror})") from None
    try:
        project = tomllib.loads(data.decode()).get("project")
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SetupError(f"{path} is not valid TOML ({error})") from None
    text = project.get("requires-python") if isinstance(project, dict) else None
    if not isinstance(text, str):
        raise SetupError(f"{path} has no requires-python string in [project]")
    return data, text, parse_requirement(text)


# Interpreter choice

def probe(command):
    try:
        result = subprocess.run([command, "-c", PROBE], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError:
        return None
    lines = result.stdout.splitlines()
    if result.returncode != 0 or len(lines) != 2 or not re.fullmatch(r"\d+\.\d+\.\d+", lines[0]):
        return None
    return Interpreter(command, tuple(int(piece) for piece in lines[0].split(".")), lines[1])


def pick_interpreter(requested, candidates, text, clauses, probe=probe):
    if requested:
        found = probe(requested)
        if found is None:
            raise SetupError(f"PYTHON={requested} does not run as a Python interpreter")
        if not satisfies(found.version, clauses):
            raise SetupError(f"PYTHON={requested} is Python {show(found.version)}, "
                             f"which requires-python '{text}' in pyproject.toml does not allow")
        return found

    tried = []
    for name in candidates:
        found = probe(name)
        if found is None:
            tried.append(f"{name} not found")
        elif satisfies(found.version, clauses):
            return found
        else:
            tried.append(f"{name} is {show(found.version)}")
    raise SetupError(f"no Python on PATH satisfies requires-python '{text}' ({', '.join(tried)}); "
                     f"name one with PYTHON=")


def choose(requested, current, candidates, text, clauses, probe=probe):
    if not requested and current is not None and satisfies(current.version, clauses):
        return current
    return pick_interpreter(requested, candidates, text, clauses, probe)


# Venv state

def stamp_for(version, project):
    return {"python": show(version), "pip": PIP, "pyproject": hashlib.sha256(project).hexdigest()}


def read_stamp(venv):
    try:
        stamp = json.loads((venv / STAMP).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError):
        return None
    return stamp if isinstance(stamp, dict) else None


def decide(current, chosen, stamp, expected):
    if current is None:
        return "build", "it has no working interpreter"
    if current != chosen:
        return "build", f"it runs Python {show(current)}, not {show(chosen)}"
    if stamp is None:
        return "build", "it has no record of a finished install"
    if stamp != expected:
        return "install", "pyproject.toml or the pip pin changed since its last install"
    return "keep", "it matches pyproject.toml"


@contextmanager
def locked(path):
    with open(path, "rb") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            print("setup: waiting for another set-up to finish", flush=True)
            fcntl.flock(handle, fcntl.LOCK_EX)
        yield


def remove_venv(venv):
    if venv.is_symlink() or venv.is_file():
        raise SetupError(f"{venv} is not a folder; remove it or name another VENV")
    if not venv.exists():
        return
    if not (venv / "pyvenv.cfg").is_file() and any(venv.iterdir()):
        raise SetupError(f"{venv} is not a virtual environment, so it is left alone; remove it or name another VENV")
    shutil.rmtree(venv)


# Commands

def run(command, what, log, cwd):
    environment = dict(os.environ, PIP_DISABLE_PIP_VERSION_CHECK="1", PIP_ROOT_USER_ACTION="ignore",
                       PIP_NO_INPUT="1")
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "a") as output:
        output.write(f"$ {' '.join(command)}\n")
        output.flush()
        start = output.tell()
        try:
            result = subprocess.run(command, cwd=cwd, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL)
        except OSError as error:
            raise SetupError(f"{what} could not start ({error.strerror})") from None
    if result.returncode != 0:
        with open(log, "rb") as output:
            output.seek(start)
            lines = [line.strip() for line in output.read().decode(errors="replace").splitlines() if line.strip()]
        last = lines[-1] if lines else "no output"
        raise SetupError(f"{what} failed with exit {result.returncode}: {last} (whole output in {log})")


def set_up(root, venv, requested, candidates=CANDIDATES, probe=probe, run=run):
    pyproject = root / "pyproject.toml"
    project, text, clauses = read_project(pyproject)

    # Refuse a wrong PYTHON before waiting for the lock
    if requested:
        pick_interpreter(requested, candidates, text, clauses, probe)

    with locked(pyproject):
        python = venv / "bin" / "python"
        current = probe(str(python)) if python.exists() else None
        chosen = choose(requested, current, candidates, text, clauses, probe)
        expected = stamp_for(chosen.version, project)
        action, reason = decide(current and current.version, chosen.version, read_stamp(venv), expected)
        if action == "keep":
            print(f"setup: {venv.name} is up to date, with Python {show(chosen.version)}")
            return

        print(f"setup: Python {show(chosen.version)} at {chosen.executable}", flush=True)

        log = root / LOG
        log.unlink(missing_ok=True)
        if action == "build":
            if venv.exists() or venv.is_symlink():
                print(f"setup: rebuilding {venv.name}, because {reason}", flush=True)
            else:
                print(f"setup: creating {venv.name}", flush=True)
            remove_venv(venv)
            run([chosen.executable, "-m", "venv", str(venv)], f"creating {venv.name}", log, root)
        else:
            print(f"setup: reinstalling into {venv.name}, because {reason}", flush=True)

            # Drop the stamp first, so that an install cut short is rebuilt in full next time
            (venv / STAMP).unlink(missing_ok=True)

        print(f"setup: installing pip {PIP} and knit-slice with its test extras", flush=True)
        run([str(python), "-m", "pip", "install", "--quiet", f"pip=={PIP}"], f"installing pip {PIP}", log, root)
        run([str(python), "-m", "pip", "install", "--quiet", "-e", ".[test]"], "installing knit-slice", log, root)

        # Write the stamp whole or not at all
        partial = venv / f"{STAMP}.partial"
        partial.write_text(json.dumps(expected, indent=1) + "\n")
        os.replace(partial, venv / STAMP)
        print(f"setup: {venv.name} is ready")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Create or refresh the project's virtual environment")
    parser.add_argument("--python", default=os.environ.get("PYTHON") or None,
                        help="interpreter to use (default: PYTHON, else the first suitable one on PATH)")
    parser.add_argument("--venv", default=".venv", help="virtual environment folder, relative to the root")
    parser.add_argument("--root", default=str(ROOT), help="project root holding pyproject.toml")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    try:
        set_up(root, root / args.venv, args.python)
    except SetupError as error:
        print(f"setup: error: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("setup: interrupted, so the next set-up starts over", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
