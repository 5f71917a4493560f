"""Child processes and stopping signals"""

import os
import shutil
import signal
import subprocess
import threading
from contextlib import contextmanager

STOPPING = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)


class Stopped(Exception):
    """A child that was not started, or was killed, because its group is stopping."""


class Interrupted(BaseException):
    """A stopping signal, raised in the main thread so that every child and run folder goes first."""

    @property
    def number(self):
        return self.args[0]

    @property
    def name(self):
        return signal.Signals(self.number).name

    @property
    def status(self):
        return 128 + self.number


def kill(process):
    """Kill a child's whole session, so that the tools it started go with it."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass


class Group:
    """Children started together, each in a session of its own, which stop() kills at once.

    A child in its own session does not see the terminal's Ctrl-C, so only the command decides when it ends.
    """

    def __init__(self):
        self.lock = threading.Lock()
        self.live = set()
        self.stopping = False

    def run(self, command, cwd=None, env=None, timeout=None):
        """Run one child to its end and return its CompletedProcess, its output read as text."""
        with self.lock:
            if self.stopping:
                raise Stopped(f"{command[0]} was not started, because the run is stopping")
            process = subprocess.Popen(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                       stderr=subprocess.PIPE, text=True, start_new_session=True)
            self.live.add(process)
        try:
            stdout, stderr = process.communicate(timeout=timeout)
        except BaseException:
            kill(process)
            process.communicate()
            raise
        finally:
            with self.lock:
                self.live.discard(process)

        if self.stopping:
            raise Stopped(f"{command[0]} was killed, because the run is stopping")
        return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)

    def stop(self):
        """Start no more children and kill every live one."""
        with self.lock:
            self.stopping = True
            live = list(self.live)
        for process in live:
            kill(process)


def run(command, cwd=None, env=None, timeout=None):
    """Run one child in a session of its own, killed with everything it started when the caller is stopped."""
    return Group().run(command, cwd, env, timeout)


@contextmanager
def stopping_signals():
    """Turn the first SIGINT, SIGTERM or SIGHUP into Interrupted in the main thread, and ignore the rest.

    A second signal is dropped rather than raised, so that it cannot cut short the cleanup that the first began.
    """
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    received = []

    def handler(number, frame):
        if received:
            return
        received.append(number)
        raise Interrupted(number)

    previous = {}
    try:
        for number in STOPPING:
            previous[number] = signal.signal(number, handler)
        yield
    finally:
        for number, action in previous.items():
            signal.signal(number, action)


@contextmanager
def removed_when_stopped(*folders):
    """Remove the folders when the block is stopped by Interrupted or KeyboardInterrupt, and let the stop go on."""
    try:
        yield
    except (Interrupted, KeyboardInterrupt):
        for folder in folders:
            shutil.rmtree(folder, ignore_errors=True)
        raise
