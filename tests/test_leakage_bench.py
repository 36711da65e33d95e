"""The leakage reading on a bench of two sources, two 10 uOhm wires and a 250 pA sink."""

import shutil
import string
import subprocess
from pathlib import Path

import pytest

from pewter_arcs.energy import leakage_power
from pewter_arcs.raw import read_raw

BENCH = Path(__file__).parent / "cases" / "leakage_bench.sp"
VDD = 0.7
CURRENT = 250e-12


def bench(folder, solver):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "deck.sp").write_text(string.Template(BENCH.read_text()).substitute(solver=solver))
    subprocess.run(["ngspice", "-b", "-r", "out.raw", "deck.sp"], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    return read_raw(folder / "out.raw")


# the leakage decks solve with KLU and retry with the sparse solver
@pytest.mark.parametrize("solver", ["klu", "sparse"])
def test_the_vdd_reading_is_rounded_and_the_vss_reading_is_not(tmp_path, solver):
    waves = bench(tmp_path, "klu" if solver == "klu" else "")
    assert waves.plot.lower().startswith("operating point")
    delivered = -waves["i(vdd)"][0]
    returned = waves["i(vss)"][0]
    assert returned == pytest.approx(CURRENT, rel=1e-4)
    assert abs(delivered / CURRENT - 1) > 0.01

    # the library's reading takes the VSS side
    found = leakage_power(waves, {}, VDD)
    assert found["power"] == pytest.approx(VDD * CURRENT, rel=1e-4)
    assert found["supply"] == pytest.approx(VDD * delivered, rel=1e-12)
