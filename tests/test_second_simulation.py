"""One arc event and one clock-only event of DFFHQNx2, measured by the characterisation and
again by a deck written apart from it, whose energy bookkeeping is recomputed here."""

import string
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pewter_arcs import characterise
from pewter_arcs.raw import read_raw
from pewter_arcs.spice import Failure, execute

CASE = Path(__file__).parent / "cases" / "single_edge.sp"
VDD = 0.7
LOAD = 1.44e-15
SLEW = 5e-12


@pytest.fixture(scope="module")
def plan(dff_plan):
    return dff_plan


def direct(kit, cell, folder, clock, data, window, before, after, stop):
    """Supply energy of the window in fJ, less held power, by a plain trapezoid sum."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = string.Template(CASE.read_text()).substitute(
        models=kit.models, netlist=cell.netlist.resolve(), clock=clock, data=data,
        load=f"{LOAD:g}", stop=f"{stop:g}")
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.osdi}\n")
    subprocess.run(["ngspice", "-b", "-r", "out.raw", "deck.sp"], cwd=folder, check=True,
                   capture_output=True)
    waves = read_raw(folder / "out.raw")
    time = waves.time
    power = -VDD * waves["i(vsupply)"]

    def mean(start, end):
        inside = (time >= start) & (time <= end)
        return np.trapezoid(power[inside], time[inside]) / (time[inside][-1] - time[inside][0])

    inside = (time >= window[0]) & (time <= window[1])
    total = np.trapezoid(power[inside], time[inside])
    middle = window[2]
    static = mean(*before) * (middle - window[0]) + mean(*after) * (window[1] - middle)
    return (total - static) * 1e15


def test_rising_output_event_and_its_bookkeeping(kit, tmp_path, plan):
    cell = plan.cell
    arc = plan.clock_arcs()[0]
    job = plan.arc_job(arc, SLEW, LOAD, 25e-12, "second simulation")
    events = execute(plan.simulator, job)
    assert not isinstance(events, Failure), events
    rise = next(event for event in events if event["output_edge"] == "rise")
    fall = next(event for event in events if event["output_edge"] == "fall")

    # D high, clock in a 1, D low while the clock is high, clock low, then the measured rise
    ramp = SLEW / 0.8
    clock = "0 0 100p 0 112.5p 0.7 1000p 0.7 1012.5p 0 1500p 0 " + \
        f"{1500e-12 + ramp:.6g} 0.7"
    data = "0 0.7 600p 0.7 612.5p 0"
    edge_middle = 1500e-12 + ramp / 2
    measured = direct(kit, cell, tmp_path / "rise", clock, data,
                      # split at the output's 50% crossing, about 55 ps after the clock's
                      (1500e-12, 2100e-12, edge_middle + 55e-12), (1400e-12, 1500e-12),
                      (2150e-12, 2300e-12), 2300e-12)
    assert rise["energy"].total == pytest.approx(measured, rel=0.02)
    # the falling output of the same run draws no load charge, so a swapped edge shows
    assert abs(fall["energy"].total - measured) > 0.2

    # clock-only rise, D high and QN low held still
    clock_only = "0 0 100p 0 112.5p 0.7 1000p 0.7 1012.5p 0 1500p 0 " + \
        f"{1500e-12 + ramp:.6g} 0.7"
    data_high = "0 0.7 2300p 0.7"
    quiet = direct(kit, cell, tmp_path / "clock", clock_only, data_high,
                   (1500e-12, 2000e-12, edge_middle), (1400e-12, 1500e-12),
                   (2100e-12, 2300e-12), 2300e-12)
    still = execute(plan.simulator, plan.still_job("CLK", SLEW, "QN", LOAD, "second simulation"))
    assert not isinstance(still, Failure), still
    held = next(event for event in still
                if event["edge"] == "rise" and event["state"] == {"D": 1, "QN": 0})
    assert held["energy"].total == pytest.approx(quiet, rel=0.03)

    # rise_power from the second simulation: supply energy less C VDD^2 less the clock-only energy
    row = characterise.event_row(cell.name, "arc", "CLK", "QN", "rising_edge", "rise", "rise",
                                 rise["state"], 5, LOAD, "full", rise["energy"],
                                 LOAD * VDD * VDD * 1e15, held["energy"].total, VDD)
    expected = measured - LOAD * VDD * VDD * 1e15 - quiet
    assert row["method_a_fJ"] == pytest.approx(expected, rel=0.05)
    assert row["method_b_fJ"] == pytest.approx(expected + 0.5 * LOAD * VDD * VDD * 1e15, rel=0.05)
