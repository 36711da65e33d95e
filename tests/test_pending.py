"""What a run names as not signed off, from signoff/pending and signoff/pewter.toml."""

import pytest

from pewter_arcs import pending
from pewter_arcs.characterise import Options
from pewter_arcs.pending import PendingError


def test_built_cells_at_the_built_corner_are_signed_off():
    assert pending.unsigned(["DFFHQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R",
                             "ICGx1_ASAP7_75t_R"], "R", "tt") == []
    assert pending.warning([]) == ""


@pytest.mark.parametrize("cells, flavour, corner, expected", [
    (["DFFASRHQNx1_ASAP7_75t_R"], "R", "tt",
     [("DFFASRHQNx1_ASAP7_75t_R", "project:cell:DFFASRHQNx1_ASAP7_75t_R")]),
    (["DFFHQNx2_ASAP7_75t_R"], "R", "ff", [("corner ff", "project:corner:ff")]),
    (["DFFHQNx2_ASAP7_75t_L"], "L", "tt", [("flavour L", "project:flavour:L")]),
    (["DFFASRHQNx1_ASAP7_75t_SL"], "SL", "ss",
     [("DFFASRHQNx1_ASAP7_75t_SL", "project:cell:DFFASRHQNx1_ASAP7_75t_R"),
      ("corner ss", "project:corner:ss"),
      ("flavour SL", "project:flavour:SL")]),
    (["DFFHQx4_ASAP7_75t_R"], "R", "tt", [("DFFHQx4_ASAP7_75t_R", None)]),
])
def test_what_is_not_built_is_named_with_its_row(cells, flavour, corner, expected):
    assert pending.unsigned(cells, flavour, corner) == expected


def test_warning_names_rows_and_cells_the_project_does_not_sign_off():
    text = pending.warning([("corner ss", "project:corner:ss"), ("DFFHQx4_ASAP7_75t_R", None)])
    assert text == ("not signed off: corner ss (signoff/pending: project:corner:ss), "
                    "DFFHQx4_ASAP7_75t_R (not among the cells the project signs off)")


def test_a_missing_or_garbled_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        pending.rows(tmp_path / "absent")
    (tmp_path / "pending").write_text("project:cell:X not built\nnoreason\n")
    with pytest.raises(PendingError, match="pending:2"):
        pending.rows(tmp_path / "pending")
    (tmp_path / "pewter.toml").write_text("name = 'x'\n")
    with pytest.raises(PendingError, match="no library cells or corners"):
        pending.signed_off(tmp_path / "pewter.toml")
    (tmp_path / "broken.toml").write_text("[library\n")
    with pytest.raises(PendingError):
        pending.signed_off(tmp_path / "broken.toml")


def test_the_library_comment_carries_the_notice(kit, tmp_path):
    from pewter_arcs.flow import run

    notice = pending.warning(pending.unsigned([], "R", "ff"))
    output = tmp_path / "lib" / "empty.lib"
    run(kit, [], tmp_path, output, Options(), ["test"], notice=notice)
    assert f"integration window full; {notice}\";" in output.read_text()
    assert notice == "not signed off: corner ff (signoff/pending: project:corner:ff)"
