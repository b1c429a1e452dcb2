"""Sampled loop model"""

import json
import math
import re
from pathlib import Path

import pytest

from irota import model

VCTRL = [0.25, 0.55, 0.85, 1.15, 1.45]
LAGS = [-2e-9, -1e-9, -5e-10, -2e-10, -1e-10, 0.0, 1e-10, 2e-10, 5e-10, 1e-9, 2e-9]
TARGET = 312.5e6


def record(alpha=0.4, current=16e-6, residual=0.0, r=15e3, c1=75e-12, c2=2.5e-12, pole=22e6, delays=(0.0, 0.0),
           step=1.5):
    """Parameters of a loop whose band 0 runs at 312.5 MHz at 0.85 V with relative gain alpha."""
    hz = [[TARGET * step ** band * (1 + alpha * (v - 0.85)) for v in VCTRL] for band in range(8)]
    return {"corner": "tt", "vdd": 1.8, "reference_hz": 312.5e6, "vpre": 0.85,
            "ring": {"vctrl": VCTRL, "hz": hz},
            "pump": {"code": 20, "vctrl": [0.25, 0.85, 1.45], "up": [2e-6] * 3, "down": [2e-6] * 3},
            "charge": {"code": 8, "vctrl": 0.85, "lag": LAGS, "charge": [current * lag + residual for lag in LAGS]},
            "filter": {"r": r, "c1": c1, "c2": c2}, "bias": {"pole_hz": [pole] * 8},
            "dividers": {"reference": delays[0], "feedback": delays[1]}}


def parameters(**changes):
    return model.Parameters.from_dict(record(**changes))


# A proportional-only loop: C2 small, C1 large and the bias fast, so a pulse of width e moves the feedback
# by g e with g = alpha R I, the sampled loop gain is g/(z - 1) and its phase margin 90 - asin(g/2) degrees
def proportional(alpha=0.4, current=16e-6, delays=(0.0, 0.0)):
    return parameters(alpha=alpha, current=current, c1=1e-6, c2=1e-18, pole=1e12, delays=delays)


def test_setting_picks_smallest_m():
    print("model: m for every k")
    assert [model.setting(k) for k in range(4, 21)] == [1] * 5 + [2] * 8 + [3] * 4
    for bad in (3, 21, 0, 8.0, True, "8"):
        with pytest.raises(model.ParameterError):
            model.setting(bad)


def test_proportional_loop_step_response_known_answer():
    print("model: proportional loop, pulse inside the comparison")
    gain = 0.4 * 15e3 * 16e-6
    errors = model.step_response(proportional(), 8, 0, 0.85, 0.85, 500e-12, 8)

    # With no divider delay the ring speeds up during its own pulse, so each error is the last over (1 + g)
    expected = [500e-12 / (1 + gain) ** (n + 1) for n in range(8)]
    assert errors == pytest.approx(expected, rel=2e-3)


def test_proportional_loop_with_late_feedback_known_answer():
    print("model: proportional loop, feedback crossing before the reference edge")
    gain = 0.4 * 15e3 * 16e-6
    errors = model.step_response(proportional(delays=(0.0, 800e-12)), 8, 0, 0.85, 0.85, 500e-12, 8)

    # The feedback divider's delay exceeds the lag, so a pulse moves only the next comparison
    assert errors == pytest.approx([500e-12 * (1 - gain) ** n for n in range(8)], rel=2e-3)


def test_doubled_gain_doubles_the_correction():
    print("model: pump current doubled")
    gain = 2 * 0.4 * 15e3 * 16e-6
    errors = model.step_response(proportional(current=32e-6), 8, 0, 0.85, 0.85, 500e-12, 6)
    assert errors == pytest.approx([500e-12 / (1 + gain) ** (n + 1) for n in range(6)], rel=2e-3)
    single = model.step_response(proportional(), 8, 0, 0.85, 0.85, 500e-12, 6)
    assert errors[-1] / single[-1] == pytest.approx(((1 + gain / 2) / (1 + gain)) ** 6, rel=2e-3)


def test_proportional_loop_margin_and_bandwidth_known_answer():
    print("model: sampled margins of a proportional loop")
    for current in (16e-6, 32e-6):
        gain = 0.4 * 15e3 * current
        found = model.margins(proportional(current=current), 8, 0, 0.85, points_per_decade=2000)
        assert found.phase_margin == pytest.approx(90 - math.degrees(math.asin(gain / 2)), abs=0.05)
        crossover = 2 * math.asin(gain / 2) / (2 * math.pi * 25.6e-9)
        assert found.crossover == pytest.approx(crossover, rel=2e-3)

        # |g / (z - 1 + g)| falls to 1/sqrt(2) where cos(wT) = (1 + (1 - g)^2 - 2 g^2) / (2 (1 - g))
        angle = math.acos((1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain)))
        assert found.bandwidth == pytest.approx(angle / (2 * math.pi * 25.6e-9), rel=2e-3)


def test_bias_pole_costs_its_phase():
    print("model: bias pole moved from 22 to 11 MHz")
    fast = model.margins(parameters(pole=22e6), 8, 0, 0.85)
    slow = model.margins(parameters(pole=11e6), 8, 0, 0.85)
    crossover = slow.crossover
    expected = math.degrees(math.atan(crossover / 11e6) - math.atan(crossover / 22e6))
    assert fast.phase_margin - slow.phase_margin == pytest.approx(expected, abs=0.3)
    assert slow.crossover == pytest.approx(fast.crossover, rel=0.05)


def test_nominal_loop_against_continuous_estimate():
    print("model: nominal loop against the continuous loop")
    found = model.margins(parameters(), 8, 0, 0.85)
    omega = 2 * math.pi * found.crossover

    # C2 and the bias lag keep the feedback phase continuous at a comparison, so the sampled loop adds no
    # half-period delay here, unlike the proportional loop above
    zero, pole, bias = 15e3 * 75e-12, 15e3 * 75e-12 * 2.5e-12 / 77.5e-12, 1 / (2 * math.pi * 22e6)
    estimate = math.degrees(math.atan(omega * zero) - math.atan(omega * pole) - math.atan(omega * bias))
    assert found.phase_margin == pytest.approx(estimate, abs=0.5)

    # Crossover near Iu alpha R 312.5 MHz / (2 pi), the loop gain every setting shares
    assert found.crossover == pytest.approx(2e-6 * 0.4 * 15e3 * 312.5e6 / (2 * math.pi), rel=0.15)


def test_halved_capacitor_moves_margin_and_bandwidth():
    print("model: C1 halved")
    nominal = model.margins(parameters(), 8, 0, 0.85)
    halved = model.margins(parameters(c1=37.5e-12), 8, 0, 0.85)
    assert halved.phase_margin < nominal.phase_margin - 5
    assert halved.bandwidth > nominal.bandwidth


def test_pump_static_error_and_gain():
    print("model: pump residual of 90 ps of up current")
    pump = parameters(residual=16e-6 * 90e-12).pump
    assert pump.static_error(8, 0.85) == pytest.approx(-90e-12, abs=0.5e-12)
    assert pump.gain(8, 0.85) == pytest.approx(16e-6, rel=1e-3)
    assert pump.currents(16, 0.85) == pytest.approx((32e-6, 32e-6), rel=1e-6)
    assert pump.net_charge(4, 0.85, 1e-9) == pytest.approx(8e-6 * 1e-9 + 8e-6 * 90e-12, rel=1e-6)


def test_pump_unequal_slopes_in_both_orders():
    print("model: unequal up and down slopes")
    data = record()
    data["charge"]["charge"] = [(20e-6 if lag > 0 else 12e-6) * lag for lag in LAGS]
    pump = model.Parameters.from_dict(data).pump
    assert (pump.up_slope, pump.down_slope) == pytest.approx((20e-6, 12e-6), rel=1e-6)
    data["charge"]["charge"] = [(12e-6 if lag > 0 else 20e-6) * lag for lag in LAGS]
    pump = model.Parameters.from_dict(data).pump
    assert (pump.up_slope, pump.down_slope) == pytest.approx((12e-6, 20e-6), rel=1e-6)


def test_search_band_picks_the_nearer_band():
    print("model: band search")
    # Bands step by 1.5 from 312.5 MHz at the preset voltage, so k = 8 takes band 0 with 128 counts
    assert model.search_band(parameters(), 8) == (0, 128, True)

    # At k = 5 the target is 500 MHz: band 1 (468.75 MHz, 120 counts) is nearer than band 2 (703 MHz, 180)
    assert model.search_band(parameters(), 5) == (1, 120, True)

    # A ring 20% slow leaves k = 4 between band 2 (562.5 MHz, 10% short) and band 3 (843.75 MHz)
    assert model.search_band(parameters().scaled(0.8), 4) == (2, 115, True)

    # Band 7 18% short of 625 MHz cannot be accepted
    slow = parameters(step=1.05)
    top = slow.ring.frequency(7, 0.85)
    band, count, passed = model.search_band(slow.scaled(0.82 * 625e6 / top), 4)
    assert (band, passed) == (7, False)


def test_settle_locks_within_the_plan():
    print("model: lock after band search, nominal loop")
    values = parameters(residual=16e-6 * 90e-12).scaled(0.95)
    for phase in (0.0, 0.5):
        found = model.settle(values, 8, 0, phase)
        assert found is not None and 1e-6 < found < 8e-6


def test_analyse_and_summary():
    print("model: every setting")
    results = model.analyse(parameters(step=1.2), settings=(4, 8, 20), phases=(0.0,))
    found = model.summary(results)
    assert found.settings_locked == 3
    assert 55 < found.phase_margin < 80
    assert found.bandwidth_min <= found.bandwidth_max < 1.5e6
    assert found.lock_time < 10e-6


def test_summary_picks_worst_in_both_orders():
    print("model: worst over unequal settings, both orders")
    def result(k, margin, bandwidth, time):
        return model.Setting(k=k, m=1, band=0, count=128, searched=True, vctrl=0.8, alpha=0.4,
                             margins=model.Margins(margin, 6e5, bandwidth), lock_time=time)
    first, second = result(4, 61.0, 0.9e6, 3e-6), result(8, 58.0, 1.1e6, 5e-6)
    for order in ([first, second], [second, first]):
        found = model.summary(order)
        assert (found.phase_margin, found.bandwidth_min, found.bandwidth_max) == (58.0, 0.9e6, 1.1e6)
        assert found.lock_time == 5e-6
        assert found.settings_locked == 2

    # A setting that never locks counts at its run's length, eight windows
    stuck = result(20, 60.0, 1e6, None)
    assert model.summary([first, stuck]).lock_time == pytest.approx(8 * 128 * 20 / 312.5e6)
    assert model.summary([first, stuck]).settings_locked == 1
    with pytest.raises(model.ParameterError):
        model.summary([])


def test_response_error_both_orders_and_garbled():
    print("model: model against transistor response")
    transistors = [500e-12, 300e-12, 100e-12]
    assert model.response_error([500e-12, 250e-12, 120e-12], transistors) == pytest.approx(10.0)
    assert model.response_error([500e-12, 320e-12, 50e-12], transistors) == pytest.approx(10.0)
    assert model.response_error([500e-12, 300e-12, 150e-12], transistors) == pytest.approx(10.0)
    for bad in (([1.0], [1.0]), ([1.0, 2.0], [1.0]), ([0.0, 1.0], [0.0, 1.0]), ([1.0, math.nan], [1.0, 1.0])):
        with pytest.raises(model.ParameterError):
            model.response_error(*bad)


def test_lock_time_known_answer():
    print("model: lock definition on known edges")
    period, target = 25.6e-9, 312.5e6
    references = [(n * period, n * period * target) for n in range(100)]
    feedbacks = [n * period + (1e-9 if n < 30 else 10e-12) for n in range(100)]
    assert model.lock_time(references, feedbacks, target, period, 0.0) == pytest.approx(30 * period)
    assert model.lock_time(references[:35], feedbacks, target, period, 0.0) is None

    # A ring 0.2% fast fails the frequency test everywhere
    fast = [(time, cycles * 1.002) for time, cycles in references]
    assert model.lock_time(fast, feedbacks, target, period, 0.0) is None


@pytest.mark.parametrize("change", [
    lambda data: data.pop("filter"),
    lambda data: data["filter"].update(c1=-75e-12),
    lambda data: data["filter"].update(r="15k"),
    lambda data: data["ring"]["hz"][3].__setitem__(2, math.nan),
    lambda data: data["ring"]["hz"].pop(),
    lambda data: data["ring"].update(vctrl=[0.25, 0.85, 0.55, 1.15, 1.45]),
    lambda data: data["pump"].update(up=[2e-6, 2e-6]),
    lambda data: data["charge"].update(charge=[0.0] * len(LAGS)),
    lambda data: data["bias"].update(pole_hz=[22e6] * 3),
    lambda data: data["dividers"].update(feedback=-1e-12),
    lambda data: data.update(vpre=None),
])
def test_garbled_parameters_are_refused(change):
    data = record()
    change(data)
    with pytest.raises(model.ParameterError):
        model.Parameters.from_dict(data)


def test_parameter_file_missing_or_garbled(tmp_path):
    print("model: parameter files")
    with pytest.raises(model.ParameterError):
        model.Parameters.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "vdd": 1.8,')
    with pytest.raises(model.ParameterError):
        model.Parameters.load(garbled)
    good = tmp_path / "good.json"
    good.write_text(json.dumps(record()))
    assert model.Parameters.load(good).filter.c1 == 75e-12


def test_loop_gives_fb8_at_an_eighth_of_the_ring():
    print("model: fb8 from the loop at the preset voltage")
    loop = model.Loop(parameters())
    changes = loop.advance(1e-6, 8, 1, 0, preset=True, pump=False)
    rises = [time for time, level in changes if level == 1]
    assert len(rises) == pytest.approx(1e-6 * TARGET / 8, abs=1)
    assert rises[1] - rises[0] == pytest.approx(8 / TARGET, rel=1e-6)
    assert [level for _, level in changes[:4]] == [1, 0, 1, 0]


def test_time_run_follows_the_linear_loop():
    print("model: small phase step, time run against the linearised state step")
    values = parameters()
    errors = model.step_response(values, 8, 0, 0.85, 0.85, 10e-12, 30)
    phi, b = model.state_matrices(values.filter, values.bias_time(0), 0.4, 25.6e-9)
    state = [0.0, 0.0, 0.0, 0.0]
    expected = []
    for _ in range(30):
        error = 10e-12 - state[3]
        expected.append(error)
        state = phi @ (state + b * values.pump.gain(8, 0.85) * error)
    assert max(abs(x - y) for x, y in zip(errors, expected)) < 0.01 * 10e-12


def test_cal_limit_matches_the_logic():
    print("model: the search's count limit against irota_ctrl's default")
    source = (Path(__file__).resolve().parent.parent / "rtl" / "irota_ctrl.sv").read_text()
    found = re.search(r"parameter\s+int\s+LIMIT_PERMILLE\s*=\s*(\d+)", source)
    assert found, "irota_ctrl declares no LIMIT_PERMILLE"
    assert int(found[1]) == model.CAL_LIMIT_PERMILLE
    assert [model.cal_limit(m) for m in (1, 2, 3)] == [128 * m * model.CAL_LIMIT_PERMILLE // 1000 for m in (1, 2, 3)]
