"""Tests of the staged install of views"""

import errno
import os
import select
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

import pytest

from knit_slice.views import build, install
from knit_slice.views.install import InstallError, PartialInstall, write_all

ROOT = Path(__file__).resolve().parent.parent
PYTHON = sys.executable
OLD = {"lef/ks_a_1.lef": "old lef a\n", "verilog/ks_a_1.v": "old verilog a\n",
       "lef/ks_b_1.lef": "old lef b\n", "verilog/ks_b_1.v": "old verilog b\n"}


def plant(root, files=OLD):
    for relative, text in files.items():
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        (root / relative).write_text(text)


def new_views():
    return {Path(relative): text.replace("old", "new") for relative, text in OLD.items()}


def texts(root, relatives):
    return {str(relative): (root / relative).read_text() if (root / relative).is_file() else None
            for relative in relatives}


def staging_folders(root):
    return sorted(path.name for path in Path(root).iterdir() if path.name.startswith(install.PREFIX))


def files_under(root):
    return sorted(path.relative_to(root).as_posix() for path in Path(root).rglob("*") if not path.is_dir())


class Moves:
    """Wrap os.replace and count the moves of staged views into place."""

    def __init__(self, monkeypatch, before=None, after=None):
        self.real = os.replace
        self.before = before
        self.after = after
        self.count = 0
        monkeypatch.setattr(os, "replace", self)

    def __call__(self, source, target):
        into_place = f"{os.sep}new{os.sep}" in str(source) and install.PREFIX in str(source)
        self.count += into_place
        if self.before:
            self.before(self, source, target, into_place)
        self.real(source, target)
        if self.after:
            self.after(self, source, target, into_place)


class Raised(Exception):
    pass


@pytest.fixture(autouse=True)
def interruptible():
    """Give SIGINT its usual handler, which a shell leaves ignored in a background job."""
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    yield
    signal.signal(signal.SIGINT, previous)


def raise_signal_exception(number, frame):
    raise Raised(signal.Signals(number).name)


# Interrupts

@contextmanager
def signal_watch():
    """Keep a second thread open to signals and give the read end of the signal wakeup pipe."""
    read, write = os.pipe()
    os.set_blocking(write, False)
    previous = signal.set_wakeup_fd(write)
    stop = threading.Event()
    worker = threading.Thread(target=stop.wait)
    worker.start()
    try:
        yield read
    finally:
        stop.set()
        worker.join()
        signal.set_wakeup_fd(previous)
        os.close(read)
        os.close(write)


def send(number, route, watch):
    """Send a signal to this process and return once it is held or taken by a thread."""
    if route == "main thread":
        signal.pthread_kill(threading.main_thread().ident, number)
        assert number in signal.sigpending()
        return

    # Wait until the C handler in some thread has written the wakeup byte, so the
    # signal is already tripped when this returns
    os.kill(os.getpid(), number)
    ready, _, _ = select.select([watch], [], [], 10)
    assert ready, f"{signal.Signals(number).name} was not taken within 10 s"
    assert os.read(watch, 16) == bytes([number])


@contextmanager
def raising_handler(number):
    """Make SIGTERM and SIGHUP raise Raised instead of ending the test process."""
    if number == signal.SIGINT:
        yield KeyboardInterrupt
        return
    previous = signal.signal(number, raise_signal_exception)
    try:
        yield Raised
    finally:
        signal.signal(number, previous)


ROUTES = ["process", "main thread"]
NUMBERS = [signal.SIGINT, signal.SIGTERM, signal.SIGHUP]


@pytest.mark.parametrize("route", ROUTES)
@pytest.mark.parametrize("number", NUMBERS)
def test_signal_after_first_move_lands_after_all_are_installed(tmp_path, monkeypatch, number, route):
    print(f"sending {signal.Signals(number).name} to the {route} after the first view is moved into place")
    plant(tmp_path)

    with signal_watch() as watch, raising_handler(number) as expected:
        def interrupt(moves, source, target, into_place):
            if into_place and moves.count == 1:
                send(number, route, watch)

        moves = Moves(monkeypatch, after=interrupt)
        with pytest.raises(expected):
            write_all(new_views(), tmp_path)
    assert moves.count == 4
    assert texts(tmp_path, OLD) == {r: t.replace("old", "new") for r, t in OLD.items()}
    assert staging_folders(tmp_path) == []
    assert number not in signal.pthread_sigmask(signal.SIG_BLOCK, ())


@pytest.mark.parametrize("route", ROUTES)
def test_signal_right_after_staging_folder_is_made_installs_nothing(tmp_path, monkeypatch, route):
    print(f"sending SIGINT to the {route} right after the staging folder is made")
    plant(tmp_path)
    real = tempfile.mkdtemp
    made = []

    with signal_watch() as watch:
        def interrupted(*args, **keywords):
            folder = real(*args, **keywords)
            made.append(folder)
            send(signal.SIGINT, route, watch)
            return folder

        monkeypatch.setattr(tempfile, "mkdtemp", interrupted)
        with pytest.raises(KeyboardInterrupt):
            write_all(new_views(), tmp_path)
    assert Path(made[0]).parent == tmp_path
    assert texts(tmp_path, OLD) == OLD
    assert files_under(tmp_path) == sorted(OLD)
    assert staging_folders(tmp_path) == []


def test_signal_while_staging_leaves_the_old_views(tmp_path):
    print("sending SIGINT to the process while the second view is written into the staging folder")
    plant(tmp_path)
    pending = []

    class Interrupting:
        def to_gds(self, path):
            Path(path).write_bytes(b"half")
            signal.pthread_kill(threading.main_thread().ident, signal.SIGINT)
            pending.append(signal.sigpending())

    outputs = new_views()
    outputs[Path("build/gds/ks_a_1.gds")] = Interrupting()
    with pytest.raises(KeyboardInterrupt):
        write_all(outputs, tmp_path)
    assert pending == []
    assert texts(tmp_path, OLD) == OLD
    assert files_under(tmp_path) == sorted(OLD)
    assert staging_folders(tmp_path) == []


ENDING = """
import os, select, signal, sys, tempfile
from pathlib import Path
from knit_slice.views import build, install

root, number, moment = Path(sys.argv[1]), int(sys.argv[2]), sys.argv[3]
signal.signal(number, signal.SIG_DFL)
read, write = os.pipe()
os.set_blocking(write, False)
signal.set_wakeup_fd(write)


def send():
    # Wait until the signal is taken, or held pending where the install blocks it
    os.kill(os.getpid(), number)
    for _ in range(1000):
        if number in signal.sigpending() or select.select([read], [], [], 0.01)[0]:
            return
    raise AssertionError("the signal was neither taken nor held after 1000 polls")


class Sending:
    def to_gds(self, path):
        Path(path).write_text("half")
        send()


def made(*args, **keywords):
    folder = mkdtemp(*args, **keywords)
    send()
    return folder


def replace(source, target):
    move(source, target)
    if os.sep + "new" + os.sep in str(source) and str(target).endswith("ks_a_1.lef"):
        send()


mkdtemp, move = tempfile.mkdtemp, os.replace
tempfile.mkdtemp, os.replace = (made, move) if moment == "made" else (mkdtemp, replace)
outputs = {Path(relative): "new " + relative for relative in ["lef/ks_a_1.lef", "verilog/ks_a_1.v"]}
if moment == "staging":
    outputs = {Path("build/gds/ks_a_1.gds"): Sending(), **outputs}
install.write_all(outputs, root)
print("write_all returned")
"""


@pytest.mark.parametrize("moment, views", [("made", "old"), ("staging", "old"), ("moved", "new")])
@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGHUP])
def test_ending_signal_removes_the_staging_folder_first(tmp_path, number, moment, views):
    when = {"made": "right after the staging folder is made", "staging": "while a view is staged",
            "moved": "after the first view is moved into place"}[moment]
    print(f"sending {signal.Signals(number).name} at its default action {when}")
    planted = {"lef/ks_a_1.lef": "old lef/ks_a_1.lef", "verilog/ks_a_1.v": "old verilog/ks_a_1.v"}
    plant(tmp_path, planted)
    result = subprocess.run([PYTHON, "-c", ENDING, str(tmp_path), str(int(number)), moment], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == -number, result.stderr
    assert result.stdout == "" and result.stderr == ""
    assert texts(tmp_path, planted) == {r: t.replace("old", views) for r, t in planted.items()}
    assert staging_folders(tmp_path) == []
    if views == "old":
        assert files_under(tmp_path) == sorted(planted)


def test_held_signals_restores_the_mask_after_an_error():
    print("raising inside held signals and reading the mask afterwards")
    before = signal.pthread_sigmask(signal.SIG_BLOCK, ())
    with pytest.raises(Raised):
        with install.held_signals():
            assert install.HELD <= signal.pthread_sigmask(signal.SIG_BLOCK, ())
            raise Raised("inside")
    assert signal.pthread_sigmask(signal.SIG_BLOCK, ()) == before


def test_held_signals_opens_the_mask_before_a_restored_handler_runs(monkeypatch):
    print("running a restored handler that raises while held signals puts the handlers back")
    before = signal.pthread_sigmask(signal.SIG_BLOCK, ())
    original = {number: signal.getsignal(number) for number in install.HELD}
    real = signal.signal
    masks = []

    # Let the first handler put back run at once, as a signal taken by another thread would
    def putting_back(number, handler):
        previous = real(number, handler)
        if handler is original[number] and not masks:
            masks.append(signal.pthread_sigmask(signal.SIG_BLOCK, ()))
            raise Raised("the restored handler ran")
        return previous

    monkeypatch.setattr(signal, "signal", putting_back)
    with pytest.raises(Raised):
        with install.held_signals():
            pass
    monkeypatch.undo()
    assert masks == [before]
    assert {number: signal.getsignal(number) for number in install.HELD} == original
    assert signal.pthread_sigmask(signal.SIG_BLOCK, ()) == before


def test_held_signals_leaves_other_threads_alone():
    print("entering held signals from a second thread")
    masks = []

    def run():
        with install.held_signals():
            masks.append(signal.pthread_sigmask(signal.SIG_BLOCK, ()))

    worker = threading.Thread(target=run)
    worker.start()
    worker.join()
    assert masks == [signal.pthread_sigmask(signal.SIG_BLOCK, ())]


# Failed moves

def test_staging_folder_left_after_install_fails_with_one_line(tmp_path, monkeypatch):
    print("installing the views while the staging folder cannot be removed")
    plant(tmp_path)
    monkeypatch.setattr(shutil, "rmtree", lambda path, ignore_errors=False: None)
    with pytest.raises(InstallError) as caught:
        write_all(new_views(), tmp_path)
    [folder] = staging_folders(tmp_path)
    assert str(caught.value) == f"{tmp_path / folder}: the views are installed but the staging folder cannot be removed"
    assert texts(tmp_path, OLD) == {r: t.replace("old", "new") for r, t in OLD.items()}


def test_third_move_failure_puts_the_first_two_back(tmp_path, monkeypatch):
    print("failing the third move into place with an I/O error")
    plant(tmp_path)

    def fail(moves, source, target, into_place):
        if into_place and moves.count == 3:
            raise OSError(errno.EIO, os.strerror(errno.EIO), str(target))

    Moves(monkeypatch, before=fail)
    with pytest.raises(InstallError) as caught:
        write_all(new_views(), tmp_path)
    assert type(caught.value) is InstallError
    assert str(caught.value) == (f"{tmp_path / 'lef/ks_b_1.lef'}: cannot install the view (Input/output error), "
                                 "so every view was put back as it was")
    assert texts(tmp_path, OLD) == OLD
    assert files_under(tmp_path) == sorted(OLD)
    assert staging_folders(tmp_path) == []


def test_failure_after_a_new_folder_removes_the_new_view_and_folder(tmp_path, monkeypatch):
    print("failing the second move after the first made a new folder")
    plant(tmp_path)

    def fail(moves, source, target, into_place):
        if into_place and moves.count == 2:
            raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), str(target))

    Moves(monkeypatch, before=fail)
    outputs = {Path("build/lef/ks_a_1.lef"): "new lef a\n", Path("lef/ks_a_1.lef"): "new lef a\n"}
    with pytest.raises(InstallError, match=r"lef/ks_a_1\.lef: cannot install the view \(No space left on device\)"):
        write_all(outputs, tmp_path)
    assert texts(tmp_path, OLD) == OLD
    assert not (tmp_path / "build").exists()
    assert staging_folders(tmp_path) == []


def test_folder_in_the_way_fails_and_puts_back(tmp_path):
    print("installing into verilog/ when verilog is a file")
    plant(tmp_path, {"lef/ks_a_1.lef": "old lef a\n", "verilog": "a file where a folder belongs\n"})
    outputs = {Path("lef/ks_a_1.lef"): "new lef a\n", Path("verilog/ks_a_1.v"): "new verilog a\n"}
    with pytest.raises(InstallError) as caught:
        write_all(outputs, tmp_path)
    assert str(caught.value) == (f"{tmp_path / 'verilog/ks_a_1.v'}: cannot install the view (Not a directory), "
                                 "so every view was put back as it was")
    assert (tmp_path / "lef/ks_a_1.lef").read_text() == "old lef a\n"
    assert (tmp_path / "verilog").read_text() == "a file where a folder belongs\n"
    assert staging_folders(tmp_path) == []


def test_failed_put_back_keeps_the_old_views_in_the_staging_folder(tmp_path, monkeypatch):
    print("failing the third move and the put-back of the first view")
    plant(tmp_path)

    def fail(moves, source, target, into_place):
        if into_place and moves.count == 3:
            raise OSError(errno.EIO, os.strerror(errno.EIO), str(target))
        if f"{os.sep}old{os.sep}" in str(source) and str(target).endswith("lef/ks_a_1.lef"):
            raise OSError(errno.EIO, os.strerror(errno.EIO), str(target))

    Moves(monkeypatch, before=fail)
    with pytest.raises(PartialInstall) as caught:
        write_all(new_views(), tmp_path)
    [folder] = staging_folders(tmp_path)
    assert str(caught.value) == (f"{tmp_path / 'lef/ks_b_1.lef'}: cannot install the view (Input/output error), "
                                 f"and the old views kept in {tmp_path / folder} could not all be put back")
    assert (tmp_path / folder / "old/lef/ks_a_1.lef").read_text() == "old lef a\n"
    assert texts(tmp_path, OLD) == dict(OLD, **{"lef/ks_a_1.lef": "new lef a\n"})


# Unwritable roots

@pytest.mark.parametrize("error", [OSError(errno.EROFS, os.strerror(errno.EROFS)),
                                   PermissionError(errno.EACCES, os.strerror(errno.EACCES))])
def test_unwritable_root_fails_with_one_line(tmp_path, monkeypatch, error):
    print(f"making the staging folder fails with {error.strerror}")

    def refuse(*args, **keywords):
        raise error

    monkeypatch.setattr(tempfile, "mkdtemp", refuse)
    plant(tmp_path)
    with pytest.raises(InstallError) as caught:
        write_all(new_views(), tmp_path)
    assert str(caught.value) == f"{tmp_path}: cannot write the views there ({error.strerror})"
    assert texts(tmp_path, OLD) == OLD
    assert staging_folders(tmp_path) == []


def test_full_disk_while_staging_fails_with_one_line(tmp_path):
    print("writing a staged view fails with no space left")
    plant(tmp_path)

    class Full:
        def to_gds(self, path):
            raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), str(path))

    outputs = new_views()
    outputs[Path("build/gds/ks_a_1.gds")] = Full()
    with pytest.raises(InstallError) as caught:
        write_all(outputs, tmp_path)
    assert str(caught.value) == f"{tmp_path / 'build/gds/ks_a_1.gds'}: cannot write the view (No space left on device)"
    assert texts(tmp_path, OLD) == OLD
    assert staging_folders(tmp_path) == []


def test_missing_root_fails(tmp_path):
    print("writing into a folder that does not exist")
    with pytest.raises(InstallError) as caught:
        write_all(new_views(), tmp_path / "none")
    assert str(caught.value) == f"{tmp_path / 'none'}: the output folder does not exist"
    assert files_under(tmp_path) == []


CLI = """
import errno, os, sys, tempfile
from pathlib import Path
from knit_slice import cli
from knit_slice.views import build

root = Path(sys.argv[1])
code = int(sys.argv[3])


def refuse(*args, **keywords):
    raise OSError(code, os.strerror(code))


tempfile.mkdtemp = refuse
build_cells, build_primitives = build.build, build.build_primitives
build.build = lambda names, **keywords: build_cells(names, root=root, log=lambda line: None, **keywords)
build.build_primitives = lambda **keywords: build_primitives(root=root, log=lambda line: None)
sys.exit(cli.main(sys.argv[2].split()))
"""


@pytest.mark.parametrize("command, code", [("cells build ks_tapfill_1", errno.EROFS),
                                           ("primitives build", errno.EACCES)])
def test_unwritable_root_through_the_command_line(tmp_path, command, code):
    print(f"running knit-slice {command} with the staging folder refused as {os.strerror(code)}")
    result = subprocess.run([PYTHON, "-c", CLI, str(tmp_path), command, str(code)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1, result.stderr
    assert result.stderr == f"knit-slice: error: {tmp_path}: cannot write the views there ({os.strerror(code)})\n"
    assert files_under(tmp_path) == []


# Real interrupts of a build

PROBE = """
import sys
from pathlib import Path
from knit_slice.views import build, install

stage, move = install.stage, install.install


def staging(*args):
    print("phase staging", flush=True)
    return stage(*args)


def moving(*args):
    print("phase moving", flush=True)
    return move(*args)


install.stage, install.install = staging, moving
build.build(["ks_tapfill_1", "ks_xor2_1"], root=Path(sys.argv[1]), install=True,
            log=lambda line: print(line, flush=True))
print("phase done", flush=True)
"""
PROBED = ["ks_tapfill_1", "ks_xor2_1"]
NUMPY_IMPORT = "ImportError: numpy._core.multiarray failed to import"
COMMITTED = [f"lef/{name}.lef" for name in PROBED] + [f"verilog/{name}.v" for name in PROBED]

# Delays picked from measured runs of this probe, timed from the start of the subprocess. The imports
# end and the cells are drawn by about 0.19 s, staging starts 0.5 ms after the last cell is drawn,
# moving 2.5 ms after it and the build is done 6 ms after it. A slower machine shifts the phases later.
FROM_START = [0.03, 0.10, 0.185, 0.195, 0.2, 0.6]
AFTER_DRAWING = [0.0, 0.0005, 0.001, 0.002, 0.0025, 0.003, 0.004, 0.006]


def probe(root, delay, from_start):
    errors = root.parent / f"{root.name}.stderr"
    with open(errors, "w") as stderr:
        process = subprocess.Popen([PYTHON, "-u", "-c", PROBE, str(root)], cwd=ROOT,
                                   stdout=subprocess.PIPE, stderr=stderr, text=True)
    start = time.monotonic()
    lines = []
    if not from_start:
        for line in iter(process.stdout.readline, ""):
            lines.append(line.strip())
            if line.startswith("cells build: drew ks_xor2_1"):
                break
        time.sleep(delay)
    else:
        time.sleep(max(0.0, delay - (time.monotonic() - start)))
    process.send_signal(signal.SIGINT)

    # Read the rest through the same buffered reader, which may already hold the next lines
    lines += process.stdout.read().splitlines()
    process.stdout.close()
    code = process.wait(timeout=60)
    return code, lines, errors.read_text()


def test_sigint_during_a_real_build_changes_the_views_as_a_whole(tmp_path):
    print(f"interrupting {len(FROM_START) + len(AFTER_DRAWING)} builds of {', '.join(PROBED)} with SIGINT")
    reference = tmp_path / "reference"
    reference.mkdir()
    build.build(PROBED, root=reference, install=True, log=lambda line: None)
    new = texts(reference, COMMITTED)
    every = files_under(reference)
    old = {relative: f"old {relative}\n" for relative in COMMITTED}

    outcomes = []
    for index, (delay, from_start) in enumerate([(d, True) for d in FROM_START] + [(d, False) for d in AFTER_DRAWING]):
        root = tmp_path / f"run{index}"
        root.mkdir()
        plant(root, old)
        code, lines, err = probe(root, delay, from_start)
        phases = [line.split()[1] for line in lines if line.startswith("phase ")]
        landed = phases[-1] if phases else "before staging"
        committed = texts(root, COMMITTED)
        state = "new" if committed == new else "old" if committed == old else "mixed"
        anchor = "after start" if from_start else "after drawing"
        print(f"  SIGINT {delay:.4f} s {anchor}: exit {code}, last phase {landed}, views {state}")
        outcomes.append(state)

        # Let a SIGINT during start-up end with exit 1, as an ImportError inside the numpy import or,
        # on a loaded machine where the early signals land sooner, as Python's fatal error in its site import.
        last = err.rstrip().splitlines()[-1] if err.strip() else ""
        if code == 1 and not phases:
            assert last == NUMPY_IMPORT or (last == "KeyboardInterrupt" and "init_import_site" in err), err
        else:
            assert code in (0, -signal.SIGINT), err
            assert last == "" or last.startswith("KeyboardInterrupt"), err

        # Check the views changed as a whole and the staging folder is gone
        assert state in ("old", "new"), committed
        assert staging_folders(root) == []
        if state == "new":
            assert "moving" in phases
            assert files_under(root) == every
        else:
            assert "moving" not in phases
            assert files_under(root) == sorted(COMMITTED)
    print(f"  {outcomes.count('old')} runs left the old views, {outcomes.count('new')} the new")
