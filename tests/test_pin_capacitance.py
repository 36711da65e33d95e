"""Pin capacitance of the written sample against a second simulation of the pin's charge in a
state where its edge moves the output."""

import string
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pewter_arcs.harness import Cell
from pewter_arcs.libdiff import figures
from pewter_arcs.raw import read_raw

CASE = Path(__file__).parent / "cases" / "pin_charge.sp"
LIBRARIES = [Path(__file__).parents[1] / "lib" / name
             for name in ("pewter_asap7_R_tt_sample.lib", "pewter_asap7_R_tt_sample_split.lib")]
VDD = 0.7
RAMP = 20e-12
RISE, FALL = 300e-12, 800e-12
SETTLE = 400e-12
LIMIT = 0.05

# cell, measured pin, ports in subcircuit order, held levels, output that follows the pin
FOLLOWING = [
    ("ICGx1", "CLK", "vss vdd ena se clk gclk", {"ena": 1, "se": 0}, "gclk"),
    ("DHLx1", "D", "vss vdd clk d q", {"clk": 1}, "q"),
]


def pulse(high):
    """A high pulse on the measured pin, ideal straight ramps."""
    return f"0 0 {RISE:.6g} 0 {RISE + RAMP:.6g} {high} {FALL:.6g} {high} {FALL + RAMP:.6g} 0"


def direct(kit, name, pin, ports, held, output, folder):
    """(rise, fall) charge over VDD in fF and the output's levels before, between and after
    the two edges of the pin."""
    cell = Cell(kit, name, folder)
    sources = [f"V{level_pin.upper()} {level_pin} 0 {level * VDD:g}"
               for level_pin, level in held.items()]
    sources.append(f"V{pin} {pin.lower()} 0 PWL({pulse(VDD)})")
    deck = string.Template(CASE.read_text()).substitute(
        models=kit.models, netlist=cell.netlist.resolve(), sources="\n".join(sources),
        ports=ports, cell=cell.name, output=output, probe=f"v{pin.lower()}")
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.osdi}\n")
    subprocess.run(["ngspice", "-b", "-r", "out.raw", "deck.sp"], cwd=folder, check=True,
                   capture_output=True)
    waves = read_raw(folder / "out.raw")
    time, current = waves.time, -waves[f"i(v{pin.lower()})"]

    def charge(start):
        inside = (time >= start - 10e-12) & (time <= start + RAMP + SETTLE)
        return abs(np.trapezoid(current[inside], time[inside])) / VDD * 1e15

    levels = [float(np.interp(when, time, waves[f"v({output})"]))
              for when in (RISE - 20e-12, FALL - 20e-12, 1190e-12)]
    return (charge(RISE), charge(FALL)), levels


@pytest.fixture(scope="module")
def measured(kit, tmp_path_factory):
    found = {}
    for name, pin, ports, held, output in FOLLOWING:
        charges, levels = direct(kit, name, pin, ports, held, output,
                                 tmp_path_factory.mktemp(name))
        # the output follows the pin, so the state is the one the row names
        assert levels[0] < 0.1 * VDD and levels[1] > 0.9 * VDD and levels[2] < 0.1 * VDD, levels
        found[(name, pin)] = dict(zip(("rise", "fall"), charges))
    return found


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: path.stem)
@pytest.mark.parametrize("name, pin", [(row[0], row[1]) for row in FOLLOWING])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_written_capacitance_holds_the_following_state(measured, library, name, pin, edge):
    written = figures(library)[(f"{name}_ASAP7_75t_R", pin, "", f"{edge}_capacitance")][1][0]
    direct_value = measured[(name, pin)][edge]
    assert abs(written - direct_value) <= LIMIT * direct_value, (written, direct_value)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_charge_of_either_sign_is_written(order):
    from pewter_arcs.characterise import pin_capacitance

    # a still edge and a following edge, falling charges negative
    charges = {"rise": [0.35e-15, 0.49e-15][::order], "fall": [-0.42e-15, -0.28e-15][::order]}
    found = pin_capacitance("CLK", charges, 0.7)
    assert found["rise"] == pytest.approx(0.7)
    assert found["fall"] == pytest.approx(0.6)


def test_an_edge_never_measured_fails():
    from pewter_arcs.characterise import CharacteriseError, pin_capacitance

    with pytest.raises(CharacteriseError, match="CLK fall capacitance"):
        pin_capacitance("CLK", {"rise": [0.35e-15], "fall": []}, 0.7)
