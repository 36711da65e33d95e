import pytest

from pewter_arcs import cli
from pewter_arcs.compare import compare_cell


@pytest.mark.parametrize("name", ["nokit", "ASYNC_DFFHx1"])
def test_unknown_cell_stops_the_run(name, capsys, tmp_path):
    assert cli.main(["characterise", name, "--build", str(tmp_path)]) == 2
    message = capsys.readouterr().err
    assert f"{name}_ASAP7_75t_R is not in" in message and "nearest kit cells" in message
    assert not (tmp_path / "runs").exists()


def description_of_a_flip_flop():
    return {
        "pins": {"CLK": {"direction": "input", "role": "clock"},
                 "D": {"direction": "input", "role": "data"},
                 "QN": {"direction": "output", "role": "output"},
                 "VDD": {"direction": "power"}, "VSS": {"direction": "ground"}},
        "outputs": {"QN": {"clock": "CLK", "data": ["D"],
                           "group": {"type": "ff", "variables": ["IQN", "IQNN"],
                                     "clocked_on": "CLK", "next_state": "!D"}}},
        "arcs": [{"related_pin": "CLK", "pin": "QN", "timing_type": "rising_edge",
                  "timing_sense": "non_unate",
                  "edges": {"rise": {"rise": [{"D": 0, "QN": 0}], "fall": [{"D": 1, "QN": 1}]}}}],
        "constraints": [
            {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "when": [{}]},
            {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "when": [{}]},
            {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
             "classes": [{"captured": 1, "when": "D", "states": [{"D": 1}]},
                         {"captured": 0, "when": "!D", "states": [{"D": 0}]}]}]}


def test_agreeing_cell_has_no_mismatch(kit):
    lines, mismatches = compare_cell(kit, "DFFHQNx2_ASAP7_75t_R", description_of_a_flip_flop())
    assert mismatches == []
    assert any(line.startswith("- none") for line in lines)


def test_a_description_without_side_states_is_a_mismatch(kit):
    description = description_of_a_flip_flop()
    del description["constraints"][0]["when"]
    _, mismatches = compare_cell(kit, "DFFHQNx2_ASAP7_75t_R", description)
    assert len(mismatches) == 1 and "no side states recorded" in mismatches[0]


def test_each_kind_of_mismatch_is_listed(kit):
    description = description_of_a_flip_flop()
    description["arcs"][0]["timing_type"] = "falling_edge"
    description["outputs"]["QN"]["group"]["next_state"] = "D"
    description["pins"]["D"]["direction"] = "output"
    description["constraints"].pop(0)
    _, mismatches = compare_cell(kit, "DFFHQNx2_ASAP7_75t_R", description)
    text = "\n".join(mismatches)
    assert "falling_edge is found here only" in text
    assert "rising_edge is in the kit only" in text
    assert "captured value D" in text
    assert "pin D: direction output" in text
    assert "setup_rising of D against CLK is in the kit only" in text


def test_wrong_sense_is_listed(kit):
    description = description_of_a_flip_flop()
    description["arcs"][0]["timing_sense"] = "positive_unate"
    _, mismatches = compare_cell(kit, "DFFHQNx2_ASAP7_75t_R", description)
    assert mismatches == ["arc CLK to QN rising_edge: sense positive_unate here, non_unate in the kit"]


def test_report_without_discovery_fails(kit, tmp_path):
    from pewter_arcs.compare import arcs_report
    with pytest.raises(FileNotFoundError):
        arcs_report(kit, ["DFFHQNx2_ASAP7_75t_R"], tmp_path)


def subcommands(parser, words=()):
    """Every command line that ends at a parser: the command and each of its subcommands."""
    import argparse

    yield list(words)
    for action in parser._actions:
        if isinstance(action, argparse._SubParsersAction):
            for name, child in action.choices.items():
                yield from subcommands(child, [*words, name])


def test_help_of_the_command_and_every_subcommand(capsys):
    lines = list(subcommands(cli.build_parser()))
    assert ["check", "steps"] in lines and ["check", "constraints"] in lines and len(lines) == 17
    for words in lines:
        with pytest.raises(SystemExit) as caught:
            cli.main([*words, "--help"])
        assert caught.value.code == 0, words
        text = capsys.readouterr().out
        assert "usage: pewter-arcs" in text


def test_every_option_has_help_naming_its_values(capsys):
    import argparse

    for words in subcommands(cli.build_parser()):
        parser = cli.build_parser()
        for word in words:
            parser = next(action for action in parser._actions
                          if isinstance(action, argparse._SubParsersAction)).choices[word]
        for action in parser._actions:
            assert action.help, (words, action.dest)
    with pytest.raises(SystemExit):
        cli.main(["characterise", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    for named in ("R, L or SL", "tt, ff or ss", "1 or more", "(default build)",
                  "full grid (default) or on 3x3"):
        assert named in text


@pytest.mark.parametrize("count", ["0", "-1", "two"])
def test_workers_below_one_are_refused(count, capsys, tmp_path):
    with pytest.raises(SystemExit) as caught:
        cli.main(["characterise", "DHLx1", "--workers", count, "--build", str(tmp_path)])
    assert caught.value.code == 2
    assert f"'{count}' is not a count of workers; give 1 or more" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def one_line(text):
    lines = text.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("pewter-arcs: "), lines
    return lines[0]


def test_ngspice_missing_stops_before_any_run(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert cli.main(["characterise", "DHLx1", "--build", str(tmp_path / "build")]) == 2
    assert "ngspice is not on PATH" in one_line(capsys.readouterr().err)
    assert not (tmp_path / "build" / "runs").exists()


@pytest.mark.parametrize("option", ["--output", "--build"])
def test_a_path_that_cannot_be_written_stops_before_any_run(option, capsys, tmp_path):
    (tmp_path / "file").write_text("")
    words = ["characterise", "DHLx1", "--build", str(tmp_path / "build")]
    words += [option, str(tmp_path / "file" / "below")]
    assert cli.main(words) == 2
    assert "cannot be written" in one_line(capsys.readouterr().err)
    assert not (tmp_path / "build" / "runs").exists()


def test_a_report_that_cannot_be_written_stops_a_check(capsys, tmp_path):
    assert cli.main(["check", "energy", "--library", "x.lib", "--build", str(tmp_path),
                     "--report", str(tmp_path)]) == 2
    assert "--report" in one_line(capsys.readouterr().err)


def test_discovery_failure_names_the_pending_row(monkeypatch, tmp_path):
    from pewter_arcs import discover

    class Stub:
        name = "DFFASRHQNx1_ASAP7_75t_R"

    def fails(*arguments):
        raise discover.DiscoveryError("QN holds state but no clock or enable was recognised")

    monkeypatch.setattr(discover, "describe", fails)
    with pytest.raises(discover.DiscoveryError) as caught:
        discover.discover(Stub(), None, tmp_path)
    assert str(caught.value) == (
        "DFFASRHQNx1_ASAP7_75t_R: QN holds state but no clock or enable was recognised; the "
        "cell is not built yet (signoff/pending: project:cell:DFFASRHQNx1_ASAP7_75t_R)")
    Stub.name = "DFFHQNx2_ASAP7_75t_R"
    with pytest.raises(discover.DiscoveryError) as caught:
        discover.discover(Stub(), None, tmp_path)
    assert "signoff/pending" not in str(caught.value)


def test_a_run_of_what_is_not_signed_off_says_so_first(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert cli.main(["characterise", "DFFASRHQNx1", "--flavour", "L", "--build",
                     str(tmp_path)]) == 2
    first = capsys.readouterr().err.splitlines()[0]
    assert first == ("pewter-arcs: not signed off: DFFASRHQNx1_ASAP7_75t_L (signoff/pending: "
                     "project:cell:DFFASRHQNx1_ASAP7_75t_R), flavour L (signoff/pending: "
                     "project:flavour:L)")


def test_a_signed_off_run_says_nothing_first(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert cli.main(["characterise", "DHLx1", "--build", str(tmp_path)]) == 2
    assert "not signed off" not in capsys.readouterr().err


def test_constraint_tables_of_a_cell_the_run_lacks_are_refused(capsys, tmp_path):
    assert cli.main(["characterise", "DHLx1", "--build", str(tmp_path),
                     "--constraint-tables", "DHLx1:setup_D_rise", "DFFHQNX2:setup_D_rise"]) == 2
    assert "names DFFHQNx2_ASAP7_75t_R, which this run does not characterise" in \
        one_line(capsys.readouterr().err)
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("words", [["characterise", "DHLx1"], ["report-history", "DHLx1"],
                                   ["check", "steps", "DHLx1"]])
@pytest.mark.parametrize("corner", ["ff", "ss"])
def test_a_corner_that_is_not_built_is_refused_before_any_run(tmp_path, corner, words):
    import subprocess
    import sys

    done = subprocess.run([sys.executable, "-m", "pewter_arcs.cli", *words, "--corner", corner,
                           "--build", str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1, done.stderr
    assert f"corner {corner} is not built" in done.stderr
    assert f"(signoff/pending: project:corner:{corner})" in done.stderr
    assert not (tmp_path / "runs").exists()


def test_check_paths_names_every_missing_cell_and_makes_no_build_folder(tmp_path, capsys):
    from pathlib import Path

    from test_mapcheck import without_cell

    sample = Path(__file__).parent.parent / "lib" / "pewter_asap7_R_tt_sample.lib"
    text = sample.read_text()
    for cell in ("SDFHx1_ASAP7_75t_R", "ICGx1_ASAP7_75t_R"):
        text = without_cell(text, cell)
    library = tmp_path / "cut.lib"
    library.write_text(text)
    build = tmp_path / "build"
    assert cli.main(["check", "paths", str(library), "--build", str(build)]) == 2
    message = one_line(capsys.readouterr().err)
    assert "cut.lib has no cell ICGx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R" in message
    assert not build.exists()


def test_the_default_cells_are_the_sample_of_the_makefile():
    import re
    from pathlib import Path

    makefile = (Path(__file__).parent.parent / "Makefile").read_text()
    cells = re.search(r"^SAMPLE_CELLS := (.*)$", makefile, re.M).group(1).split()
    assert cli.SAMPLE == cells
    for words in (["characterise"], ["check", "steps"]):
        parser = cli.build_parser()
        action = parser._subparsers._group_actions[0].choices[words[0]]
        if len(words) == 2:
            action = action._subparsers._group_actions[0].choices[words[1]]
        assert f"default: the CI sample, {' '.join(cells)}" in " ".join(action.format_help().split())
    grid = cli.build_parser()._subparsers._group_actions[0].choices["characterise"]
    assert "which make sample uses" not in " ".join(grid.format_help().split())
