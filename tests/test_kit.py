import pytest

from pewter_arcs import kit as kitmodule
from pewter_arcs.kit import Kit, KitError


def test_unknown_names_stop_with_nearest_cells(kit):
    with pytest.raises(KitError, match=r"nokit_ASAP7_75t_R is not in .*nearest kit cells: \w+"):
        kit.confirm("nokit")
    with pytest.raises(KitError) as raised:
        kit.confirm("ASYNC_DFFHx1")
    assert "DFFHQNx1_ASAP7_75t_R" in str(raised.value)


def test_known_name_and_area(kit):
    assert kit.confirm("DFFHQNx2") == "DFFHQNx2_ASAP7_75t_R"
    # 1.134 um by 0.27 um in the LEF
    assert kit.area("DFFHQNx2_ASAP7_75t_R") == pytest.approx(0.30618)


def test_header_units_and_thresholds(kit):
    header = kit.header()
    assert header["time_unit"] == "1ps"
    assert header["operating_conditions"]["voltage"] == pytest.approx(0.7)
    assert kitmodule.thresholds(header) == {"input": 0.5, "output": 0.5,
                                             "slew_lower": 0.1, "slew_upper": 0.9}


def test_cell_indices_follow_the_cell_not_the_template(kit):
    tables = kit.cell_tables("DFFHQNx2_ASAP7_75t_R")
    key = ("QN", "CLK", "timing", "rising_edge", "", "", "cell_rise")
    assert tables[key]["index_2"] == [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]
    assert kit.header()["templates"]["delay_template_7x7"]["index_2"][-1] == 46.08


def header_copy(kit, tmp_path, old, new):
    text = kit.liberty.read_text()
    end = text.index("cell (")
    assert old in text[:end]
    path = tmp_path / "garbled.lib"
    path.write_text(text[:end].replace(old, new, 1) + "}\n")
    return path


def test_garbled_header_line_fails(kit, tmp_path):
    path = header_copy(kit, tmp_path, "slew_lower_threshold_pct_rise : 10;",
                       "slew_lower_threshold_pct_rise : ten;")
    kitmodule.liberty_header.cache_clear()
    with pytest.raises(KitError, match="slew_lower_threshold_pct_rise"):
        kitmodule.liberty_header(path)


def test_broken_header_syntax_fails(kit, tmp_path):
    path = header_copy(kit, tmp_path, 'time_unit : "1ps";', 'time_unit "1ps"')
    with pytest.raises(KitError, match="does not parse"):
        kitmodule.liberty_header(path)


def test_missing_header_item_fails(kit, tmp_path):
    path = header_copy(kit, tmp_path, "nom_voltage : 0.7;", "")
    with pytest.raises(KitError, match="nom_voltage"):
        kitmodule.liberty_header(path)


def test_missing_files_fail(tmp_path, monkeypatch):
    with pytest.raises(KitError, match="missing"):
        kitmodule.liberty_header(tmp_path / "none.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="kit file missing"):
        Kit("R", "tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit("R", "tt")


def test_unknown_flavour_and_corner():
    with pytest.raises(KitError, match="flavour"):
        Kit("nokit", "tt")
    with pytest.raises(KitError, match="corner"):
        Kit("R", "nokit")


def test_lef_without_the_cell_or_its_size_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO A_ASAP7_75t_R\n  CLASS CORE ;\nEND A_ASAP7_75t_R\n")
    with pytest.raises(KitError, match="no SIZE"):
        kitmodule.lef_area(lef, "A_ASAP7_75t_R")
    with pytest.raises(KitError, match="no MACRO"):
        kitmodule.lef_area(lef, "B_ASAP7_75t_R")


@pytest.mark.parametrize("name", ["dhlx1", "DHLX1", "dhlx1_asap7_75t_r", "DHLx1_ASAP7_75t_R"])
def test_names_match_without_regard_to_case(kit, name):
    assert kit.confirm(name) == "DHLx1_ASAP7_75t_R"


def test_suggestions_match_without_regard_to_case(kit):
    with pytest.raises(KitError, match=r"nearest kit cells: DHLx1_ASAP7_75t_R"):
        kit.confirm("dhlxx1")


@pytest.mark.parametrize("name, flavour", [("DHLx1_ASAP7_75t_L", "L"),
                                           ("DHLx1_ASAP7_75t_SL", "SL")])
def test_a_full_name_of_another_flavour_says_which_flavour_to_pass(kit, name, flavour):
    with pytest.raises(KitError, match=f"{name} is a cell of flavour {flavour}; pass "
                                       f"--flavour {flavour}"):
        kit.confirm(name)
