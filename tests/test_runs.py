"""Run folders that are complete or run again, and one command a build folder."""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from pewter_arcs import spice
from pewter_arcs.spice import SimulationError, Simulator

ROOT = Path(__file__).resolve().parent.parent
DECK = (Path(__file__).parent / "cases" / "rc_small.sp").read_text()
POLLS = 1200
POLL = 0.05


@pytest.fixture
def rc(kit, tmp_path):
    simulator = Simulator(kit, tmp_path)
    netlist = Path(__file__).parent / "cases" / "rc_small.sp"
    simulator.run(DECK, netlist)
    return simulator, netlist, simulator.folder(DECK, netlist)


def test_a_complete_folder_is_read_again(rc):
    simulator, netlist, folder = rc
    simulator.run(DECK, netlist)
    assert (simulator.runs, simulator.reused) == (1, 1)
    assert sorted(path.name for path in folder.parent.iterdir()) == [folder.name]


@pytest.mark.parametrize("damage", ["no mark", "raw cut short", "raw altered", "mark garbled",
                                    "earlier mark"])
def test_a_folder_that_is_not_complete_is_run_again(rc, damage):
    simulator, netlist, folder = rc
    raw, mark = folder / spice.RAW, folder / spice.MARK
    if damage == "no mark":
        mark.unlink()
    elif damage == "raw cut short":
        raw.write_bytes(raw.read_bytes()[:-40])
    elif damage == "raw altered":
        blob = bytearray(raw.read_bytes())
        blob[-3] ^= 0x55
        raw.write_bytes(bytes(blob))
    elif damage == "mark garbled":
        mark.write_text("ok\n")
    else:
        # the done file of earlier versions, which held no size or digest
        mark.unlink()
        (folder / "done").write_text("ok\n")
    simulator.run(DECK, netlist)
    assert (simulator.runs, simulator.reused) == (2, 0)
    assert (folder / spice.MARK).is_file()


def test_a_half_made_folder_is_never_read(rc):
    simulator, netlist, folder = rc
    partial = folder.with_name(f"{folder.name}.partial-1-2")
    folder.rename(partial)
    simulator.run(DECK, netlist)
    assert simulator.runs == 2 and folder.is_dir()


def test_a_failed_run_is_kept_apart_and_named(kit, tmp_path):
    simulator = Simulator(kit, tmp_path)
    netlist = Path(__file__).parent / "cases" / "rc_small.sp"
    broken = DECK.replace("R1 in out 1k", "X1 in out nokit")
    with pytest.raises(SimulationError) as caught:
        simulator.run(broken, netlist)
    folder = simulator.folder(broken, netlist)
    kept = folder.with_name(f"{folder.name}.failed")
    message = str(caught.value)
    assert str(kept) in message and "nokit" in message
    assert kept.is_dir() and not folder.exists()
    assert not list(tmp_path.glob("runs/*.partial-*"))


def test_ngspice_missing_is_found_before_any_run(kit, tmp_path):
    with pytest.raises(SimulationError, match="nokit-spice is not on PATH"):
        Simulator(kit, tmp_path, ngspice="nokit-spice")


def test_a_second_command_on_a_held_folder_stops(tmp_path):
    from pewter_arcs.buildfolder import BuildFolder, BuildFolderError

    with BuildFolder(tmp_path, "pewter-arcs characterise DHLx1"):
        with pytest.raises(BuildFolderError) as caught:
            with BuildFolder(tmp_path, "pewter-arcs characterise DHLx1"):
                pass
        assert f"in use by process {os.getpid()} (pewter-arcs characterise DHLx1)" in \
            str(caught.value)
    with BuildFolder(tmp_path, "again"):
        pass


@pytest.fixture
def held(tmp_path):
    """The build folder's lock taken with no holder's line yet, as just after a flock."""
    import fcntl

    from pewter_arcs.buildfolder import LOCK

    handle = os.open(tmp_path / LOCK, os.O_RDWR | os.O_CREAT, 0o644)
    fcntl.flock(handle, fcntl.LOCK_EX)
    yield handle
    os.close(handle)


def dead_pid():
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    process.wait()
    return process.pid


def claim_error(tmp_path):
    from pewter_arcs.buildfolder import BuildFolder, BuildFolderError

    with pytest.raises(BuildFolderError) as caught:
        with BuildFolder(tmp_path, "second"):
            pass
    return str(caught.value)


def write_on_read(monkeypatch, handle, lines):
    """Each wait between two reads of the holder's line writes the next of lines; None
    writes nothing."""
    from pewter_arcs import buildfolder

    waits = []

    def wait(_):
        if len(waits) < len(lines) and lines[len(waits)] is not None:
            os.ftruncate(handle, 0)
            os.pwrite(handle, lines[len(waits)].encode(), 0)
        waits.append(1)

    monkeypatch.setattr(buildfolder.time, "sleep", wait)
    return waits


def test_a_holder_line_written_after_the_first_read_is_named(tmp_path, held, monkeypatch):
    write_on_read(monkeypatch, held, [f"{os.getpid()} pewter-arcs make\n"])
    assert f"in use by process {os.getpid()} (pewter-arcs make)" in claim_error(tmp_path)


def test_a_stale_line_of_a_killed_holder_is_not_named(tmp_path, held, monkeypatch):
    os.pwrite(held, f"{dead_pid()} pewter-arcs old\n".encode(), 0)
    write_on_read(monkeypatch, held, [f"{dead_pid()} pewter-arcs old\n",
                                      f"{os.getpid()} pewter-arcs new\n"])
    assert f"in use by process {os.getpid()} (pewter-arcs new)" in claim_error(tmp_path)


def test_a_holder_line_written_before_the_last_read_is_named(tmp_path, held, monkeypatch):
    from pewter_arcs.buildfolder import HOLDER_READS

    lines = [None] * (HOLDER_READS - 2) + [f"{os.getpid()} pewter-arcs make\n"]
    waits = write_on_read(monkeypatch, held, lines)
    assert f"in use by process {os.getpid()} (pewter-arcs make)" in claim_error(tmp_path)
    assert len(waits) == HOLDER_READS - 1


def test_a_holder_line_never_written_names_no_process(tmp_path, held, monkeypatch):
    from pewter_arcs.buildfolder import HOLDER_READS

    waits = write_on_read(monkeypatch, held, [])
    assert "in use by another pewter-arcs process" in claim_error(tmp_path)
    assert len(waits) == HOLDER_READS - 1


@pytest.mark.parametrize("line", ["", "\n", "4242", f"{os.getpid()} make", f"{os.getpid()}\n",
                                  "pid make\n", f"{os.getpid()} a\n{os.getpid()} b\n"],
                         ids=["empty", "newline", "pid-half", "no-newline", "no-command",
                              "pid-not-number", "two-lines"])
def test_a_half_written_or_garbled_holder_line_is_not_read(line):
    from pewter_arcs.buildfolder import live_holder

    assert live_holder(line) is None


def test_a_whole_holder_line_is_read():
    from pewter_arcs.buildfolder import live_holder

    assert live_holder(f"{os.getpid()} pewter-arcs make lib\n") == (os.getpid(),
                                                                    "pewter-arcs make lib")
    assert live_holder(f"{dead_pid()} pewter-arcs make lib\n") is None


def test_a_claim_clears_half_made_runs(tmp_path):
    from pewter_arcs.buildfolder import BuildFolder

    partial = tmp_path / "runs" / "0123.partial-1-2"
    partial.mkdir(parents=True)
    (tmp_path / "runs" / "4567").mkdir()
    with BuildFolder(tmp_path, "test"):
        assert not partial.exists() and (tmp_path / "runs" / "4567").is_dir()


def test_a_build_folder_that_cannot_be_written_fails(tmp_path):
    from pewter_arcs.buildfolder import BuildFolder, BuildFolderError, writable_file

    (tmp_path / "file").write_text("")
    with pytest.raises(BuildFolderError, match="is a file"):
        with BuildFolder(tmp_path / "file" / "build", "test"):
            pass
    with pytest.raises(BuildFolderError, match="is a folder"):
        writable_file(tmp_path, "--output")


def test_two_runs_started_together_leave_one_running(tmp_path):
    command = [sys.executable, "-m", "pewter_arcs.cli", "characterise", "DHLx1", "--build",
               str(tmp_path / "build"), "--workers", "1"]
    runs = [subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                             text=True, start_new_session=True) for _ in range(2)]
    try:
        for _ in range(POLLS):
            if any(run.poll() is not None for run in runs):
                break
            time.sleep(POLL)
        ended = [run for run in runs if run.poll() is not None]
        assert len(ended) == 1, "neither run stopped"
        stopped = ended[0]
        other = runs[1 - runs.index(stopped)]
        error = stopped.stderr.read()
        assert stopped.returncode == 2
        assert f"is in use by process {other.pid} (pewter-arcs characterise DHLx1" in error
        assert error.count("\n") == 1 and other.poll() is None
    finally:
        for run in runs:
            if run.poll() is None:
                os.killpg(run.pid, signal.SIGTERM)
                run.wait()
            run.stdout.close()
            run.stderr.close()
