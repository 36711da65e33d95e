"""Leakage at the operating point, read where the current returns."""

import numpy as np
import pytest

from pewter_arcs.energy import leakage_power
from pewter_arcs.measure import MeasureError
from pewter_arcs.netlist import structure
from pewter_arcs.raw import RawError, Waveforms
from pewter_arcs.spice import Failure, execute

VDD = 0.7


def point(currents):
    names = sorted(currents)
    return Waveforms("leakage", names, np.array([[currents[name] for name in names]]),
                     plot="Operating Point")


def test_leakage_is_read_at_the_zero_volt_sources():
    # 300 pA in at VDD and 2 pA in at CLK (high); 250 pA out at VSS, 12 pA out at D (low),
    # and the 40 pA between them stand for VDD's rounding
    waves = point({"i(vdd)": -300e-12, "i(vss)": 250e-12, "i(vin_clk)": -2e-12,
                   "i(vin_d)": 12e-12})
    found = leakage_power(waves, {"CLK": 1, "D": 0}, VDD)
    assert found["power"] == pytest.approx(VDD * 262e-12)
    assert found["supply"] == pytest.approx(VDD * 302e-12)
    assert found["residue"] == pytest.approx(-40e-12)


def test_input_level_decides_its_side():
    waves = point({"i(vdd)": -300e-12, "i(vss)": 250e-12, "i(vin_clk)": -2e-12,
                   "i(vin_d)": 12e-12})
    high = leakage_power(waves, {"CLK": 0, "D": 1}, VDD)
    low = leakage_power(waves, {"CLK": 1, "D": 0}, VDD)
    assert high["power"] == pytest.approx(VDD * 248e-12)
    assert low["power"] != pytest.approx(high["power"])


def test_a_missing_source_current_fails():
    waves = point({"i(vdd)": -300e-12, "i(vss)": 250e-12, "i(vin_clk)": -2e-12})
    with pytest.raises(RawError, match="i\\(vin_d\\)"):
        leakage_power(waves, {"CLK": 1, "D": 0}, VDD)


def test_an_empty_hold_span_fails():
    names = ["time", "i(vdd)", "i(vss)", "i(vin_d)"]
    waves = Waveforms("hold", names, np.array([[0.0, -3e-10, 3e-10, 0.0],
                                               [1e-9, -3e-10, 3e-10, 0.0]]))
    with pytest.raises(MeasureError, match="no time point"):
        leakage_power(waves, {"D": 0}, VDD, inside=waves.time > 2e-9)


def test_a_series_node_is_no_gate_node():
    text = """.subckt CELL vss vdd a y
M1 mid a vss vss nmos_rvt
M2 y a mid vss nmos_rvt
M3 y a vdd vdd pmos_rvt
M4 z y vss vss nmos_rvt
R1 y y_2 10
M5 q y_2 vdd vdd pmos_rvt
.ends
"""
    found = structure(text, "CELL")
    assert "mid" not in found["gate_nodes"]
    assert "y_2" in found["gate_nodes"]
    assert "y" not in found["gate_nodes"]


@pytest.fixture(scope="module")
def plan(dff_plan):
    return dff_plan


def test_a_shunt_to_ground_moves_vdd_and_not_the_reading(plan):
    # a second simulation: the same operating point with 1 pS from every node to ground
    node = sorted(plan.navigator.nodes)[0]
    name = plan.node_name(node)
    plain = plan.leakage_job(node, f"shunt check {name}", 1e-12)
    shunted = plan.leakage_job(node, f"shunt check {name}", 1e-12)
    make = shunted.make
    shunted.make = lambda step: make(step).replace(".option ", ".option rshunt=1e12 ", 1)
    first, second = (execute(plan.simulator, job) for job in (plain, shunted))
    assert not isinstance(first, Failure) and not isinstance(second, Failure)
    assert second["supply"] > 1.2 * first["supply"]
    assert second["power"] == pytest.approx(first["power"], rel=0.01)


def test_an_operating_point_in_another_state_fails(plan):
    node = sorted(plan.navigator.nodes)[0]
    job = plan.leakage_job(node, f"landing check {plan.node_name(node)}", 1e-12)
    waves = plan.simulator.run(job.make(job.max_step), job.netlist)
    assert job.measure(waves)["power"] > 0
    railed = [name for name in waves.names if name in plan.cell.gate_nodes
              and waves[name][0] > 0.95 * VDD]
    moved = Waveforms(waves.title, waves.names, waves.data.copy(), waves.plot)
    # just inside and just past a tenth of VDD from the rail
    moved.data[0, waves.names.index(railed[0])] = 0.901 * VDD
    assert job.measure(moved)["power"] > 0
    moved.data[0, waves.names.index(railed[0])] = 0.899 * VDD
    with pytest.raises(MeasureError, match="left the state"):
        job.measure(moved)
