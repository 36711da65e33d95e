"""ngspice runs: decks from templates, one folder a run, a pool of single-thread workers."""

import concurrent.futures
import contextlib
import functools
import hashlib
import os
import re
import shutil
import signal
import string
import subprocess
import sys
import threading
from pathlib import Path

from .raw import RawError, read_raw

DECKS = Path(__file__).resolve().parent.parent / "decks"
RETRY_STEP_FACTOR = 0.25


class SimulationError(Exception):
    pass


class Stopped(BaseException):
    """The command was stopped by a signal. It is no Exception, so that no handler of run
    or measure errors takes it for a failed point and retries."""

    def __init__(self, signum):
        super().__init__(signum)
        self.signum = signum


# stop request and ngspice runs in flight, shared by every Simulator of the process
STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM)
stop_signal = None
running = set()


def stop(signum):
    """Kill every ngspice run in flight and refuse new ones. Called from the signal handler,
    so it takes no lock. True for the first signal."""
    global stop_signal
    first = stop_signal is None
    if first:
        stop_signal = signum
    for pid in list(running):
        with contextlib.suppress(ProcessLookupError):
            os.killpg(pid, signal.SIGKILL)
    return first


def stop_if_asked():
    if stop_signal is not None:
        raise Stopped(stop_signal)


@contextlib.contextmanager
def stopped_by_signals():
    """For the life of a command, SIGINT and SIGTERM kill the runs in flight, start no
    new one and raise Stopped on the main thread. A second signal only kills again."""
    global stop_signal
    stop_signal = None
    if threading.current_thread() is not threading.main_thread():
        yield
        return

    def handler(signum, frame):
        if stop(signum):
            raise Stopped(signum)

    before = {signum: signal.signal(signum, handler) for signum in STOP_SIGNALS}
    try:
        yield
    finally:
        for signum, action in before.items():
            signal.signal(signum, action)


@contextlib.contextmanager
def signals_held():
    """Holds the stop signals back on the main thread, where their handler runs, so that a
    run cannot be started and then lost before it is listed in running. ngspice started
    there inherits the held mask, which is harmless because we end runs with SIGKILL."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    before = signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, before)


def render(template, **fields):
    return string.Template((DECKS / template).read_text()).substitute(fields)


@functools.lru_cache(maxsize=None)
def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


class Simulator:
    """Runs decks in build/runs/<hash>/, where the hash covers the deck, models and netlist.

    A run is made in a folder of its own name (<hash>.partial-<process>-<thread>) and renamed
    into place only once its raw file has been read whole, with a mark that holds the raw
    file's size and digest. A folder without that mark, or whose raw file no longer matches
    it, is run again and never read. A run that ngspice fails is kept as <hash>.failed. A run
    that a stop signal ends, or that ends after one, is deleted and raises Stopped.
    """

    def __init__(self, kit, build, ngspice="ngspice"):
        self.kit = kit
        self.build = Path(build)
        self.ngspice = ngspice
        if shutil.which(ngspice) is None:
            raise SimulationError(f"{ngspice} is not on PATH; install ngspice with OSDI and KLU")
        self.runs = 0
        self.reused = 0
        self.cpu_seconds = 0.0
        self.peak_kilobytes = 0
        self.log = []
        self.lock = threading.Lock()
        self.gates = {}

    def folder(self, deck, netlist):
        digest = hashlib.sha256()
        digest.update(deck.encode())
        for path in (self.kit.models, self.kit.osdi, netlist):
            digest.update(file_digest(str(path)).encode())
        return self.build / "runs" / digest.hexdigest()[:20]

    def run(self, deck, netlist):
        """Simulate once; returns the waveforms or raises SimulationError. Threads that ask
        for the same deck at once wait for one run and read it."""
        folder = self.folder(deck, netlist)
        with self.lock:
            gate = self.gates.setdefault(folder.name, threading.Lock())
        with gate:
            return self.simulate(deck, folder)

    def simulate(self, deck, folder):
        stop_if_asked()
        waves = completed(folder)
        if waves is not None:
            with self.lock:
                self.reused += 1
            return waves
        work = folder.with_name(f"{folder.name}.partial-{os.getpid()}-{threading.get_ident()}")
        try:
            return self.fill(deck, folder, work)
        except BaseException:
            shutil.rmtree(work, ignore_errors=True)
            raise

    def fill(self, deck, folder, work):
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        (work / "deck.sp").write_text(deck)
        (work / ".spiceinit").write_text(
            f"set num_threads=1\nosdi {self.kit.osdi}\n")
        status, usage = self.launch(work)
        seconds = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.runs += 1
            self.cpu_seconds += seconds
            self.peak_kilobytes = max(self.peak_kilobytes, usage.ru_maxrss)
            self.log.append((deck.splitlines()[0], seconds))

        # a run that ends once a stop was asked for is never kept, whatever its status
        stop_if_asked()

        problem = None
        if status != 0:
            problem = f"ngspice exited {status}"
        elif not (work / RAW).is_file():
            problem = "ngspice wrote no raw file"
        else:
            try:
                waves = read_raw(work / RAW)
            except RawError as error:
                problem = str(error).replace(str(work / RAW), "raw file")
        # the folder's gate makes this thread the only one at these names in the process,
        # and the build folder's lock the only process
        if problem is not None:
            kept = folder.with_name(f"{folder.name}.failed")
            shutil.rmtree(kept, ignore_errors=True)
            os.rename(work, kept)
            said = ngspice_error(kept / "ngspice.log")
            raise SimulationError(f"{problem}{': ' + repr(said) if said else ''} "
                                  f"(run folder {kept})")
        (work / MARK).write_text(mark_text(work / RAW))
        stop_if_asked()
        shutil.rmtree(folder, ignore_errors=True)
        os.rename(work, folder)
        return waves

    def launch(self, work):
        """Run ngspice in work; its exit status and resource use."""
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        process = None
        with open(work / "ngspice.log", "w") as log:
            try:
                # ngspice gets a session of its own, so that Ctrl-C at the terminal reaches
                # only us and a run ends by our kill, never by the signal itself
                with signals_held():
                    stop_if_asked()
                    process = subprocess.Popen([self.ngspice, "-b", "-r", RAW, "deck.sp"],
                                               cwd=work, stdin=subprocess.DEVNULL, stdout=log,
                                               stderr=subprocess.STDOUT, env=environment,
                                               start_new_session=True)
                    running.add(process.pid)
                # a stop that came between the check and the listing, in a worker thread
                if stop_signal is not None:
                    with contextlib.suppress(ProcessLookupError):
                        os.killpg(process.pid, signal.SIGKILL)
                # wait without reaping, so that stop() never signals a reused process id
                os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
            finally:
                if process is not None:
                    running.discard(process.pid)
                    _, status, usage = os.wait4(process.pid, 0)
                    process.returncode = os.waitstatus_to_exitcode(status)
        return process.returncode, usage


RAW = "out.raw"
MARK = "complete"


def mark_text(raw):
    return f"{raw.stat().st_size} {file_digest.__wrapped__(str(raw))}\n"


def completed(folder):
    """The waveforms of a finished run folder, or None where the folder is not one."""
    raw, mark = folder / RAW, folder / MARK
    if not (mark.is_file() and raw.is_file()):
        return None
    if mark.read_text() != mark_text(raw):
        return None
    try:
        return read_raw(raw)
    except RawError:
        return None


def ngspice_error(log):
    """ngspice's own first error line in a run's log, with the lines it introduces."""
    try:
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines()]
    except OSError:
        return None
    for index, line in enumerate(lines):
        if re.search(r"\berror\b|could not find|unknown subckt|no such", line, re.I):
            said = [line]
            # "Error on line 405 or its substitute:" names the line and the cause below it
            for following in lines[index + 1:index + 3] if line.endswith(":") else []:
                if following:
                    said.append(following)
            return " ".join(said)
    return None


class Job:
    """One measured point: a deck maker, and a measure that may reject the run.

    make(max_step) gives the deck text; measure(waves) gives the result or raises.
    A failed point is retried once with a smaller maximum step, then reported.
    """

    def __init__(self, name, netlist, make, measure, max_step):
        self.name = name
        self.netlist = netlist
        self.make = make
        self.measure = measure
        self.max_step = max_step


class Failure:
    def __init__(self, name, reason):
        self.name = name
        self.reason = reason

    def __repr__(self):
        return f"Failure({self.name}: {self.reason})"


def execute(simulator, job):
    from .measure import MeasureError

    reasons = []
    for step in (job.max_step, job.max_step * RETRY_STEP_FACTOR):
        try:
            waves = simulator.run(job.make(step), job.netlist)
            return job.measure(waves)
        except (SimulationError, MeasureError) as error:
            reasons.append(f"max step {step:.3g} s: {error}")
    return Failure(job.name, "; ".join(reasons))


def cores():
    """Cores this process may run on, which under taskset or a container can be fewer than
    the machine has."""
    return len(os.sched_getaffinity(0))


def run_jobs(simulator, jobs, workers=None, label="runs", stream=None):
    """Run every job on a pool with one worker a core; results in job order."""
    workers = workers or cores()
    stream = stream or sys.stderr
    results = [None] * len(jobs)
    failures = 0
    done = 0
    step = max(1, len(jobs) // 10)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(execute, simulator, job): index for index, job in enumerate(jobs)}
        try:
            for future in concurrent.futures.as_completed(futures):
                index = futures[future]
                results[index] = future.result()
                done += 1
                failures += isinstance(results[index], Failure)
                if done % step == 0 or done == len(jobs):
                    print(f"{label}: {done} of {len(jobs)} done, {failures} failed",
                          file=stream, flush=True)
        except BaseException:
            # waits for the jobs in flight, which a stop has already ended
            pool.shutdown(cancel_futures=True)
            raise
    return results
