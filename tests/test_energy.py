import numpy as np
import pytest

from pewter_arcs import energy
from pewter_arcs.characterise import event_row
from pewter_arcs.measure import MeasureError
from pewter_arcs.spice import Job, Simulator, execute, render

VDD = 0.7
FEMTO = 1e15


def pulse_power(time, static, energy_fj, centre, width):
    """Static power plus a Gaussian pulse holding energy_fj."""
    sigma = width
    shape = np.exp(-0.5 * ((time - centre) / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi))
    return static + energy_fj / FEMTO * shape


def test_method_a_and_b_closed_form():
    # 10 fF at 0.7 V: C VDD^2 = 4.9 fJ, half of it 2.45 fJ
    assert energy.split_results(1.0, "rise", 10e-15, VDD) == pytest.approx((1.0, 3.45))
    assert energy.split_results(1.0, "fall", 10e-15, VDD) == pytest.approx((1.0, -1.45))
    assert energy.split_results(1.0, "still", 10e-15, VDD) == pytest.approx((1.0, 1.0))
    assert energy.load_energy("rise", 10e-15, VDD) == pytest.approx(4.9)
    assert energy.load_energy("fall", 10e-15, VDD) == 0.0
    with pytest.raises(ValueError):
        energy.load_energy("up", 10e-15, VDD)


def test_clock_subtraction_closed_form():
    event = energy.EventEnergy(0, 1, 0.5, 0, 0, 0.0, 6.0, 0.0)
    # rising output into 2 fF: load 0.98 fJ, cell 5.02 fJ, less the 0.7 fJ clock-only energy
    row = event_row("X", "arc", "CLK", "QN", "rising_edge", "rise", "rise", {"D": 0, "QN": 0},
                    5, 2e-15, "full", event, energy.load_energy("rise", 2e-15, VDD), 0.7, VDD)
    assert row["E_load_fJ"] == pytest.approx(0.98)
    assert row["E_cell_fJ"] == pytest.approx(5.02)
    assert row["method_a_fJ"] == pytest.approx(4.32)
    assert row["method_b_fJ"] == pytest.approx(4.32 + 0.49)
    fall = event_row("X", "arc", "CLK", "QN", "rising_edge", "rise", "fall", {"D": 1, "QN": 1},
                     5, 2e-15, "full", event, 0.0, 0.7, VDD)
    assert fall["method_a_fJ"] == pytest.approx(5.3)
    assert fall["method_b_fJ"] == pytest.approx(5.3 - 0.49)


def test_negative_hidden_event_settles():
    time = np.linspace(0, 1e-9, 20001)
    power = pulse_power(time, 1e-9, -0.04, 300e-12, 10e-12)
    found = energy.event_energy(time, power, 200e-12, 800e-12, 250e-12,
                                (100e-12, 200e-12), (850e-12, 950e-12))
    assert found.total == pytest.approx(-0.04, abs=1e-4)


def test_large_static_current_is_removed_before_the_tail_test():
    time = np.linspace(0, 2e-9, 40001)
    static = 200e-9    # 200 nW, a leaky state at a slow corner
    power = pulse_power(time, static, 0.5, 300e-12, 10e-12)
    found = energy.event_energy(time, power, 200e-12, 1200e-12, 310e-12,
                                (100e-12, 200e-12), (1300e-12, 1400e-12))
    assert found.total == pytest.approx(0.5, rel=1e-3)
    # the raw tail alone is 0.02 fJ, 4% of the event, which a raw test would reject
    raw_tail = static * 100e-12 * FEMTO
    assert raw_tail > 0.01 * 0.5


def test_tail_just_past_the_floor_fails():
    time = np.linspace(0, 1e-9, 20001)
    # event of 0.01 fJ, so the floor of 0.05 fJ applies: the tail may hold 0.0005 fJ
    base = pulse_power(time, 0.0, 0.01, 300e-12, 10e-12)
    late = pulse_power(time, 0.0, 0.00051, 770e-12, 4e-12)
    with pytest.raises(energy.SettlingError):
        energy.event_energy(time, base + late, 200e-12, 800e-12, 250e-12,
                            (100e-12, 200e-12), (850e-12, 950e-12))
    early = pulse_power(time, 0.0, 0.00049, 770e-12, 4e-12)
    energy.event_energy(time, base + early, 200e-12, 800e-12, 250e-12,
                        (100e-12, 200e-12), (850e-12, 950e-12))


def test_intervals_out_of_order_fail():
    time = np.linspace(0, 1e-9, 101)
    power = np.zeros_like(time)
    with pytest.raises(MeasureError, match="order"):
        energy.event_energy(time, power, 200e-12, 800e-12, 900e-12,
                            (100e-12, 200e-12), (850e-12, 950e-12))


def rc_deck(rising, step):
    load = 20e-15
    if rising:
        up, down = "0 0 100p 0 110p 1", "0 1 90p 1 95p 0"
        initial = "0"
    else:
        up, down = "0 1 90p 1 95p 0", "0 0 100p 0 110p 1"
        initial = str(VDD)
    text = render("rc_bench.sp", title="rising" if rising else "falling", vdd=VDD, up=up,
                  down=down, resistance="2k", load=f"{load:g}", step="1p", stop="1.2n",
                  max_step=f"{step:g}")
    return text.replace(".tran", f".ic v(out)={initial}\n.tran"), load


@pytest.mark.parametrize("rising", [True, False])
def test_load_share_on_an_rc_bench(kit, build, rising):
    """A second simulation: the VDD source delivers C VDD^2 to a rising load, nothing to a falling one."""
    simulator = Simulator(kit, build)
    deck, load = rc_deck(rising, 1e-12)

    def measure(waves):
        power = energy.supply_power(waves, VDD)
        return energy.event_energy(waves.time, power, 100e-12, 1000e-12, 150e-12,
                                   (50e-12, 90e-12), (1050e-12, 1150e-12))

    found = execute(simulator, Job("rc", kit.netlist, lambda step: deck, measure, 1e-12))
    edge = "rise" if rising else "fall"
    closed_form = load * VDD * VDD * FEMTO if rising else 0.0
    assert found.total == pytest.approx(closed_form, abs=0.01 * 9.8 + 1e-3)
    cell_part = found.total - energy.load_energy(edge, load, VDD)
    assert abs(cell_part) < 0.01 * load * VDD * VDD * FEMTO


def test_tail_just_past_one_percent_of_a_large_event_fails():
    time = np.linspace(0, 1e-9, 20001)
    # 1 fJ event: the tail may hold 0.01 fJ
    base = pulse_power(time, 0.0, 1.0, 300e-12, 10e-12)
    with pytest.raises(energy.SettlingError):
        energy.event_energy(time, base + pulse_power(time, 0.0, 0.0102, 770e-12, 4e-12),
                            200e-12, 800e-12, 250e-12, (100e-12, 200e-12), (850e-12, 950e-12))
    energy.event_energy(time, base + pulse_power(time, 0.0, 0.0098, 770e-12, 4e-12),
                        200e-12, 800e-12, 250e-12, (100e-12, 200e-12), (850e-12, 950e-12))
