"""Block measurement known answers"""

import re

import numpy as np
import pytest

from irota import blocks, ngspice
from irota.measure import MeasureError

VDD = 1.8
PERIOD = 25.6e-9


# Ring frequency

def ring_wave(frequency, stop_periods, offset=0.0, early=None, step_periods=0.002):
    """Differential outputs of a ring at frequency, optionally at another frequency for its first 1.5 periods.

    offset shifts the difference, so its high and low halves differ in length.
    """
    period = 1 / frequency
    time = np.arange(0.0, stop_periods * period, step_periods * period)
    rate = np.full_like(time, frequency)
    if early is not None:
        rate[time < 1.5 * period] = early
    phase = 0.1 + np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))))
    difference = 0.8 * np.tanh(3 * (np.sin(2 * np.pi * phase) + offset))
    return time, 1.4 + difference / 2, 1.4 - difference / 2


def test_ring_frequency_is_the_known_frequency():
    time, plus, minus = ring_wave(312.5e6, 4)
    assert blocks.ring_frequency(time, plus, minus) == pytest.approx(312.5e6, rel=1e-5)


def test_ring_frequency_takes_whole_cycles_whatever_the_duty_or_polarity():
    time, plus, minus = ring_wave(500e6, 4, offset=0.3)
    assert blocks.ring_frequency(time, plus, minus) == pytest.approx(500e6, rel=1e-5)
    assert blocks.ring_frequency(time, minus, plus) == pytest.approx(500e6, rel=1e-5)


def test_ring_frequency_leaves_out_the_settling_periods():
    time, plus, minus = ring_wave(400e6, 4, early=200e6)
    assert blocks.ring_frequency(time, plus, minus) == pytest.approx(400e6, rel=1e-5)


def test_ring_frequency_refuses_a_run_too_short_or_garbled():
    time, plus, minus = ring_wave(400e6, 3)
    with pytest.raises(MeasureError):
        blocks.ring_frequency(time, plus, minus)
    time, plus, minus = ring_wave(400e6, 4)
    with pytest.raises(MeasureError):
        blocks.ring_frequency(time, plus, minus[:-1])
    plus[100] = np.nan
    with pytest.raises(MeasureError):
        blocks.ring_frequency(time, plus, minus)
    with pytest.raises(MeasureError):
        blocks.ring_frequency(time, minus, minus)


# Ring deck

def test_ring_deck_sets_each_band_bit_and_point_in_order():
    deck = blocks.ring_deck("/run", VDD, [(5, 0.25), (2, 1.15)])
    bands = [(int(bit), float(level)) for bit, level in re.findall(r"alter Vband(\d) dc=(\S+)", deck)]
    assert bands == [(0, 1.8), (1, 0), (2, 1.8), (0, 0), (1, 1.8), (2, 0)]
    assert re.findall(r"alter Vvctrl dc=(\S+)", deck) == ["0.25", "1.15"]
    assert deck.count("\ntran ") == 2
    assert "Xdivider ck0 0 0 0 0 divider vdd 0 tap_mux" in deck


def test_ring_deck_sizes_the_first_run_from_the_guess_with_margin():
    deck = blocks.ring_deck("/run", VDD, [(0, 0.85), (0, 1.15)])
    steps = re.findall(r"let scratch = 1 / \((\S+) \* \$scale \* (\S+)\)", deck)
    assert [float(hertz) for hertz, _ in steps] == pytest.approx([289e6, 326e6])
    assert [float(count) for _, count in steps] == [130, 100]


def test_running_start_holds_every_cell_below_the_supply():
    start = blocks.running_start(1.71)
    held = dict(re.findall(r"v\(xring\.(\w+)\)=(\S+)", start))
    assert len(held) == 16
    assert float(held["p1"]) == pytest.approx(1.71 - 0.6834)
    assert float(held["n1"]) == pytest.approx(1.71 - 0.0009)
    assert held["p0"] == held["n0"]


# Pump sweep

def sweep_log(up, down):
    lines = [f"i(vcontrol) = {value:.6e}" for value in list(up) + [-value for value in down]]
    return "\n".join(["sweep up=1 down=0 vctrl=0.25", *lines, "v(xpump.dump)-v(vctrl) = 1.0e-03"])


def test_sweep_currents_are_both_positive_in_order():
    up, down = blocks.sweep_currents(sweep_log([40e-6, 39e-6, 37e-6], [36e-6, 38e-6, 39.5e-6]), 3)
    assert up == pytest.approx([40e-6, 39e-6, 37e-6])
    assert down == pytest.approx([36e-6, 38e-6, 39.5e-6])


def test_sweep_currents_refuse_a_wrong_sign_a_missing_or_garbled_line():
    with pytest.raises(MeasureError):
        blocks.sweep_currents(sweep_log([40e-6, -1e-6], [36e-6, 38e-6]), 2)
    with pytest.raises(MeasureError):
        blocks.sweep_currents(sweep_log([40e-6], [36e-6, 38e-6]), 2)
    with pytest.raises(MeasureError):
        blocks.sweep_currents("i(vcontrol) = 4e-05\ni(vcontrol) = nonsense", 1)


def test_pump_sweep_deck_prints_the_dump_only_when_asked():
    plain = blocks.pump_sweep_deck(1.71, 20, [0.5, 0.85])
    assert plain.count("print i(vcontrol)") == 4
    assert "v(xpump.dump)" not in plain
    assert "v(xpump.dump)-v(vctrl)" in blocks.pump_sweep_deck(1.71, 20, [0.5, 0.85], dump=True)
    code = [(int(bit), float(level)) for bit, level in re.findall(r"Vk(\d) k\d 0 (\S+)", plain)]
    assert code == [(0, 0), (1, 0), (2, 1.71), (3, 0), (4, 1.71)]


# Charge a comparison

UP, DOWN, OVERLAP = 16e-6, 15e-6, 0.9e-15


def comparisons(lags, current_up=UP, current_down=DOWN, first=15e-9, step=5e-12):
    """Pump current for reference edges one period apart and feedback edges lags after them.

    Each comparison pumps up for a feedback lag and down for a lead, and adds a fixed net up charge
    as a 200 ps pulse at the later edge, as the reset overlap does. Every edge falls on a sample, so
    the trapezoid rule integrates the pulses exactly.
    """
    references = first + PERIOD * np.arange(len(lags))
    feedbacks = references + np.asarray(lags)
    time = np.arange(0.0, references[-1] + PERIOD, step)
    current = np.zeros_like(time)
    for reference, feedback in zip(references, feedbacks):
        early, late = min(reference, feedback) - step / 2, max(reference, feedback) - step / 2
        current[(time >= early) & (time < late)] += current_up if feedback > reference else -current_down
        current[(time >= late) & (time < late + 200e-12)] += OVERLAP / 200e-12
    return time, current, references, feedbacks


def test_comparison_charges_give_lag_and_charge_of_each_comparison():
    lags = [-2e-9, -0.5e-9, 0.0, 0.3e-9, 1.5e-9]
    time, current, references, feedbacks = comparisons(lags)
    found_lags, charges = blocks.comparison_charges(time, current, references, feedbacks)
    assert found_lags == pytest.approx(lags, abs=1e-15)
    expected = [(UP if lag > 0 else DOWN) * lag + OVERLAP for lag in lags]
    assert charges == pytest.approx(expected, abs=0.02e-15)


def test_comparison_charges_change_sign_with_swapped_inputs():
    time, current, references, feedbacks = comparisons([0.4e-9, 0.4e-9, 0.4e-9])
    found_lags, charges = blocks.comparison_charges(time, current, references, feedbacks)
    swapped_lags, _ = blocks.comparison_charges(time, current, feedbacks, references)
    assert found_lags == pytest.approx([0.4e-9] * 3, abs=1e-15)
    assert swapped_lags == pytest.approx([-0.4e-9] * 3, abs=1e-15)
    assert charges == pytest.approx([UP * 0.4e-9 + OVERLAP] * 3, abs=0.02e-15)
    _, upside_down = blocks.comparison_charges(time, -current, references, feedbacks)
    assert upside_down == pytest.approx([-charge for charge in charges])


def test_comparison_charges_refuse_missing_extra_or_garbled_edges():
    time, current, references, feedbacks = comparisons([0.0, 0.5e-9, 1e-9])
    with pytest.raises(MeasureError):
        blocks.comparison_charges(time, current, references, feedbacks[:-1])
    with pytest.raises(MeasureError):
        blocks.comparison_charges(time, current, references, np.sort(np.r_[feedbacks, feedbacks[1] + 3e-9]))
    with pytest.raises(MeasureError):
        blocks.comparison_charges(time, current, references[:1], feedbacks)
    with pytest.raises(MeasureError):
        blocks.comparison_charges(time, current, references[::-1], feedbacks)
    with pytest.raises(MeasureError):
        blocks.comparison_charges(time, current, references - 4e-9, feedbacks - 4e-9)
    broken = current.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        blocks.comparison_charges(time, broken, references, feedbacks)


def test_charge_summary_fits_each_side_in_any_order():
    lags = np.array(blocks.CHARGE_LAGS)
    charges = np.where(lags > 0, UP, DOWN) * lags + OVERLAP
    up, down, zero = blocks.charge_summary(lags, charges)
    assert (up, down, zero) == pytest.approx((UP, DOWN, OVERLAP), rel=1e-9)
    order = np.random.default_rng(7).permutation(len(lags))
    assert blocks.charge_summary(lags[order], charges[order]) == pytest.approx((UP, DOWN, OVERLAP), rel=1e-9)
    swapped = np.where(lags > 0, DOWN, UP) * lags + OVERLAP
    assert blocks.charge_summary(lags, swapped) == pytest.approx((DOWN, UP, OVERLAP), rel=1e-9)


def test_charge_summary_refuses_one_sided_or_garbled_input():
    lags = np.array([0.0, 0.2e-9, 0.5e-9, 1e-9])
    with pytest.raises(MeasureError):
        blocks.charge_summary(lags, UP * lags)
    with pytest.raises(MeasureError):
        blocks.charge_summary([-1e-9, -0.5e-9, 0.5e-9, 1e-9], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        blocks.charge_summary([-1e-9, -0.5e-9, 0.5e-9, 1e-9], [1.0, np.nan, 3.0, 4.0])


def test_charge_deck_moves_each_feedback_edge_by_its_lag():
    lags = (-1e-9, 0.5e-9)
    deck = blocks.charge_deck("/run", VDD, lags)
    corners = [[float(word) for word in pair] for pair in re.findall(r"(\S+) (\S+)",
               deck[deck.index("PWL(") + 4:deck.index(")", deck.index("PWL("))].replace("+", ""))]
    falls = [corners[i][0] for i in range(1, len(corners), 4)]
    assert blocks.charge_lags(lags) == [0.0, 0.0, -1e-9, -1e-9, 0.5e-9, 0.5e-9]
    expected = [blocks.CHARGE_START + n * PERIOD + lag for n, lag in enumerate(blocks.charge_lags(lags))]
    assert falls == pytest.approx(expected, abs=1e-15)
    assert all(later > earlier for (earlier, _), (later, _) in zip(corners, corners[1:]))


# Filter fit

FREQUENCIES = np.logspace(3, 9, 121)


def impedance(r, c1, c2, frequency=FREQUENCIES):
    return 1 / blocks.filter_admittance(frequency, r, c1, c2)


@pytest.mark.parametrize("values", [(15e3, 75e-12, 2.5e-12), (22e3, 47e-12, 4.7e-12), (7.5e3, 150e-12, 1.25e-12)])
def test_fit_filter_gives_the_known_values(values):
    assert blocks.fit_filter(FREQUENCIES, impedance(*values)) == pytest.approx(values, rel=1e-6)


def test_fit_filter_tells_a_doubled_value_apart():
    design = np.array([15e3, 75e-12, 2.5e-12])
    for index in range(3):
        changed = design.copy()
        changed[index] *= 2
        found = np.array(blocks.fit_filter(FREQUENCIES, impedance(*changed)))
        assert found / design == pytest.approx(np.where(np.arange(3) == index, 2, 1), rel=1e-6)


def test_fit_filter_refuses_garbled_input():
    good = impedance(15e3, 75e-12, 2.5e-12)
    broken = good.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError):
        blocks.fit_filter(FREQUENCIES, broken)
    with pytest.raises(MeasureError):
        blocks.fit_filter(FREQUENCIES[:5], good[:5])
    with pytest.raises(MeasureError):
        blocks.fit_filter(FREQUENCIES[::-1], good[::-1])
    with pytest.raises(MeasureError):
        blocks.fit_filter(FREQUENCIES, good[:-1])


def test_fit_filter_refuses_responses_of_another_form():
    s = 2j * np.pi * FREQUENCIES
    capacitor = 1 / (s * 77.5e-12)
    parallel = 1 / (1 / 15e3 + s * 2.5e-12)
    series = 15e3 + 1 / (s * 75e-12)
    wrong_sign = -impedance(15e3, 75e-12, 2.5e-12)
    for response in (capacitor, parallel, series, wrong_sign):
        with pytest.raises(MeasureError):
            blocks.fit_filter(FREQUENCIES, response)

    # A sweep that stops below the pole cannot show C2
    low = FREQUENCIES[FREQUENCIES < 1e6]
    with pytest.raises(MeasureError):
        blocks.fit_filter(low, impedance(15e3, 75e-12, 2.5e-12, low))


def test_fit_filter_follows_a_changed_capacitor_in_the_netlist(tmp_path, monkeypatch):
    # Run the filter's own deck on edited copies of its netlist, each under a second
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "IROTA_SEED"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("IROTA_CORNER", "tt")
    source = (ngspice.SPICE / "filter.spice").read_text()
    lines = source.splitlines()
    edits = {
        "design": source,
        "half_c2": "\n".join(line for line in lines if not line.startswith("XC2_2 ")),
        "c1_30_plates": "\n".join(line for line in lines
                                  if not re.match(r"XC1_(3[1-9]|40) ", line)),
    }
    found = {}
    for name, text in edits.items():
        folder = tmp_path / name
        (folder / "spice").mkdir(parents=True)
        (folder / "spice" / "filter.spice").write_text(text)
        monkeypatch.setattr(ngspice, "SPICE", folder / "spice")
        found[name] = blocks.filter_values(folder, VDD)
    assert found["design"] == pytest.approx((12.3e3, 75e-12, 2.5e-12), rel=0.02)
    assert found["half_c2"] == pytest.approx((found["design"][0], found["design"][1], found["design"][2] / 2),
                                             rel=0.01)
    assert found["c1_30_plates"] == pytest.approx((found["design"][0], found["design"][1] * 0.75,
                                                   found["design"][2]), rel=0.01)


# Bias pole

BAND_FREQUENCIES = np.logspace(4, 9, 201)


def poles(gain, *hertz, frequency=BAND_FREQUENCIES):
    response = np.full(len(frequency), gain, dtype=complex)
    for pole in hertz:
        response /= 1 + 1j * frequency / pole
    return response


@pytest.mark.parametrize("gain", [3e-4, -3e-4])
@pytest.mark.parametrize("pole", [22e6, 11e6, 40e6])
def test_fit_pole_gives_a_single_pole(gain, pole):
    assert blocks.fit_pole(BAND_FREQUENCIES, poles(gain, pole)) == pytest.approx(pole, rel=1e-6)


def test_fit_pole_gives_the_phase_equivalent_of_two_poles():
    response = poles(3e-4, 30e6, 60e6)
    found = blocks.fit_pole(BAND_FREQUENCIES, response)

    # Search the pole whose phase lag is nearest in the least-squares sense
    inside = (BAND_FREQUENCIES >= 0.2e6) & (BAND_FREQUENCIES <= 3e6)
    hertz, lag = BAND_FREQUENCIES[inside], -np.angle(response[inside])
    trials = np.linspace(15e6, 25e6, 100001)
    errors = [np.sum((np.arctan(hertz / trial) - lag) ** 2) for trial in trials]
    assert found == pytest.approx(trials[int(np.argmin(errors))], rel=1e-4)
    assert found == pytest.approx(20e6, rel=0.01)
    assert blocks.fit_pole(BAND_FREQUENCIES, poles(3e-4, 60e6, 30e6)) == pytest.approx(found, rel=1e-9)


def test_fit_pole_refuses_garbled_or_leading_responses():
    response = poles(3e-4, 22e6)
    broken = response.copy()
    broken[60] = np.nan
    with pytest.raises(MeasureError):
        blocks.fit_pole(BAND_FREQUENCIES, broken)
    with pytest.raises(MeasureError):
        blocks.fit_pole(BAND_FREQUENCIES[:-1], response)
    with pytest.raises(MeasureError):
        blocks.fit_pole(BAND_FREQUENCIES[::-1], response[::-1])
    late = BAND_FREQUENCIES >= 1e6
    with pytest.raises(MeasureError):
        blocks.fit_pole(BAND_FREQUENCIES[late], response[late])
    sparse = np.array([1e4, 1e5, 1e6, 1e7])
    with pytest.raises(MeasureError):
        blocks.fit_pole(sparse, poles(3e-4, 22e6, frequency=sparse))
    with pytest.raises(MeasureError):
        blocks.fit_pole(BAND_FREQUENCIES, 3e-4 * (1 + 1j * BAND_FREQUENCIES / 22e6))
    with pytest.raises(MeasureError):
        blocks.fit_pole(BAND_FREQUENCIES, 1j * response)


# Runs

def test_read_raises_a_missing_file_as_a_failed_measurement(tmp_path):
    with pytest.raises(MeasureError):
        blocks.read(tmp_path / "absent.txt", ["v(a)"])
    (tmp_path / "short.txt").write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(MeasureError):
        blocks.read(tmp_path / "short.txt", ["v(a)"])


def test_a_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError):
        blocks.pump_sweep(tmp_path, VDD)


def test_measure_refuses_another_corner_or_unknown_bands(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("IROTA_CORNER", "tt")
    with pytest.raises(ngspice.SimulationError):
        blocks.measure(tmp_path, {"name": "ss_hot", "vdd": 1.71})
    with pytest.raises(ngspice.SimulationError):
        blocks.measure(tmp_path, "ff_cold")
    for bands in ([8], [], [2, 2]):
        with pytest.raises(ValueError):
            blocks.measure(tmp_path, "tt", bands=bands)


def test_snake_order_runs_neighbours_in_turn():
    print("blocks: ring table run order")
    order = blocks.snake([0, 1, 2], [0.25, 0.85, 1.45])
    assert order == [(0, 0.25), (0, 0.85), (0, 1.45), (1, 1.45), (1, 0.85), (1, 0.25), (2, 0.25), (2, 0.85),
                     (2, 1.45)]
    for (band, vctrl), (next_band, next_vctrl) in zip(order, order[1:]):
        assert (band == next_band) != (vctrl == next_vctrl)
    assert blocks.snake([5], [0.5, 1.2]) == [(5, 0.5), (5, 1.2)]
