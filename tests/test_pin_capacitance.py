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
PERIOD = 1000e-12
RISE, FALL = 1300e-12, 1800e-12
SETTLE = 350e-12
LIMIT = 0.05

# cell, measured pin, ports in subcircuit order, held levels, output that follows the pin
FOLLOWING = [
    ("ICGx1", "CLK", "vss vdd ena se clk gclk", {"ena": 1, "se": 0}, "gclk"),
    ("DHLx1", "D", "vss vdd clk d q", {"clk": 1}, "q"),
]


def pulse(high):
    """Two high pulses on the measured pin, ideal straight ramps: the first is the lead-in of
    the measured second, so each measured edge follows its own opposite edge a cycle earlier."""
    points = ["0 0"]
    for start in (RISE - PERIOD, RISE):
        end = start + FALL - RISE
        points += [f"{start:.6g} 0", f"{start + RAMP:.6g} {high}", f"{end:.6g} {high}",
                   f"{end + RAMP:.6g} 0"]
    return " ".join(points)


def direct(kit, name, pin, ports, held, output, folder):
    """(rise, fall) charge over VDD in fF of the second pulse, and the output's levels just
    before each of its edges and at the end."""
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
              for when in (RISE - 20e-12, FALL - 20e-12, time[-1])]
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


def test_a_charge_that_is_not_a_number_fails():
    from pewter_arcs.characterise import CharacteriseError, pin_capacitance

    with pytest.raises(CharacteriseError, match="D rise capacitance"):
        pin_capacitance("D", {"rise": [0.35e-15, float("nan")], "fall": [-0.3e-15]}, 0.7)
