import math
from types import SimpleNamespace

import numpy as np
import pytest

from kerrow.studies import devices
from kerrow.studies.devices import DeviceError

NFET_W_UM, NFET_L_UM = 0.65, 0.15


def nfet_sweep(session):
    text = devices.deck_text("nfet_01v8", NFET_W_UM, NFET_L_UM, 25.0)
    return devices.sweep(text, "nfet_01v8", session)


def cells(*sizes, model="sky130_fd_pr__nfet_01v8"):
    transistors = [SimpleNamespace(model=model, w_um=w, l_um=l) for w, l in sizes]
    return [SimpleNamespace(transistors=transistors)]


def piecewise_current(gate_v, knees_v, log_currents):
    """A drain current whose log10 runs straight between the knees."""
    return 10.0 ** np.interp(gate_v, knees_v, log_currents)


# the deck and the device sizes

def test_deck_names_the_device_and_drives_a_pfet_below_ground():
    nfet = devices.deck_text("nfet_01v8", 0.65, 0.15, 25.0)
    pfet = devices.deck_text("pfet_01v8_hvt", 1.0, 0.15, -55.0)
    assert nfet.startswith("* sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 at 25 C\n")
    assert "XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in nfet and ".temp 25" in nfet
    assert "Vd d 0 1.8" in nfet and "dc vg 0 1.8 0.005" in nfet
    assert "Vd d 0 -1.8" in pfet and "dc vg 0 -1.8 -0.005" in pfet and ".temp -55" in pfet


def test_threshold_current_is_100_na_a_square():
    assert devices.threshold_current_a(0.65, 0.15) == pytest.approx(100e-9 * 0.65 / 0.15)
    assert devices.threshold_current_a(0.15, 0.65) == pytest.approx(100e-9 * 0.15 / 0.65)


@pytest.mark.parametrize("many, few", [((0.65, 0.15), (0.42, 0.15)), ((0.42, 0.15), (0.42, 0.18))])
def test_common_size_is_the_most_used_in_either_order(many, few):
    assert devices.common_size(cells(many, many, few), "nfet_01v8") == many
    assert devices.common_size(cells(few, many, many), "nfet_01v8") == many


def test_common_size_tie_goes_to_the_smaller_w_then_l():
    assert devices.common_size(cells((0.65, 0.15), (0.42, 0.18)), "nfet_01v8") == (0.42, 0.18)
    assert devices.common_size(cells((0.42, 0.18), (0.42, 0.15)), "nfet_01v8") == (0.42, 0.15)


def test_common_size_of_a_kind_no_cell_uses_fails():
    with pytest.raises(DeviceError, match="pfet_01v8_hvt"):
        devices.common_size(cells((0.65, 0.15)), "pfet_01v8_hvt")


# constant-current threshold

def test_constant_current_vth_lies_near_ngspice_vth(session):
    """nfet 0.65/0.15 at 25 C: 0.598 V at 100 nA a square against ngspice's 0.766 V there. A sign
    flip or a factor of two in the threshold would miss the 0.25 V bound."""
    gate, current, vth = nfet_sweep(session)
    found = devices.device_figures(gate, current, vth, NFET_W_UM, NFET_L_UM)
    bound_v = 0.25
    assert abs(found["vth_v"] - found["vth_ngspice_v"]) < bound_v
    for wrong in (-found["vth_v"], 2 * found["vth_v"], found["vth_v"] / 2):
        assert abs(wrong - found["vth_ngspice_v"]) > bound_v
    assert found["threshold_current_a"] == pytest.approx(100e-9 * NFET_W_UM / NFET_L_UM)
    assert found["s_v"] == pytest.approx(1e-3 * found["swing_mv_per_decade"] / math.log(10))


def test_constant_current_vth_interpolates_in_log_current_off_the_grid():
    gate = np.arange(0.0, 0.6, 0.01)
    current = 1e-9 * 10.0 ** (gate / 0.1)
    # 300 nA at 0.1 log10(300) = 0.2477 V, between the 0.24 and 0.25 V points; a straight line in
    # current would put it at 0.2475 V
    assert devices.constant_current_vth(gate, current, 3e-7) == pytest.approx(0.1 * math.log10(300), rel=1e-9)


def test_a_sweep_that_never_reaches_the_current_fails():
    gate = np.arange(0.0, 0.6, 0.01)
    current = 1e-9 * 10.0 ** (gate / 0.1)
    with pytest.raises(DeviceError, match="never crosses"):
        devices.constant_current_vth(gate, current, 1e-3)
    with pytest.raises(DeviceError, match="never crosses"):
        devices.constant_current_vth(gate, current, 1e-10)
    current[20] = 0.0
    with pytest.raises(DeviceError, match="not positive"):
        devices.constant_current_vth(gate, current, 1.1e-7)


# swing

def test_swing_matches_one_decade_read_off_the_sweep(session):
    """The same sweep read by hand: the decade centred where log current is steepest, its two ends
    interpolated in log10 current."""
    gate, current, _ = nfet_sweep(session)
    threshold = devices.threshold_current_a(NFET_W_UM, NFET_L_UM)
    below = (current > 0) & (current <= threshold)
    level, volts = np.log10(current[below]), gate[below]
    assert np.all(np.diff(level) > 0)
    steepest = int(np.argmax(np.gradient(level, volts)))
    first = level[steepest] - 0.5
    by_hand_mv = 1e3 * (np.interp(first + 1, level, volts) - np.interp(first, level, volts))
    assert devices.swing_mv_per_decade(gate, current, threshold) == pytest.approx(by_hand_mv, abs=2.0)


def test_an_exponential_current_has_its_own_swing():
    gate = np.arange(0.0, 1.0, 0.005)
    current = 1e-12 * 10.0 ** (gate / 0.070)
    assert devices.swing_mv_per_decade(gate, current, 1e-6) == pytest.approx(70.0, rel=1e-6)
    assert devices.slope_factor_v(70.0) == pytest.approx(0.070 / math.log(10))


@pytest.mark.parametrize("first_mv, second_mv", [(60, 90), (90, 60)])
def test_swing_takes_the_steeper_decade_in_either_order(first_mv, second_mv):
    gate = np.arange(0.0, 0.401, 0.005)
    knees = [0.0, first_mv / 1e3, (first_mv + second_mv) / 1e3, 0.4]
    # 200 mV a decade above both, past the threshold current
    current = piecewise_current(gate, knees, [-8, -7, -6, -6 + (0.4 - knees[2]) / 0.2])
    assert devices.swing_mv_per_decade(gate, current, 2e-6) == pytest.approx(60.0, rel=1e-6)


def test_a_steep_decade_counts_only_inside_the_window():
    """80 mV a decade, with one decade at 40 mV from 10^-12.9 to 10^-11.9 A; threshold 1 uA. Six
    decades down end at 1 pA, just above that decade's start; seven take it in."""
    gate = np.arange(0.0, 0.7, 0.005)
    current = piecewise_current(gate, [0.0, 0.08, 0.12, 0.672], [-13.9, -12.9, -11.9, -5.0])
    assert devices.swing_mv_per_decade(gate, current, 1e-6) == pytest.approx(80.0, rel=1e-6)
    assert devices.swing_mv_per_decade(gate, current, 1e-6, decades=7) == pytest.approx(40.0, rel=1e-6)


def test_a_sweep_with_no_whole_decade_below_the_threshold_fails():
    gate = np.arange(0.0, 0.5, 0.005)
    with pytest.raises(DeviceError, match="no whole decade"):
        devices.swing_mv_per_decade(gate, 1e-7 + 1e-8 * gate, 1e-6)
    with pytest.raises(DeviceError, match="fewer than three"):
        devices.swing_mv_per_decade(gate[:4], 1e-12 * 10.0 ** (gate[:4] / 0.001), 1e-6)


# the device table

FIGURES = {"vth_v": 0.598, "vth_ngspice_v": 0.766, "swing_mv_per_decade": 89.6, "s_v": 0.0389}


def test_figures_at_reads_one_kind_and_temperature():
    table = {"nfet_01v8": {"25": FIGURES, "-55": {**FIGURES, "vth_v": 0.668}}}
    assert devices.figures_at(table, "nfet_01v8", 25.0) == {"vth_v": 0.598, "s_v": 0.0389}
    assert devices.figures_at(table, "nfet_01v8", -55.0)["vth_v"] == 0.668


@pytest.mark.parametrize("table", [
    {}, {"nfet_01v8": {"125": FIGURES}}, {"nfet_01v8": {"25": {"vth_v": 0.598}}},
    {"nfet_01v8": {"25": {**FIGURES, "vth_v": "high"}}}, {"nfet_01v8": {"25": {**FIGURES, "s_v": None}}},
    {"nfet_01v8": {"25": {**FIGURES, "vth_v": -0.598}}}, {"nfet_01v8": {"25": {**FIGURES, "s_v": float("nan")}}},
    {"nfet_01v8": ["25"]}])
def test_a_missing_or_garbled_device_entry_fails(table):
    with pytest.raises(DeviceError, match="nfet_01v8 at 25 C"):
        devices.figures_at(table, "nfet_01v8", 25.0)


def test_table_of_needs_every_kind_at_every_temperature():
    results = {devices.job_name(k, t): dict(FIGURES) for k in devices.KINDS for t in devices.TEMPERATURES_C}
    table = devices.table_of(results)
    assert set(table) == set(devices.KINDS) and set(table["nfet_01v8"]) == {"-55", "25", "125"}
    del results[devices.job_name("pfet_01v8_hvt", 125.0)]
    with pytest.raises(DeviceError, match="pfet_01v8_hvt at 125 C"):
        devices.table_of(results)
