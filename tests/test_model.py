"""Tests of the lane model's eye, window, figures and table"""

import json

import numpy as np
import pytest

from model.analysis import analyse, best_width
from model.eye import ModelError, aperture_average, levels, received_pulse, terminal_sum, trained_threshold
from model.figures import (FigureError, crossed_figures, load_figures, misaligned_coupling,
                           misaligned_figures, with_trims)
from model.table import TableError, read_table, write_table

STEP_S = 1e-12
TIME = np.arange(0.0, 3000.0, 1.0)
FREQUENCY = np.linspace(25e6, 500e9, 20000)


def difference(m_nh):
    """Transimpedance of a first difference in time, so the received pulse is M di/dt sample by sample."""
    z = m_nh * 1e-9 * (1 - np.exp(-2j * np.pi * FREQUENCY * STEP_S)) / STEP_S
    return np.column_stack((z.real, z.imag)).tolist()


def ramp(points, sign=1):
    """Coil current in mA through (time ps, mA) corners."""
    times, values = zip(*points)
    return (sign * np.interp(TIME, times, values)).tolist()


def coil(m_nh):
    """A coil whose two terminals each carry half of the mutual inductance, for a current in at tx_p and out at tx_n."""
    return {"tx_p": difference(m_nh / 2), "tx_n": difference(-m_nh / 2)}


def currents(rise, fall):
    """The same current in at tx_p and out at tx_n."""
    return {"tx_p": {"rise": ramp(rise), "fall": ramp(fall, -1)},
            "tx_n": {"rise": ramp(rise, -1), "fall": ramp(fall)}}


# A 400 ps ramp of 0.025 mA/ps into 2.4 nH gives a 60 mV main lobe from 100 to 500 ps, and the
# 100 ps release a -240 mV return lobe.
LOBE = [(0, 0), (100, 0), (500, 10), (600, 0), (3000, 0)]


# Stage shares of tau_j, whose squares add up to one
JITTER_SHARES = {"transmit_data": 0.6, "transmit_clock": 0.48, "clock_receiver": 0.64}


def raw_figures(rise=LOBE, fall=LOBE, aggressor=0.02, sigma=1.0, tau_j=5.0, aperture=0.0, zero=0.0):
    aggressor_ohm = coil(-aggressor) if np.isscalar(aggressor) else [coil(-value) for value in aggressor]
    return {
        "corner": "typical",
        "ui_ps": 800.0,
        "strength": 7,
        "width": 1,
        "time_ps": TIME.tolist(),
        "coil_current_ma": currents(rise, fall),
        "frequency_hz": FREQUENCY.tolist(),
        "transimpedance_ohm": {"victim": coil(2.4), "aggressor": aggressor_ohm},
        "coupling": {"k": 0.22, "k_misaligned": 0.2123},
        "strobe_delay_ps": (20.0 * np.arange(64)).tolist(),
        "strobe_code0_ps": 50.0,
        "comparator": {"aperture_ps": aperture, "threshold_step_mv": 4.4, "threshold_zero_mv": zero, "trim_step_mv": 2.0},
        "noise": {"sigma_mv": sigma, "tau_j_ps": tau_j,
                  "jitter_ps": {name: share * tau_j for name, share in JITTER_SHARES.items()}},
        "ring_period_ps": 4000.0,
    }


def model(threshold_mv=30.0, **changes):
    return analyse(load_figures(raw_figures(**changes)), threshold_mv)


# Received pulse
def test_received_pulse_is_mutual_inductance_times_slope():
    print("received pulse of a trapezoid through an ideal 2 nH mutual inductance")
    z = 2j * np.pi * FREQUENCY * 2e-9
    t, v = received_pulse(TIME, np.array(ramp(LOBE)), FREQUENCY, z)
    lobe = (t > 200) & (t < 400)
    back = (t > 530) & (t < 570)
    assert np.allclose(v[lobe], 50.0, rtol=0.02)
    assert np.allclose(v[back], -200.0, rtol=0.02)
    assert abs(v[(t > 700) & (t < 2500)]).max() < 1.0


def test_unsettled_current_end_makes_no_lobe():
    # The current ends 1 mA (5%) above zero. Cut off at the record's end it would make a lobe of
    # tens of mV there.
    z = 2j * np.pi * FREQUENCY * 1.5e-9 / (1 + 1j * FREQUENCY / 5e9)
    current = np.array(ramp([(0, 0), (100, 0), (500, 20), (600, 1), (3000, 1)]))
    t, v = received_pulse(TIME, current, FREQUENCY, z)
    assert np.abs(v[t > 1000]).max() < 1.0


def test_received_pulse_needs_the_current_bandwidth():
    low = FREQUENCY[FREQUENCY < 1e9]
    with pytest.raises(RuntimeError, match="bandwidth"):
        received_pulse(TIME, np.array(ramp(LOBE)), low, 2j * np.pi * low * 2e-9)


def test_terminal_sum_adds_each_terminal_through_its_own_transimpedance():
    # 10 mA over 400 ps is 0.025 mA/ps. In at tx_p through 1.5 nH gives 37.5 mV, and the 0.4 share that
    # leaves at tx_n through -0.9 nH gives another 0.4 x 22.5 = 9 mV: 46.5 mV on the lobe. The return
    # lobe is 4 times as steep, -186 mV.
    print("unequal terminal currents through unequal transimpedances")
    z = {"tx_p": 2j * np.pi * FREQUENCY * 1.5e-9, "tx_n": 2j * np.pi * FREQUENCY * -0.9e-9}
    inward = np.array(ramp(LOBE))
    t, v = terminal_sum(TIME, {"tx_p": inward, "tx_n": -0.4 * inward}, FREQUENCY, z)
    lobe = (t > 200) & (t < 400)
    back = (t > 530) & (t < 570)
    assert np.allclose(v[lobe], 46.5, rtol=0.01)
    assert np.allclose(v[back], -186.0, rtol=0.02)

    # The terminals' currents swapped give -0.4 x 1.5 x 25 - 0.9 x 25 = -37.5 mV.
    t, v = terminal_sum(TIME, {"tx_p": -0.4 * inward, "tx_n": inward}, FREQUENCY, z)
    assert np.allclose(v[lobe], -37.5, rtol=0.01)


def test_terminal_sum_needs_both_terminals_on_both_sides():
    z = {"tx_p": 2j * np.pi * FREQUENCY * 1.5e-9, "tx_n": 2j * np.pi * FREQUENCY * -0.9e-9}
    inward = np.array(ramp(LOBE))
    with pytest.raises(ModelError, match="tx_n"):
        terminal_sum(TIME, {"tx_p": inward}, FREQUENCY, z)
    with pytest.raises(ModelError, match="tx_n"):
        terminal_sum(TIME, {"tx_p": inward, "tx_n": -inward}, FREQUENCY, {"tx_p": z["tx_p"]})


def test_window_of_a_coil_driven_unequally_at_its_terminals():
    # The victim takes 1.8 nH from tx_p and -0.6 nH from tx_n, and tx_n returns only half of the current:
    # 0.025 mA/ps x (1.8 + 0.3) nH = 52.5 mV on the lobe, where tx_p alone would give 45 mV and the
    # terminals swapped 0.025 x (0.9 + 0.6) = 37.5 mV.
    raw = raw_figures()
    raw["transimpedance_ohm"]["victim"] = {"tx_p": difference(1.8), "tx_n": difference(-0.6)}
    for edge, sign in (("rise", 1), ("fall", -1)):
        raw["coil_current_ma"]["tx_n"][edge] = ramp(LOBE, -0.5 * sign)
    result = analyse(load_figures(raw), 30.0)
    assert result["peak_mv"] == pytest.approx(52.5, abs=0.2)


def test_aperture_averages_a_step_into_a_ramp():
    t = np.arange(0.0, 200.0, 1.0)
    v_a = aperture_average(t, np.where(t >= 100, 10.0, 0.0), 40.0)
    assert v_a[60] == pytest.approx(0.0)
    assert v_a[100] == pytest.approx(5.0, abs=0.2)
    assert v_a[110] == pytest.approx(7.5, abs=0.2)
    assert v_a[140] == pytest.approx(10.0)


# Worked window
def test_window_of_a_flat_lobe_worked_by_hand():
    # Threshold 30 mV, no ISI, so S = min(60 - 30, 30 - 0) = 30 mV on the lobe. Each aggressor is
    # M di/dt of 0.02 nH: 0.5 mV on the main lobe and 2 mV on the return, never both in one set of
    # cursors 800 ps apart, so C = 2 x 2 = 4 mV and S - C = 26 mV.
    # Eye edges where the linear interpolation of v reaches 34 mV: 100 + 34/60 = 100.567 ps and
    # 500 + 26/300 = 500.087 ps, so the noiseless eye is 399.52 ps.
    # ln((26 - 1)/1) = 3.219, root 1.794; erfc(x) = 2e-12 at x = 4.9741, so
    # tau = 4.9741 x 4 sqrt(2) x 5 / 1.794 = 78.42 ps, half of it from each edge:
    # window = 399.52 - 78.42 = 321.10 ps = 0.4014 UI.
    print("flat 60 mV lobe at a 30 mV threshold")
    result = model()
    assert result["crosstalk_mv"] == pytest.approx(4.0, abs=0.02)
    assert result["eye_ps"] == pytest.approx(399.52, abs=0.5)
    assert result["window_ps"] == pytest.approx(321.10, abs=1.0)
    assert result["window_ui"] == pytest.approx(0.4014, abs=0.002)
    early, late = result["window_span_ps"]
    assert early == pytest.approx(100.567 + 39.21, abs=1.0)
    assert late == pytest.approx(500.087 - 39.21, abs=1.0)
    assert result["peak_mv"] == pytest.approx(60.0, abs=0.1)


def test_jitter_and_noise_shrink_the_window_as_the_formula_says():
    # tau_j 10 ps doubles tau to 156.83 ps. sigma 2 mV: ln(24/2) = 2.485, root 1.576, tau = 89.26 ps.
    assert model(tau_j=10.0)["window_ps"] == pytest.approx(399.52 - 156.83, abs=1.0)
    assert model(sigma=2.0)["window_ps"] == pytest.approx(399.52 - 89.26, abs=1.0)


def test_aperture_moves_the_eye_edges():
    # v_a reaches 34 mV at 80.5 + 40 x 34/60 = 103.17 ps, and on the late edge where
    # 60 (520.5 - t) - 240 (t - 480.5) = 34 x 40, at 483.97 ps.
    result = model(aperture=40.0)
    assert result["eye_ps"] == pytest.approx(483.97 - 103.17, abs=0.5)


def test_low_flat_lobe_has_no_window():
    # A 24.95 mV lobe at a 20 mV threshold leaves S - C = 4.95 mV, 3.3 sigma at 1.5 mV. The erfc
    # alone passes at the lobe's centre, so only the 7.03 sigma margin refuses it.
    low = [(0, 0), (100, 0), (500, 24.95 / 6), (600, 0), (3000, 0)]
    result = model(threshold_mv=20.0, rise=low, fall=low, aggressor=0.0, sigma=1.5, tau_j=1.0)
    assert result["eye_ps"] > 350
    assert result["ber"].min() < 1e-12
    assert result["window_ps"] == 0.0
    assert result["window_span_ps"] is None


# Threshold training
def test_trained_threshold_takes_the_widest_eye():
    # A peaked 60 mV lobe over a quiet band near 0 opens widest at the lowest code, the 20 mV floor's code 5
    # (22 mV at 4.4 mV a code), and narrows at every code above it.
    result = model(threshold_mv=None)
    assert result["threshold_code"] == 5
    assert result["threshold_mv"] == pytest.approx(22.0)
    assert result["threshold_floor_code"] == 5
    assert result["ui_codes"] == 40
    above = model(threshold_mv=26.4)
    assert above["eye_ps"] < result["eye_ps"]


def test_trained_threshold_counts_the_zero_code_threshold():
    # At 6 mV for code 0 the floor is code 4 (23.6 mV), and the threshold is zero + code * step.
    result = model(threshold_mv=None, zero=6.0)
    assert result["threshold_floor_code"] == 4
    assert result["threshold_code"] == 4
    assert result["threshold_mv"] == pytest.approx(23.6)


@pytest.mark.parametrize("wide_first", [True, False])
def test_trained_threshold_takes_the_wider_of_two_eyes(wide_first):
    # Stretch A (100 ps): lobe 40, quiet band 6. Stretch B (250 ps): lobe 48, quiet band 20. At code 5 (22 mV)
    # only A is open, since B leaves 22 - 20 = 2 mV under C = 3, and from code 6 (26.4 mV) B is open too. Code 6
    # holds B's eye only upwards, so code 7 is the lowest whose eye and both neighbours' are B's.
    offset = np.arange(0.0, 800.0, 0.5)
    L, Q = np.full(offset.size, -50.0), np.full(offset.size, 50.0)
    narrow, wide = (offset >= 500) & (offset < 600), (offset >= 100) & (offset < 350)
    if not wide_first:
        narrow, wide = (offset >= 100) & (offset < 200), (offset >= 400) & (offset < 650)
    L[narrow], Q[narrow] = 40.0, 6.0
    L[wide], Q[wide] = 48.0, 20.0
    assert trained_threshold(offset, L, Q, 3.0, 4.4, 0.0, 800.0) == 7


def test_trained_threshold_takes_the_lower_of_equal_eyes():
    # A flat 60 mV lobe over a quiet band at 0 opens the same 300 ps at every code from the floor to 12.
    offset = np.arange(0.0, 800.0, 0.5)
    L, Q = np.full(offset.size, -50.0), np.full(offset.size, 50.0)
    inside = (offset >= 200) & (offset < 500)
    L[inside], Q[inside] = 60.0, 0.0
    assert trained_threshold(offset, L, Q, 3.0, 4.4, 0.0, 800.0) == 5


# Worst of unequal eyes, in both orders
NARROW = [(0, 0), (200, 0), (500, 7.5), (600, 0), (3000, 0)]
WIDE = [(0, 0), (100, 0), (500, 10), (600, 0), (3000, 0)]


def test_narrower_polarity_sets_the_window_in_both_orders():
    # The narrow lobe runs from 200 to 500 ps with a -180 mV return, the wide one from 100 ps with
    # -240 mV. The aggressors carry the wide current too, so C stays 4 mV, and the eye is
    # 200.567 to 500.087 ps, the narrow lobe's start and the steeper return's end: 299.52 ps,
    # and the window 299.52 - 78.42 = 221.10 ps.
    assert model(rise=WIDE, fall=WIDE)["window_ps"] == pytest.approx(321.10, abs=1.0)
    for rise, fall in ((NARROW, WIDE), (WIDE, NARROW)):
        result = model(rise=rise, fall=fall)
        assert result["window_ps"] == pytest.approx(221.10, abs=1.0)
        assert result["crosstalk_mv"] == pytest.approx(4.0, abs=0.02)


@pytest.mark.parametrize("skew", [30.0, -30.0])
def test_skewed_half_narrows_the_eye_in_both_orders(skew):
    raw = raw_figures()
    raw["strobe_code0_ps"] = [50.0, 50.0 + skew]
    result = analyse(load_figures(raw), 30.0)
    assert result["eye_ps"] == pytest.approx(399.52 - 30.0, abs=0.5)


@pytest.mark.parametrize("comparator", range(4))
def test_worst_comparator_offset_sets_the_window(comparator):
    # A 6 mV offset lowers one comparator's quiet-UI margin to 24 mV, S - C = 20 mV:
    # ln(19) = 2.944, root 1.716, tau = 81.99 ps.
    raw = raw_figures()
    raw["comparator"]["offset_mv"] = [6.0 if index == comparator else 0.0 for index in range(4)]
    result = analyse(load_figures(raw), 30.0)
    assert result["window_ps"] == pytest.approx(399.52 - 81.99, abs=1.0)


def test_two_unequal_aggressors_add_in_both_orders():
    # Return lobes of 2 and 5 mV: C = 7 mV whichever coil comes first.
    first = model(aggressor=[0.02, 0.05])["crosstalk_mv"]
    second = model(aggressor=[0.05, 0.02])["crosstalk_mv"]
    assert first == pytest.approx(7.0, abs=0.03)
    assert second == pytest.approx(first)


def test_levels_pick_the_worst_pattern_in_both_orders():
    # Cursors of one offset, the main lobe first: 50, then 4 one UI earlier and -3 two UIs earlier.
    # A rising main transition leaves the bit before it at 0, so the transition one UI earlier can
    # only fall (-4) and the one before that only rise (-3): 50 - 4 - 3 = 43. In a quiet UI the
    # worst is a fall then a rise before it, 3 + 4 = 7 (the old independent-cursor sum agrees here).
    rise = np.array([[50.0], [4.0], [-3.0]])
    fall = np.array([[-50.0], [-4.0], [3.0]])
    for polarity, h_rise, h_fall in ((+1, rise, fall), (-1, rise, fall)):
        lobe, quiet = levels(h_rise, h_fall, polarity)
        assert lobe[0] == pytest.approx(43.0)
        assert quiet[0] == pytest.approx(7.0)

    # With the two earlier cursors swapped (-3 then 4) the transitions still alternate: holding
    # the bit two UIs back at 0 gives only a fall three UIs back, 50 - 4 = 46, while letting the
    # earlier ones hurt together would need two rises in a row. The quiet worst stays 3 + 4 = 7.
    for polarity in (+1, -1):
        lobe, quiet = levels(rise[[0, 2, 1]], fall[[0, 2, 1]], polarity)
        assert lobe[0] == pytest.approx(46.0)
        assert quiet[0] == pytest.approx(7.0)


def test_quiet_level_counts_an_opposite_lobe_in_the_own_cursor():
    # A falling transition 10 mV positive where the rising one has its main lobe: the set
    # comparator's quiet level is 4 + 3 + 10 = 17 mV, and the reset comparator's only 4 + 3.
    rise = np.array([[50.0], [4.0], [-3.0]])
    fall = np.array([[10.0], [-4.0], [3.0]])
    assert levels(rise, fall, +1)[1][0] == pytest.approx(17.0)
    assert levels(fall * -1, rise * -1, -1)[1][0] == pytest.approx(17.0)
    assert levels(rise, -rise, -1)[1][0] == pytest.approx(7.0)


# Crossed corners, misalignment and width code
def test_crossed_pair_takes_the_current_from_the_transmitter():
    strong = load_figures(raw_figures())
    weak_raw = raw_figures(rise=NARROW, fall=NARROW, sigma=2.0)
    weak_raw["corner"] = "slow"
    weak = load_figures(weak_raw)
    pair = crossed_figures(weak, strong)
    assert analyse(pair, 30.0)["window_ps"] == pytest.approx(
        analyse(load_figures(raw_figures(rise=NARROW, fall=NARROW)), 30.0)["window_ps"], abs=0.5)
    assert pair["sigma_mv"] == 1.0
    assert pair["corner"] == "slow transmitter, typical receiver"


def test_crossed_pair_takes_each_die_s_own_jitter():
    print("transmit stages from a 10 ps die, the clock receiver from a 5 ps die: tau_j 8.32 ps")
    transmitter = load_figures(raw_figures(tau_j=10.0))
    receiver = load_figures(raw_figures(tau_j=5.0))
    assert crossed_figures(transmitter, receiver)["tau_j_ps"] == pytest.approx(np.sqrt(36.0 + 23.04 + 10.24))
    assert crossed_figures(receiver, transmitter)["tau_j_ps"] == pytest.approx(np.sqrt(9.0 + 5.76 + 40.96))

    # Refuse a die without its stages
    bare = raw_figures()
    del bare["noise"]["jitter_ps"]
    with pytest.raises(FigureError, match="jitter_ps"):
        crossed_figures(load_figures(bare), receiver)


def test_misalignment_scales_the_victim_pulse():
    figures = load_figures(raw_figures())
    result = analyse(misaligned_figures(figures), 30.0)
    assert result["peak_mv"] == pytest.approx(60.0 * 0.2123 / 0.22, abs=0.1)
    assert result["crosstalk_mv"] == pytest.approx(4.0, abs=0.02)


def test_misaligned_coupling_from_the_channel():
    print("Neumann sum at 0 and 30 um lateral offset")
    k, k_misaligned = misaligned_coupling(30.0)
    assert k == pytest.approx(0.22, abs=1e-3)
    assert k_misaligned == pytest.approx(0.2123, abs=1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_width_code_with_the_widest_window_wins(order):
    raw = raw_figures()
    shapes = dict(zip(order, (NARROW, WIDE)))
    raw["widths"] = {str(code): {"coil_current_ma": currents(shape, shape)} for code, shape in shapes.items()}
    code, results = best_width(load_figures(raw), 30.0)
    assert code == order[1]
    assert results[order[1]]["window_ps"] > results[order[0]]["window_ps"] + 50


# Missing and garbled figures
def drop(raw, key):
    parts = key.split(".")
    target = raw
    for part in parts[:-1]:
        target = target[part]
    del target[parts[-1]]


REQUIRED = ["ui_ps", "time_ps", "coil_current_ma.tx_p.rise", "coil_current_ma.tx_p.fall", "coil_current_ma.tx_n.rise",
            "coil_current_ma.tx_n.fall", "frequency_hz", "transimpedance_ohm.victim.tx_p",
            "transimpedance_ohm.victim.tx_n", "transimpedance_ohm.aggressor.tx_p", "transimpedance_ohm.aggressor.tx_n",
            "strobe_delay_ps", "strobe_code0_ps",
            "comparator.aperture_ps", "comparator.threshold_step_mv", "comparator.trim_step_mv",
            "noise.sigma_mv", "noise.tau_j_ps"]


@pytest.mark.parametrize("key", REQUIRED)
def test_missing_figure_is_named(key):
    raw = raw_figures()
    drop(raw, key)
    with pytest.raises(FigureError, match=f"{key.replace('.', '[.]')} is missing"):
        load_figures(raw)


GARBLED = {
    "strobe_delay_ps": (lambda raw: raw["strobe_delay_ps"].pop(), "64 values needed"),
    "noise.sigma_mv": (lambda raw: raw["noise"].update(sigma_mv="1.5"), "not a finite number"),
    "noise.tau_j_ps": (lambda raw: raw["noise"].update(tau_j_ps=0.0), "above zero"),
    "coil_current_ma.tx_p.rise": (lambda raw: raw["coil_current_ma"]["tx_p"]["rise"].__setitem__(7, float("nan")),
                                  "not a finite number"),
    "time_ps": (lambda raw: raw["time_ps"].__setitem__(5, 4.5), "uniform"),
    "transimpedance_ohm.victim.tx_n": (lambda raw: raw["transimpedance_ohm"]["victim"]["tx_n"].pop(), "values"),
    "transimpedance_ohm.aggressor[1].tx_p": (lambda raw: raw["transimpedance_ohm"].update(
        aggressor=[coil(0.02), {"tx_p": difference(0.02)[:-1], "tx_n": difference(-0.01)}]), "values"),
    "coil_current_ma.tx_p.fall": (lambda raw: raw["coil_current_ma"]["tx_p"].update(fall=ramp(LOBE)), "swapped"),
    "coil_current_ma.tx_n.rise": (lambda raw: raw["coil_current_ma"]["tx_n"].update(rise=ramp(LOBE)), "swapped"),
    "widths.2.coil_current_ma.tx_p.rise": (lambda raw: raw.update(widths={"2": {"coil_current_ma": {
        "tx_p": {"rise": ramp([(0, 0), (100, 0), (500, 10), (600, 1), (3000, 1)]), "fall": ramp(LOBE, -1)},
        "tx_n": {"rise": ramp(LOBE, -1), "fall": ramp(LOBE)}}}}), "not returned"),
}


@pytest.mark.parametrize("key", sorted(GARBLED))
def test_garbled_figure_is_named(key):
    raw = raw_figures()
    change, reason = GARBLED[key]
    change(raw)
    with pytest.raises(FigureError) as error:
        load_figures(raw)
    assert key in str(error.value) and reason in str(error.value)


ONE_TERMINAL = {
    "coil_current_ma": lambda raw: raw.update(coil_current_ma={"rise": ramp(LOBE), "fall": ramp(LOBE, -1)}),
    "transimpedance_ohm.victim": lambda raw: raw["transimpedance_ohm"].update(victim=difference(2.4)),
    "transimpedance_ohm.aggressor": lambda raw: raw["transimpedance_ohm"].update(aggressor=difference(-0.02)),
    "widths.1.coil_current_ma": lambda raw: raw.update(widths={"1": {"coil_current_ma": {
        "rise": ramp(LOBE), "fall": ramp(LOBE, -1)}}}),
}


@pytest.mark.parametrize("key", sorted(ONE_TERMINAL))
def test_figures_of_one_terminal_are_refused(key):
    raw = raw_figures()
    ONE_TERMINAL[key](raw)
    with pytest.raises(FigureError) as error:
        load_figures(raw)
    assert f"{key} holds" in str(error.value) and "tx_n" in str(error.value)


def test_missing_or_broken_file_fails(tmp_path):
    with pytest.raises(FigureError, match="cannot be read"):
        load_figures(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"ui_ps": 800,')
    with pytest.raises(FigureError, match="not valid JSON"):
        load_figures(broken)


def test_figures_from_a_file_match_the_dict(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(raw_figures()))
    assert analyse(load_figures(path), 30.0)["window_ps"] == pytest.approx(model()["window_ps"])


# Table for the logic
THRESHOLD_ZERO_MV = 6.2763


def table_figures(raw=None):
    """Loaded figures with the comparator's threshold at code 0, which the table carries."""
    figures = load_figures(raw if raw is not None else raw_figures())
    figures["threshold_zero_mv"] = THRESHOLD_ZERO_MV
    return figures


def test_table_reads_back(tmp_path):
    print("table written and read back, format 2 with the threshold at code 0 after the step")
    figures = table_figures()
    result = analyse(figures, 30.0)
    path = tmp_path / "table.txt"
    cursors, falls = write_table(path, figures, result)
    table = read_table(path)
    assert table["version"] == 2 and table["corner"] == 0 and table["codes"] == 64
    assert table["threshold_step_uv"] == 4400 and table["threshold_zero_uv"] == 6276
    assert table["trim_step_uv"] == 2000
    keywords = [line.split()[0] for line in path.read_text().splitlines() if not line.startswith("#")]
    assert keywords[keywords.index("threshold_step_uv") + 1] == "threshold_zero_uv"
    assert table["sigma_uv"] == 1000 and table["crosstalk_uv"] == pytest.approx(4000, abs=30)
    assert table["offset_uv"] == [0, 0, 0, 0]
    assert table["delay_ps"] == [20 * code for code in range(64)]
    assert np.array_equal(np.array(table["cursor"]), cursors)
    assert np.array_equal(np.array(table["fall"]), falls)

    # Code 10 samples at 50 + 200 = 250 ps after a transition, on the lobe. The strobe range reaches
    # 1310 ps, so samples are counted from one UI later and the lobe is cursor 1 at code 10.
    assert table["cursors"] == 2
    assert table["cursor"][1][10] == pytest.approx(60000, abs=5)
    assert table["cursor"][0][10] == 0
    # Code 50 samples at 1050 ps, 250 ps after the next UI's start: cursor 0.
    assert table["cursor"][0][50] == pytest.approx(60000, abs=5)


def test_table_carries_the_falling_response(tmp_path):
    print("falling response written after the rising one, 60 ps later and two thirds as large")
    fall = [(0, 0), (160, 0), (560, 20 / 3), (660, 0), (3000, 0)]
    figures = table_figures(raw_figures(fall=fall))
    path = tmp_path / "table.txt"
    write_table(path, figures, analyse(figures, 30.0))
    table = read_table(path)
    assert len(table["fall"]) == table["cursors"] == 2

    # Code 10 samples 250 ps after the transition, on both lobes; code 3 at 110 ps, before the falling one
    assert table["cursor"][1][10] == pytest.approx(60000, abs=5)
    assert table["fall"][1][10] == pytest.approx(-40000, abs=5)
    assert table["cursor"][1][3] == pytest.approx(60000, abs=5)
    assert table["fall"][1][3] == 0
    # The falling release comes 60 ps after the rising one: code 23 at 510 ps is on the rising return
    # lobe and still on the falling main lobe, code 29 at 630 ps on the falling return lobe only
    assert table["cursor"][1][23] == pytest.approx(-240000, abs=5)
    assert table["fall"][1][23] == pytest.approx(-40000, abs=5)
    assert table["cursor"][1][29] == 0
    assert table["fall"][1][29] == pytest.approx(160000, abs=5)


def test_old_table_reads_its_fall_as_the_negative(tmp_path):
    figures = table_figures()
    path = tmp_path / "table.txt"
    write_table(path, figures, analyse(figures, 30.0))
    lines = [line for line in path.read_text().splitlines() if not line.startswith("fall ")]
    path.write_text("\n".join(lines) + "\n")
    table = read_table(path)
    assert np.array_equal(np.array(table["fall"]), -np.array(table["cursor"]))


def test_table_refuses_another_strength(tmp_path):
    raw = raw_figures()
    raw["strength"] = 5
    figures = table_figures(raw)
    with pytest.raises(TableError, match="strength code 7"):
        write_table(tmp_path / "table.txt", figures, analyse(figures, 30.0))


@pytest.mark.parametrize("damage", ["no_end", "short_cursor", "short_fall", "missing_fall", "text"])
def test_garbled_table_fails(tmp_path, damage):
    figures = table_figures()
    path = tmp_path / "table.txt"
    write_table(path, figures, analyse(figures, 30.0))
    lines = path.read_text().splitlines()
    if damage == "no_end":
        lines = lines[:-1]
    elif damage == "short_cursor":
        last = max(index for index, line in enumerate(lines) if line.startswith("cursor "))
        lines[last] = lines[last].rsplit(" ", 1)[0]
    elif damage == "short_fall":
        lines[-2] = lines[-2].rsplit(" ", 1)[0]
    elif damage == "missing_fall":
        assert lines[-2].startswith("fall ")
        del lines[-2]
    else:
        lines[5] = "trim_step_uv two"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError):
        read_table(path)


def test_figures_without_the_threshold_at_code_0_write_no_table(tmp_path):
    figures = table_figures()
    result = analyse(figures, 30.0)
    del figures["threshold_zero_mv"]
    with pytest.raises(TableError, match="threshold_zero_mv"):
        write_table(tmp_path / "table.txt", figures, result)
    assert not (tmp_path / "table.txt").exists()


@pytest.mark.parametrize("damage", ["format 1", "no zero line", "format 3"])
def test_table_without_the_threshold_at_code_0_fails(tmp_path, damage):
    print(f"table refused: {damage}")
    figures = table_figures()
    path = tmp_path / "table.txt"
    write_table(path, figures, analyse(figures, 30.0))
    lines = path.read_text().splitlines()
    if damage == "format 1":
        lines = ["echocoil_table 1" if line == "echocoil_table 2" else line for line in lines
                 if not line.startswith("threshold_zero_uv ")]
    elif damage == "no zero line":
        lines = [line for line in lines if not line.startswith("threshold_zero_uv ")]
    else:
        lines = ["echocoil_table 3" if line == "echocoil_table 2" else line for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="format 1" if damage == "format 1" else "threshold_zero_uv|format 3"):
        read_table(path)


def test_trims_move_each_comparator_by_its_code():
    figures = load_figures(raw_figures())
    trimmed = with_trims(figures, [1, 0x11, 0, 0x10])
    assert list(trimmed["offset_mv"] - figures["offset_mv"]) == pytest.approx([2.0, -2.0, 0.0, 0.0])
    with pytest.raises(FigureError):
        with_trims(figures, [0, 0, 0])
