"""A kit netlist that ngspice rejects, and one that no sequential cell fits, end in one line."""

import os
import re
from pathlib import Path

import pytest

from pewter_arcs import cli

CELL = "DHLx1_ASAP7_75t_R"


def kit_text(cell):
    """The cell's subcircuit and its PM_ subcircuits as the kit writes them."""
    kept, keep = [], False
    path = Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
    for line in path.read_text().splitlines():
        found = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if found:
            keep = found.group(1) == cell or found.group(1).startswith(f"PM_{cell}%")
        if keep:
            kept.append(line)
            if line.lower().startswith(".ends"):
                keep = False
    return "\n".join(kept) + "\n"


@pytest.fixture
def edited_kit(tmp_path, monkeypatch):
    """A kit whose R netlist holds DHLx1 alone, edited; the models are the kit's own."""
    real = Path(os.environ["PDK_ROOT"]) / "asap7"

    def make(edit):
        root = tmp_path / "pdk" / "asap7"
        for folder, name in (("models/ngspice", "7nm_TT.pm"), ("models/osdi", "bsimcmg.osdi")):
            (root / folder).mkdir(parents=True, exist_ok=True)
            (root / folder / name).symlink_to(real / folder / name)
        (root / "netlist").mkdir(parents=True)
        (root / "netlist" / "asap7sc7p5t_28_R.sp").write_text(edit(kit_text(CELL)))
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
        return tmp_path / "build"

    return make


def run(build, capsys):
    status = cli.main(["characterise", "DHLx1", "--build", str(build), "--workers", "2"])
    message = [line for line in capsys.readouterr().err.splitlines()
               if line.startswith("pewter-arcs: ")]
    assert len(message) == 1
    return status, message[0]


@pytest.mark.parametrize("edit, said", [
    (lambda text: text.replace("nmos_rvt", "nmos_nokit", 1),
     "Unable to find definition of model nmos_nokit"),
    (lambda text: text[:text.rindex(".ends")], "Error: Mismatch of .subckt ... .ends statements!"),
], ids=["wrong model name", "missing .ends"])
def test_ngspice_error_is_quoted_with_its_run_folder(edited_kit, capsys, edit, said):
    build = edited_kit(edit)
    status, message = run(build, capsys)
    assert status == 2 and said in message
    folder = re.search(r"\(run folder (\S+)\)", message).group(1)
    assert Path(folder).is_dir() and folder.endswith(".failed")
    assert said.split()[-1] in (Path(folder) / "ngspice.log").read_text()
    assert not (build / "lib").exists()


def test_a_transistor_removed_says_what_discovery_found(edited_kit, capsys):
    # M7 is the output stage's pull-down, so Q can only rise
    build = edited_kit(lambda text: re.sub(r"^M7 .*\n", "", text, flags=re.M))
    status, message = run(build, capsys)
    assert status == 2
    assert message == (f"pewter-arcs: {CELL}: no sequential cell fits what discovery found: Q "
                       "never moved, at 1 in all 4 states reached; combinational cells are not "
                       "handled")
