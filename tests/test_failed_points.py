import pytest

from pewter_arcs.measure import MeasureError
from pewter_arcs.spice import Failure, Job, SimulationError, execute, run_jobs


class FakeSimulator:
    def __init__(self, failing_steps=()):
        self.failing_steps = set(failing_steps)
        self.decks = []

    def run(self, deck, netlist):
        self.decks.append(deck)
        if deck in self.failing_steps:
            raise SimulationError(f"ngspice exited 1 at {deck}")
        return deck


def test_point_is_retried_once_with_a_smaller_step():
    simulator = FakeSimulator(failing_steps={"1e-12"})
    job = Job("p", None, lambda step: f"{step:g}", lambda waves: f"measured {waves}", 1e-12)
    assert execute(simulator, job) == "measured 2.5e-13"
    assert simulator.decks == ["1e-12", "2.5e-13"]


def test_point_that_fails_twice_gives_no_value():
    def measure(waves):
        raise MeasureError("QN lacks its rising edge")

    simulator = FakeSimulator()
    found = execute(simulator, Job("p", None, lambda step: f"{step:g}", measure, 1e-12))
    assert isinstance(found, Failure)
    assert found.reason.count("rising edge") == 2 and len(simulator.decks) == 2


def test_other_errors_are_not_swallowed():
    def measure(waves):
        raise ZeroDivisionError("a bug, not a failed point")

    with pytest.raises(ZeroDivisionError):
        execute(FakeSimulator(), Job("p", None, lambda step: "deck", measure, 1e-12))


def test_pool_keeps_job_order_and_counts_failures(capsys):
    simulator = FakeSimulator(failing_steps={"b", "b2"})
    jobs = [Job(name, None, (lambda name: lambda step: name if step == 1 else name + "2")(name),
                lambda waves: waves, 1) for name in ("a", "b", "c")]
    results = run_jobs(simulator, jobs, workers=2, label="test")
    assert results[0] == "a" and results[2] == "c" and isinstance(results[1], Failure)
    assert "3 of 3 done, 1 failed" in capsys.readouterr().err
