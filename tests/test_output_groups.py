import itertools
import json
import math
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from pewter_arcs import power
from pewter_arcs.characterise import CharacteriseError, output_group_keys, output_groups

ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "lib" / "pewter_asap7_R_tt_sample.lib"
CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "sample_cells.v"
SCRIPT = ROOT / "sta" / "output_power.tcl"
BOUND = 0.01
# instance: cell and the output port it drives
INSTANCES = {
    "rise_flop": ("DFFHQNx2_ASAP7_75t_R", "qn_rise"),
    "fall_flop": ("DFFLQNx1_ASAP7_75t_R", "qn_fall"),
    "latch": ("DHLx1_ASAP7_75t_R", "q_latch"),
    "scan_flop": ("SDFHx1_ASAP7_75t_R", "qn_scan"),
    "gate": ("ICGx1_ASAP7_75t_R", "gated_clk"),
}
GATE_MISS = ("ICGx1's GCLK group when !ENA * !SE can hold only fall_power, and OpenSTA "
             "averages it with an absent rise_power taken as zero energy, so the group counts "
             "half of what the hand sum gives it")


@dataclass
class StaRun:
    internal: dict = field(default_factory=dict)
    activities: dict = field(default_factory=dict)
    slews: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)


# libraries for OpenSTA
def output_groups_only(text):
    """The library less every input pin's internal_power, so that an instance's internal
    power in OpenSTA's report is that of its output pins."""
    library = parse_liberty(text)
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]) != "output":
                pin.groups = [group for group in pin.groups if group.group_name != "internal_power"]
    return str(library)


def cut_to_one_edge(text, cell_name, pin_name, related_pin, table):
    """The library with one table taken out of the pin's only internal_power group from
    related_pin."""
    library = parse_liberty(text)
    cell, = [cell for cell in library.get_groups("cell") if str(cell.args[0]) == cell_name]
    pin, = [pin for pin in cell.get_groups("pin") if str(pin.args[0]) == pin_name]
    group, = [group for group in pin.get_groups("internal_power")
              if str(group["related_pin"]).strip('"') == related_pin]
    kept = [found for found in group.groups if found.group_name != table]
    assert len(kept) == len(group.groups) - 1, f"no {table} to cut"
    group.groups = kept
    return str(library)


# OpenSTA
def run_sta(text, folder):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    liberty = folder / "output_groups.lib"
    liberty.write_text(text)
    environment = dict(os.environ, PEWTER_LIBERTY=str(liberty), PEWTER_VERILOG=str(NETLIST))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                          capture_output=True, text=True, env=environment, cwd=folder,
                          timeout=120)
    assert done.returncode == 0, done.stderr
    found = StaRun()
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 5 and words[4] in INSTANCES:
            found.internal[words[4]] = float(words[0])
        elif words[:1] == ["activity"] and words[4] != "unknown":
            found.activities[words[1]] = (float(words[2]), float(words[3]), words[4])
        elif words[:1] == ["slew"]:
            found.slews[words[1]] = float(words[2])
        elif words[:1] == ["load"]:
            found.loads[words[1]] = float(words[2])
    assert set(found.internal) == set(INSTANCES), done.stdout
    return found


# hand sum
def when_duty(when, duties):
    """Probability of a when expression with independent pins."""
    pins = sorted(power.when_pins(when))
    total = 0.0
    for levels in itertools.product((0, 1), repeat=len(pins)):
        state = dict(zip(pins, levels))
        if power.when_holds(when, state):
            total += math.prod(duties[pin] if level else 1 - duties[pin]
                               for pin, level in state.items())
    return total


def hand_sum(library, run, instance):
    """Output internal power of an instance in W, formed as in OpenSTA 3.1.0's
    Power::findOutputInternalPower. A group's energy is the mean of its rise_power and
    fall_power at the related pin's slew (the clock's transition on a clock pin) and the
    output's load. Its weight is the related pin's density times the probability of its when
    (0.5 without one), over the sum of those products on its pg pin. The pin's power is the
    output's density times the weighted energies. Where a group holds one table we take that
    table, while OpenSTA counts the absent one as zero energy and so halves the group."""
    cell_name, port = INSTANCES[instance]
    cell = library.cell(cell_name)
    output, = [pin for pin, direction in cell.directions.items() if direction == "output"]
    activity = {pin.split("/")[1]: found for pin, found in run.activities.items()
                if pin.startswith(f"{instance}/")}
    duties = {pin: duty for pin, (_, duty, _) in activity.items()}
    groups = [group for group in cell.internal[output] if group.related_pin]
    products = [activity[group.related_pin][0] *
                (when_duty(group.when, duties) if group.when else 0.5) for group in groups]
    sums = {}
    for group, product in zip(groups, products):
        sums[group.pg_pin] = sums.get(group.pg_pin, 0.0) + product
    total = 0.0
    for group, product in zip(groups, products):
        origin = activity[group.related_pin][2]
        slew = run.slews["clock" if origin == "clock" else "data"]
        energies = [table.at(slew, run.loads[port]) for table in (group.rise, group.fall)
                    if table is not None]
        total += product / sums[group.pg_pin] * sum(energies) / len(energies)
    return activity[output][0] * total * 1e-15


@pytest.fixture(scope="module")
def sample():
    return SAMPLE


@pytest.fixture(scope="module")
def sample_run(sample, tmp_path_factory):
    return (power.read_library(sample),
            run_sta(output_groups_only(sample.read_text()), tmp_path_factory.mktemp("sta")))


@pytest.mark.parametrize("instance", [
    "rise_flop", "fall_flop", "latch", "scan_flop",
    pytest.param("gate", marks=pytest.mark.xfail(strict=True, reason=GATE_MISS))])
def test_output_power_in_opensta_against_a_hand_sum(sample_run, instance):
    library, run = sample_run
    summed = hand_sum(library, run, instance)
    assert run.internal[instance] == pytest.approx(summed, rel=BOUND)


def test_a_group_cut_to_one_edge_fails_the_comparison(sample, tmp_path):
    """DHLx1's group from D carries about a fifth of the latch's weight at these activities,
    and losing its rise_power must still show."""
    library = power.read_library(sample)
    text = output_groups_only(sample.read_text())
    whole = run_sta(text, tmp_path)
    assert whole.internal["latch"] == pytest.approx(hand_sum(library, whole, "latch"), rel=BOUND)

    cut = tmp_path / "cut"
    cut.mkdir()
    cut_text = cut_to_one_edge(text, "DHLx1_ASAP7_75t_R", "Q", "D", "rise_power")
    cut_library = cut / "cut.lib"
    cut_library.write_text(cut_text)
    found = run_sta(cut_text, cut)
    summed = hand_sum(power.read_library(cut_library), found, "latch")
    assert found.internal["latch"] != pytest.approx(summed, rel=BOUND)


# keys
def case_arc(name):
    description = json.loads((CASES / f"{name}_ASAP7_75t_R.json").read_text())
    arc, = description["arcs"]
    return arc, description["machine"]["inputs"]


def test_scan_flop_groups_name_se_and_the_unselected_input():
    keys = output_group_keys(*case_arc("SDFHx1"))
    assert keys == {
        ("rise", "SE=0 D=0 SI=0"): "SE=0 SI=0", ("fall", "SE=0 D=1 SI=0"): "SE=0 SI=0",
        ("rise", "SE=0 D=0 SI=1"): "SE=0 SI=1", ("fall", "SE=0 D=1 SI=1"): "SE=0 SI=1",
        ("rise", "SE=1 D=0 SI=0"): "SE=1 D=0", ("fall", "SE=1 D=0 SI=1"): "SE=1 D=0",
        ("rise", "SE=1 D=1 SI=0"): "SE=1 D=1", ("fall", "SE=1 D=1 SI=1"): "SE=1 D=1"}


def test_clock_gate_keeps_one_group_of_one_edge():
    keys = output_group_keys(*case_arc("ICGx1"))
    whens = {}
    for (edge, _), key in keys.items():
        whens.setdefault(key, set()).add(edge)
    assert whens == {"ENA=0 SE=0": {"fall"}, "ENA=0 SE=1": {"rise", "fall"},
                     "ENA=1 SE=0": {"rise", "fall"}, "ENA=1 SE=1": {"rise", "fall"}}


def test_two_states_of_one_when_and_edge_must_hold_the_same_energy():
    grid = np.array([[0.5, 0.6]])
    keys = {("rise", "D=0 SI=0"): "D=0", ("rise", "D=0 SI=1"): "D=0",
            ("fall", "D=1 SI=0"): "D=1"}
    energies = {("rise", "D=0 SI=0", "D=0 SI=0 QN=0"): grid,
                ("rise", "D=0 SI=1", "D=0 SI=1 QN=0"): grid.copy(),
                ("fall", "D=1 SI=0", "D=1 SI=0 QN=1"): grid}
    groups = output_groups(energies, keys)
    assert sorted(groups) == ["D=0", "D=1"] and sorted(groups["D=0"]) == ["rise_power"]

    energies[("rise", "D=0 SI=1", "D=0 SI=1 QN=0")] = grid + 0.01
    with pytest.raises(CharacteriseError, match="D=0 SI=0 QN=0 and D=0 SI=1 QN=0 fall under "
                                                "when D=0 with unlike rise_power"):
        output_groups(energies, keys)
