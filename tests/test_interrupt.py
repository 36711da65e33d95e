"""A characterisation stopped part-way by Ctrl-C or SIGTERM, and the command after it."""

import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

import pewter_arcs

# the package under test, which need not be the installed one
PACKAGE_ROOT = Path(pewter_arcs.__file__).resolve().parent.parent
WORKERS = 2
# Runs each command finishes before the holder keeps the rest in flight. Discovery of DFFHQNx2
# runs one walk, then a batch of six, so both counts leave two runs of that batch held.
FIRST_FINISHED = 3
SECOND_FINISHED = 2
START_WAIT = 60
STOP_WAIT = 20
POLL = 0.05
PROGRESS = re.compile(r"\S+: discovery|discovery [\w ]+: \d+ of \d+ done, \d+ failed")
RUN_FOLDER = re.compile(r"[0-9a-f]{20}")

# Stands in for ngspice on PATH. Every run is a real ngspice run, and every run after the
# first HOLD_AFTER then waits, so that the signal always finds runs finished and runs in flight.
HOLDER = """\
import fcntl, os, subprocess, sys, time

run = os.path.basename(os.getcwd()).split(".")[0]
with open(os.environ["HOLD_LOG"], "a+") as log:
    fcntl.flock(log, fcntl.LOCK_EX)
    log.seek(0)
    started = sum(line.startswith("start ") for line in log)
    log.write(f"start {run} {os.getpid()}\\n")
status = subprocess.call([os.environ["HOLD_NGSPICE"], *sys.argv[1:]])
if started >= int(os.environ["HOLD_AFTER"]):
    with open(os.environ["HOLD_LOG"], "a") as log:
        log.write(f"held {run} {os.getpid()}\\n")
    time.sleep(300)
sys.exit(status)
"""


@pytest.fixture
def holder(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path / "holder"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!{sys.executable}\n{HOLDER}")
    script.chmod(0o755)
    return folder, ngspice


def start(holder, build, log, hold_after, stderr):
    folder, ngspice = holder
    python_path = filter(None, [str(PACKAGE_ROOT), os.environ.get("PYTHONPATH")])
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}",
                       HOLD_NGSPICE=ngspice, HOLD_LOG=str(log), HOLD_AFTER=str(hold_after),
                       PYTHONPATH=os.pathsep.join(python_path))
    command = [sys.executable, "-m", "pewter_arcs.cli", "characterise", "DFFHQNx2", "--build",
               str(build), "--workers", str(WORKERS)]
    with open(stderr, "w") as handle:
        return subprocess.Popen(command, cwd=build.parent, stdin=subprocess.DEVNULL,
                                stdout=subprocess.DEVNULL, stderr=handle, env=environment,
                                start_new_session=True)


def logged(log, word):
    """Run folder and process of every line of the holder's log that begins with word."""
    if not log.is_file():
        return []
    return [(line.split()[1], int(line.split()[2])) for line in log.read_text().splitlines()
            if line.startswith(word + " ")]


def listing(build):
    runs = build / "runs"
    return sorted(path.name for path in runs.iterdir()) if runs.is_dir() else []


def finished(build):
    return {name for name in listing(build) if RUN_FOLDER.fullmatch(name)}


def wait_for_held(process, build, log, count, stderr):
    deadline = time.monotonic() + START_WAIT
    while not (len(finished(build)) == count and len(logged(log, "held")) == WORKERS):
        if process.poll() is not None:
            pytest.fail(f"the command ended with {process.returncode} before its runs were held:"
                        f" {stderr.read_text()}")
        if time.monotonic() > deadline:
            pytest.fail(f"{len(finished(build))} runs finished and {len(logged(log, 'held'))} "
                        f"held after {START_WAIT} s, waiting for {count} and {WORKERS}")
        time.sleep(POLL)


def stop(process, signum, to_group):
    if to_group:
        # as Ctrl-C at a terminal sends it
        os.killpg(process.pid, signum)
    else:
        process.send_signal(signum)
    try:
        return process.wait(timeout=STOP_WAIT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        pytest.fail(f"the command had not ended {STOP_WAIT} s after {signum.name}")


def check_stopped(status, signum, stderr, build, kept, log):
    assert status == 128 + signum
    lines = stderr.read_text().splitlines()
    assert lines and lines[-1].startswith(f"pewter-arcs: stopped by {signum.name}; "), lines
    assert all(PROGRESS.fullmatch(line) for line in lines[:-1]), lines
    # no failed or half-made folder, and none finished after the signal
    assert set(listing(build)) == kept
    for _, pid in logged(log, "start"):
        with pytest.raises(ProcessLookupError):
            os.kill(pid, 0)


def raw_files(build, names):
    return {name: (build / "runs" / name / "out.raw").stat().st_ino for name in names}


def test_a_stopped_characterisation_keeps_finished_runs_only(holder, tmp_path):
    build = tmp_path / "build"
    first_log, second_log = tmp_path / "first.log", tmp_path / "second.log"
    stderr = tmp_path / "stderr.txt"
    processes = []
    try:
        # Ctrl-C with runs finished and both workers in a run
        first = start(holder, build, first_log, FIRST_FINISHED, stderr)
        processes.append(first)
        wait_for_held(first, build, first_log, FIRST_FINISHED, stderr)
        kept = finished(build)
        held = {run for run, _ in logged(first_log, "held")}
        status = stop(first, signal.SIGINT, to_group=True)
        check_stopped(status, signal.SIGINT, stderr, build, kept, first_log)
        assert len(logged(first_log, "start")) == FIRST_FINISHED + WORKERS
        raws = raw_files(build, kept)

        # the next command starts where the first stopped, then SIGTERM
        second = start(holder, build, second_log, SECOND_FINISHED, stderr)
        processes.append(second)
        wait_for_held(second, build, second_log, FIRST_FINISHED + SECOND_FINISHED, stderr)
        started = [run for run, _ in logged(second_log, "start")]
        assert not set(started) & kept
        assert set(started[:SECOND_FINISHED]) == held
        status = stop(second, signal.SIGTERM, to_group=False)
        check_stopped(status, signal.SIGTERM, stderr, build,
                      kept | set(started[:SECOND_FINISHED]), second_log)
        assert len(logged(second_log, "start")) == SECOND_FINISHED + WORKERS
        assert raw_files(build, kept) == raws
    finally:
        for process in processes:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
        # holders that a failed stop left behind, each in a session of its own
        for _, pid in logged(first_log, "held") + logged(second_log, "held"):
            try:
                if str(holder[0]).encode() in Path(f"/proc/{pid}/cmdline").read_bytes():
                    os.killpg(pid, signal.SIGKILL)
            except (FileNotFoundError, ProcessLookupError):
                pass
