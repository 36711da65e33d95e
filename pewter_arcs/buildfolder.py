"""One command at a time in a build folder, and files checked writable before any run."""

import fcntl
import os
import shutil
import tempfile
import time
from pathlib import Path

LOCK = "pewter-arcs.lock"
# holder's line: reads before naming no process
HOLDER_READS = 100
HOLDER_WAIT = 0.01


class BuildFolderError(Exception):
    pass


def folder_problem(folder):
    """Why no file can be made in a folder; None where one can. Nothing is created: the
    probe is made in the folder, or in the nearest one above it that exists."""
    folder = Path(folder).absolute()
    above = next(path for path in [folder, *folder.parents] if path.exists())
    if not above.is_dir():
        return f"{above} is a file"
    try:
        with tempfile.NamedTemporaryFile(dir=above, prefix=".pewter-arcs-probe-"):
            pass
    except OSError as error:
        return f"{error.strerror or error} in {above}"
    return None


def writable_folder(folder, what):
    problem = folder_problem(folder)
    if problem:
        raise BuildFolderError(f"{what} {folder} cannot be written: {problem}")


def writable_file(path, what):
    path = Path(path)
    problem = None
    if path.is_dir():
        problem = "it is a folder"
    elif path.exists() and not os.access(path, os.W_OK):
        problem = "permission denied"
    else:
        problem = folder_problem(path.parent)
    if problem:
        raise BuildFolderError(f"{what} {path} cannot be written: {problem}")


def live_holder(text):
    """(pid, command) of a whole line naming a live process; None for an empty, half-written,
    garbled or stale line."""
    if not text.endswith("\n") or text.count("\n") != 1:
        return None
    pid, _, command = text.strip().partition(" ")
    if not pid.isdigit() or not command:
        return None
    try:
        os.kill(int(pid), 0)
    except ProcessLookupError:
        return None
    except PermissionError:
        pass
    return int(pid), command


def read_holder(handle):
    """The lock holder's line. The holder writes it just after taking the lock, and a line
    left by a killed holder stays until the next one truncates it, so a read can fall in
    either gap: read again, a fixed number of times."""
    for read in range(HOLDER_READS):
        if read:
            time.sleep(HOLDER_WAIT)
        holder = live_holder(os.pread(handle, 4096, 0).decode(errors="replace"))
        if holder:
            return holder
    return None


class BuildFolder:
    """Holds build/pewter-arcs.lock for the life of one command.

    The lock is a flock, so it ends with the process however the process ends. A second
    command on the same folder stops at once and names the process that holds it.
    """

    def __init__(self, path, command):
        self.path = Path(path)
        self.command = command
        self.handle = None

    def __enter__(self):
        writable_folder(self.path, "build folder")
        self.path.mkdir(parents=True, exist_ok=True)
        handle = os.open(self.path / LOCK, os.O_RDWR | os.O_CREAT, 0o644)
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            holder = read_holder(handle)
            os.close(handle)
            who = f"process {holder[0]} ({holder[1]})" if holder else "another pewter-arcs process"
            raise BuildFolderError(f"build folder {self.path} is in use by {who}; wait for it "
                                   "to end or give another --build")
        os.ftruncate(handle, 0)
        os.write(handle, f"{os.getpid()} {self.command}\n".encode())
        self.handle = handle
        # runs left half-made by a command that was stopped; nothing else can be filling them
        for partial in (self.path / "runs").glob("*.partial-*"):
            shutil.rmtree(partial, ignore_errors=True)
        return self

    def __exit__(self, *exception):
        os.ftruncate(self.handle, 0)
        os.close(self.handle)
        self.handle = None
        return False
