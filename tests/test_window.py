import numpy as np
import pytest

from pewter_arcs import energy, kitenergy, window
from pewter_arcs.characterise import CharacteriseError, Options, clock_energy_between
from pewter_arcs.flow import events_name, write_closed
from pewter_arcs.kit import thresholds
from pewter_arcs.measure import edge_times
from pewter_arcs.spice import Job, Simulator, execute, render

VDD = 0.7
FEMTO = 1e15
LOAD = 20e-15


def test_load_share_is_derived_from_the_thresholds(kit):
    assert energy.load_factor("10-90", thresholds(kit.header())) == pytest.approx(0.8)
    assert energy.load_factor("10-90", {"slew_lower": 0.2, "slew_upper": 0.8}) == pytest.approx(0.6)
    assert energy.load_factor("full") == 1.0
    with pytest.raises(ValueError, match="needs the slew thresholds"):
        energy.load_factor("10-90")
    with pytest.raises(ValueError, match="unknown"):
        energy.load_factor("20-80", {"slew_lower": 0.2, "slew_upper": 0.8})


def rc_bench(kit, build, rising):
    if rising:
        up, down, initial = "0 0 100p 0 110p 1", "0 1 90p 1 95p 0", "0"
    else:
        up, down, initial = "0 1 90p 1 95p 0", "0 0 100p 0 110p 1", str(VDD)
    deck = render("rc_bench.sp", title=f"10-90 {'rising' if rising else 'falling'}", vdd=VDD,
                  up=up, down=down, resistance="2k", load=f"{LOAD:g}", step="0.2p",
                  stop="1.2n", max_step="0.2p")
    deck = deck.replace(".tran", f".ic v(out)={initial}\n.tran")
    return execute(Simulator(kit, build), Job("rc 10-90", kit.netlist, lambda step: deck,
                                              lambda waves: waves, 0.2e-12))


@pytest.mark.parametrize("rising", [True, False])
def test_ten_to_ninety_window_on_an_rc_bench(kit, build, rising):
    """A second simulation and a hand calculation: between the 10% and 90% crossings the VDD
    source gives (0.9 - 0.1) C VDD^2 to a rising load (0.784 fJ for 20 fF at 0.7 V) and
    nothing to a falling one."""
    waves = rc_bench(kit, build, rising)
    levels = thresholds(kit.header())
    direction = +1 if rising else -1
    edge = edge_times(waves.time, waves["v(out)"], VDD, direction,
                      {"delay": 0.5, "slew_lower": levels["slew_lower"],
                       "slew_upper": levels["slew_upper"]}, 50e-12, 1.1e-9)
    assert edge["early"] < edge["late"]
    power = energy.supply_power(waves, VDD)
    held = energy.EventEnergy(0, 0, 0, 0.0, 0.0, 0.0, 0.0, 0.0)
    found = energy.windowed(waves.time, power, edge["early"], edge["late"], edge["middle"], held)
    swapped = energy.windowed(waves.time, power, edge["late"], edge["early"], edge["middle"], held)
    assert (swapped.start, swapped.stop, swapped.total) == (found.start, found.stop, found.total)
    share = energy.load_energy("rise" if rising else "fall", LOAD, VDD, "10-90", levels)
    hand = 0.8 * LOAD * VDD * VDD * FEMTO if rising else 0.0
    assert share == pytest.approx(hand)
    assert found.total == pytest.approx(hand, abs=0.01 * LOAD * VDD * VDD * FEMTO)


def test_full_window_share_would_miss_the_bench(kit, build):
    """k = 1 on the 10 to 90% window is 25% off, far past the bench's 1%."""
    waves = rc_bench(kit, build, True)
    edge = edge_times(waves.time, waves["v(out)"], VDD, +1,
                      {"delay": 0.5, "slew_lower": 0.1, "slew_upper": 0.9}, 50e-12, 1.1e-9)
    held = energy.EventEnergy(0, 0, 0, 0.0, 0.0, 0.0, 0.0, 0.0)
    found = energy.windowed(waves.time, energy.supply_power(waves, VDD), edge["early"],
                            edge["late"], edge["middle"], held)
    assert abs(found.total - energy.load_energy("rise", LOAD, VDD, "full")) > 0.2 * found.total


def test_interval_energy_splits_the_held_levels():
    time = np.linspace(0, 10, 1001)
    power = np.full_like(time, 2.0)
    power[time >= 5] = 3.0
    # held at 2 before the split at 5 and 3 after it: nothing is left but the trapezoid's
    # half step at the jump (0.005)
    assert energy.interval_energy(time, power, 2, 8, 5, 2.0, 3.0) == pytest.approx(0, abs=0.006)
    assert energy.interval_energy(time, power, 6, 8, 5, 2.0, 3.0) == pytest.approx(0, abs=1e-9)
    assert energy.interval_energy(time, power, 2, 8, 5, 0.0, 0.0) == pytest.approx(15, abs=0.02)


def test_clock_energy_between_two_times_from_the_clock_edge():
    time = np.linspace(-50e-12, 500e-12, 5501)
    power = np.where((time > 0) & (time < 100e-12), 1e-6, 0.0)   # 0.1 fJ over 100 ps
    held = energy.EventEnergy(0, 0, 0, 0.0, 0.0, 0.0, 0.1, 0.0)
    found = {"profile": (time, power), "energy": held}
    assert clock_energy_between(found, 20e-12, 70e-12) == pytest.approx(0.05, rel=1e-3)
    # an interval that runs past the run's end is cut where the event has long settled
    assert clock_energy_between(found, 50e-12, 900e-12) == pytest.approx(0.05, rel=1e-3)
    with pytest.raises(CharacteriseError, match="starts outside"):
        clock_energy_between(found, -60e-12, 70e-12)


def test_events_file_names():
    assert events_name("X", "tt", Options()) == "X_tt_events.csv"
    assert events_name("X", "tt", Options(split_model=True)) == "X_tt_split_events.csv"
    assert events_name("X", "tt", Options(window="10-90")) == "X_tt_10_90_events.csv"


HEADER = ("cell,kind,related_pin,pin,edge,output_edge,state,slew_ps,load_fF,window,"
          "E_total_fJ,E_load_fJ,E_clock_fJ,E_cell_fJ,method_a_fJ,Q_pin_fC")


def closed(path, text):
    """An events file of the header and rows given, closed as the writer closes one."""
    write_closed(path, text.encode(), len(text.splitlines()) - 1)
    return path


def events(path, window_name, arc_total):
    return closed(path, HEADER + "\n" +
                  f"X,arc,CLK,QN,rise,rise,D=0 QN=0,5,1.44,{window_name},{arc_total},0.7,0.5,1.1,0.6,"
                  "0.33\n"
                  f"X,clock,CLK,CLK,rise,still,D=1 QN=0,5,1.44,full,0.49,0,,0.49,0.49,0.33\n")


def test_window_report_pairs_every_arc(tmp_path):
    full = kitenergy.read_events([events(tmp_path / "full.csv", "full", 1.8)])
    windowed = kitenergy.read_events([events(tmp_path / "w.csv", "10-90", 0.9)])
    assert len(window.paired(full, windowed)) == 1
    assert window.still_rows_agree(full, windowed) == 0.0
    with pytest.raises(kitenergy.KitEnergyError, match="expected 10-90"):
        window.paired(full, full)
    other = kitenergy.read_events([events(tmp_path / "o.csv", "10-90", 0.9)])
    other[0]["slew"] = 10.0
    with pytest.raises(kitenergy.KitEnergyError, match="no 10-90 event"):
        window.paired(full, other)


def test_a_windowed_arc_with_no_full_window_partner_fails(tmp_path):
    full = kitenergy.read_events([events(tmp_path / "full.csv", "full", 1.8)])
    windowed = kitenergy.read_events([events(tmp_path / "w.csv", "10-90", 0.9)])
    extra = dict(windowed[0], slew=10.0)
    with pytest.raises(kitenergy.KitEnergyError, match="hold 2 arc events"):
        window.paired(full, windowed + [extra])


def still_rows(path, totals):
    lines = [HEADER] + [f"X,clock,CLK,CLK,rise,still,D=1 QN=0,{slew},1.44,full,{total},0,,"
                        f"{total},{total},0.33" for slew, total in totals]
    return kitenergy.read_events([closed(path, "\n".join(lines) + "\n")])


@pytest.mark.parametrize("order", [1, -1])
def test_still_rows_give_the_largest_difference_in_either_order(tmp_path, order):
    full = still_rows(tmp_path / "full.csv", [(5, 0.49), (10, 0.48)])
    # 0.01 fJ apart at 5 ps and 0.03 fJ at 10 ps, the rows in either order
    windowed = still_rows(tmp_path / "w.csv", [(5, 0.50), (10, 0.45)][::order])
    assert window.still_rows_agree(full, windowed) == pytest.approx(0.03)


def test_still_row_missing_from_the_full_file_fails(tmp_path):
    full = still_rows(tmp_path / "full.csv", [(5, 0.49)])
    windowed = still_rows(tmp_path / "w.csv", [(5, 0.49), (10, 0.48)])
    with pytest.raises(kitenergy.KitEnergyError, match="missing from the full file"):
        window.still_rows_agree(full, windowed)


def test_clock_term_of_an_arc_row():
    row = {"where": "row 2", "E_clock_fJ": "", "timing_type": "combinational"}
    assert window.clock_text(row) == "none"
    assert window.clock_text(dict(row, E_clock_fJ="0.3691", timing_type="rising_edge")) == "0.369"
    with pytest.raises(kitenergy.KitEnergyError, match="rising_edge"):
        window.clock_text(dict(row, timing_type="rising_edge"))
    with pytest.raises(kitenergy.KitEnergyError, match="None"):
        window.clock_text({"where": "row 3", "E_clock_fJ": ""})
