import json
import math

import numpy as np
import pytest

from model.fit_check import compare_fits
from model.loop import (Curve, Detector, Filter, Loop, LoopError, LoopParams, bandwidth_phase_margin, farthest_from,
                        impedance, least, settle, sweep)
from measure.settle import step_settling

VOLTAGES = [0.3, 0.45, 0.6, 0.75, 0.9]


def band_table(gain=800e6, spacing=160e6):
    return {band: {"vctrl": VOLTAGES, "freq": [10.0e9 + spacing * (7 - band) + gain * (v - 0.3) for v in VOLTAGES]}
            for band in range(8)}


def make_params(**changes):
    values = dict(f_ref=350e6, ratio=31, icp=120e-6, up_down_mismatch=0.0, leakage=0.0, pfd_reset=100e-12,
                  dead_zone=0.0, far_width=250e-12, r1=10e3, c1=14e-12, c2=0.3e-12, r3=5e3, c3=0.5e-12,
                  divider_delay=150e-12, window=(0.3, 0.9), vmid=0.6, bands=band_table(),
                  amplitude={band: {"trim": 20.0, "slope": -0.05} for band in range(8)}, bias_start=2e-6,
                  hold_resistance=12e3)
    values.update(changes)
    return LoopParams(**values)


# SELECTION OF THE PRINTED WORST

@pytest.mark.parametrize("values, expected", [
    ([5.1e6, 2.5e6, 6.0e6], 2.5e6),
    ([6.0e6, 2.5e6, 5.1e6], 2.5e6),
    ([4.2e6, 6.9e6, 3.5e6], 6.9e6),
    ([3.5e6, 6.9e6, 4.2e6], 6.9e6),
])
def test_bandwidth_farthest_from_5mhz(values, expected):
    assert farthest_from(values) == expected


@pytest.mark.parametrize("values", [[55.0, 48.0, 61.0], [61.0, 48.0, 55.0], [48.0, 55.0, 61.0], [55.0, 61.0, 48.0]])
def test_least_margin(values):
    assert least(values) == 48.0


def test_selection_of_nothing_fails():
    with pytest.raises(LoopError):
        farthest_from([])
    with pytest.raises(LoopError):
        least([])


def test_sweep_takes_the_high_outlier_from_a_steep_band():
    bands = band_table()
    steep = [10.0e9 + 160e6 * 4 + 1600e6 * (v - 0.3) for v in VOLTAGES]
    bands[3] = {"vctrl": VOLTAGES, "freq": steep}
    result = sweep(make_params(bands=bands))
    rows = result[31]["rows"]
    highest = max(row["bandwidth"] for row in rows)
    assert 3 in result[31]["bands"]
    assert result[31]["farthest_from_5mhz"] == highest
    assert highest > 1.8 * min(row["bandwidth"] for row in rows if row["band"] != 3)


def test_sweep_takes_only_bands_that_hold_the_lock():
    result = sweep(make_params())
    for ratio, bands in ((30, [4, 5, 6]), (31, [2, 3, 4])):
        assert result[ratio]["bands"] == bands


# TUNING CURVE

def test_curve_of_a_straight_band_has_its_gain_everywhere():
    band = Curve([0.3, 0.35, 0.45, 0.6, 0.75], [10.0e9 + 800e6 * (v - 0.3) for v in [0.3, 0.35, 0.45, 0.6, 0.75]])
    voltages = np.array([0.2, 0.3, 0.41, 0.6, 0.75, 0.8])
    assert band.gain(voltages) == pytest.approx(np.full(6, 800e6), rel=1e-9)
    assert band.frequency(0.5) == pytest.approx(10.16e9, rel=1e-12)
    assert band.voltage_for(10.2e9) == pytest.approx(0.55, abs=1e-9)


def test_curve_follows_a_bent_band_without_overshoot():
    voltages = np.linspace(0.3, 0.9, 13)
    freqs = 10.0e9 + 1e9 * np.tanh((voltages - 0.6) / 0.15)
    band = Curve(voltages, freqs)
    fine = np.linspace(0.3, 0.9, 601)
    gains = band.gain(fine)
    expected = 1e9 / 0.15 / np.cosh((fine - 0.6) / 0.15) ** 2
    assert np.all(gains > 0)
    assert gains.max() <= 1.02 * expected.max()
    assert band.gain(0.6) == pytest.approx(expected.max(), rel=0.05)
    assert band.gain(0.3) == pytest.approx(1e9 / 0.15 / np.cosh(2.0) ** 2, rel=0.25)


# LINEAR LOOP

def test_bandwidth_and_margin_of_the_second_order_loop():
    # Negligible C2, R3, C3 and sampling delay leave G = K (1 + 1/(s tau)) / s with K = Icp R1 Kvco / N.
    params = make_params(f_ref=1e13, divider_delay=0.0, c2=1e-20, r3=1e-6, c3=1e-20)
    kvco = 800e6
    k = params.icp * params.r1 * kvco / params.ratio
    tau = params.r1 * params.c1
    omega = math.sqrt((k ** 2 + math.sqrt(k ** 4 + 4 * k ** 2 / tau ** 2)) / 2)
    bandwidth, margin = bandwidth_phase_margin(params, kvco)
    assert bandwidth == pytest.approx(omega / (2 * math.pi), rel=1e-4)
    assert margin == pytest.approx(math.degrees(math.atan(omega * tau)), abs=0.05)


def test_sampling_delay_costs_margin():
    fast = make_params(f_ref=1e13, divider_delay=0.0)
    slow = make_params(divider_delay=0.0)
    bandwidth, margin_fast = bandwidth_phase_margin(fast, 800e6)
    _, margin_slow = bandwidth_phase_margin(slow, 800e6)
    assert margin_fast - margin_slow == pytest.approx(360 * bandwidth * 0.5 / 350e6, rel=0.02)


def test_filter_impedance_against_hand_formula():
    # Without R3 and C3 the network is (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))).
    params = make_params(r3=1e-6, c3=1e-22)
    f = np.array([1e5, 1e6, 5e6, 3e7, 3e8])
    s = 2j * np.pi * f
    r1, c1, c2 = params.r1, params.c1, params.c2
    hand = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    z, _ = impedance(params, f)
    assert np.allclose(z, hand, rtol=1e-6)


def test_filter_integration_keeps_charge_and_starts_on_c2():
    params = make_params()
    network = Filter(params)
    state = np.zeros(3)
    current, width = 100e-6, 1e-12
    early = network.states(state, current, False, width)[-1]
    assert early[0] == pytest.approx(current * width / params.c2, rel=1e-3)
    assert early[2] == pytest.approx(current * width ** 2 / (2 * params.c2 * params.r3 * params.c3), rel=0.01)
    charged = network.states(state, current, False, 1e-9)[-1]
    rested = network.states(charged, 0.0, False, 20e-6)[-1]
    total = params.c1 + params.c2 + params.c3
    assert rested == pytest.approx(np.full(3, current * 1e-9 / total), rel=1e-6)


def test_hold_pulls_the_pump_node_to_vmid():
    network = Filter(make_params())
    rested = network.states(np.full(3, 0.2), 0.0, True, 50e-6)[-1]
    assert rested == pytest.approx(np.full(3, 0.6), abs=1e-6)


# EDGE-BY-EDGE LOOP

def lock_voltage(params, band):
    curve = params.bands[band]
    return float(np.interp(params.ratio * params.f_ref, curve["freq"], curve["vctrl"]))


def test_loop_holds_lock_with_no_error():
    params = make_params()
    loop = Loop(params, 3, lock_voltage(params, 3))
    errors = [loop.step().phase_error for _ in range(200)]
    assert max(abs(error) for error in errors) < 0.01


def test_static_error_from_pump_mismatch():
    # Down 5% stronger over a 100 ps both-on time needs 5 ps of up lead, so feedback lags by 0.63 degrees.
    params = make_params(up_down_mismatch=0.05)
    loop = Loop(params, 3, lock_voltage(params, 3))
    errors = [loop.step().phase_error for _ in range(1500)]
    assert np.mean(errors[-50:]) == pytest.approx(360 * 0.05 * 100e-12 * 350e6, rel=0.02)


def test_loop_pulls_in_from_a_low_vctrl():
    params = make_params()
    locked = lock_voltage(params, 3)
    loop = Loop(params, 3, locked - 0.05)
    records = [loop.step() for _ in range(1500)]
    assert records[20].phase_error > 1.0
    assert records[20].up_time > records[20].dn_time
    assert records[-1].vctrl == pytest.approx(locked, abs=1e-3)
    assert abs(records[-1].phase_error) < 0.05


def test_lost_reference_drives_vctrl_down_and_sets_far():
    params = make_params()
    loop = Loop(params, 3, lock_voltage(params, 3))
    loop.reference = False
    records = [loop.step() for _ in range(10)]
    assert all(record.far for record in records)
    assert math.isnan(records[-1].phase_error)
    assert records[-1].vc_lo and records[-1].vctrl >= 0.0


def test_hold_parks_vctrl_at_vmid():
    params = make_params()
    loop = Loop(params, 3, 0.4)
    loop.hold, loop.cp_en = True, False
    for _ in range(3000):
        record = loop.step()
    assert record.vctrl == pytest.approx(params.vmid, abs=1e-3)


def test_amp_hi_follows_trim_and_temperature():
    params = make_params()
    loop = Loop(params, 3, 0.6, temp=27.0)
    loop.trim = 19
    assert not loop.step().amp_hi
    loop.trim = 20
    assert loop.step().amp_hi
    loop.temp = 105.0  # threshold falls by 3.9 codes
    loop.trim = 17
    assert loop.step().amp_hi


def test_phase_step_settles_faster_with_more_gain():
    params = make_params()
    slow = settle(params, 500e6, 3, 0.6)
    fast = settle(params, 1000e6, 3, 0.6)
    assert slow["errors"][slow["times"] > slow["step_time"]][0] == pytest.approx(10.0, abs=0.2)
    slow, fast = (step_settling(record["times"], record["errors"], record["step_time"], 1000)
                  for record in (slow, fast))
    assert 0 < fast["settle_time"] < slow["settle_time"] < 2e-6


# PARAMETERS ON FILE

def test_parameters_round_trip(tmp_path):
    params = make_params(pump_curve={"vctrl": [0.3, 0.6, 0.9], "up": [118e-6, 120e-6, 121e-6],
                                     "dn": [121e-6, 120e-6, 118e-6]})
    path = tmp_path / "params.json"
    params.to_json(path)
    again = LoopParams.from_json(path)
    assert again == params
    assert LoopParams.from_json(path.read_text()) == params


def test_missing_or_garbled_parameters_fail(tmp_path):
    data = json.loads(make_params().to_json())
    del data["c1"]
    with pytest.raises(LoopError, match="c1"):
        LoopParams.from_json(data)
    with pytest.raises(LoopError):
        LoopParams.from_json("{not json")
    with pytest.raises(LoopError):
        LoopParams.from_json(tmp_path / "absent.json")
    data = json.loads(make_params().to_json())
    data["r1"] = -10e3
    with pytest.raises(LoopError, match="r1"):
        LoopParams.from_json(data)
    data = json.loads(make_params().to_json())
    data["bands"]["3"]["vctrl"] = [0.3, 0.2, 0.4, 0.5, 0.6]
    with pytest.raises(LoopError, match="band 3"):
        LoopParams.from_json(data)


def test_no_band_holding_the_lock_fails():
    with pytest.raises(LoopError, match="no band holds"):
        sweep(make_params(bands={0: {"vctrl": VOLTAGES, "freq": [9e9 + 1e8 * v for v in VOLTAGES]}}))


# PHASE DETECTOR CURVE

PERIOD = 1 / 350e6
PHASES = [-30.0, -20.0, -10.0, -5.0, -2.0, -1.0, 0.0, 1.0, 2.0, 5.0, 10.0, 20.0, 30.0]


def seconds(degrees):
    return np.asarray(degrees, dtype=float) / 360.0 * PERIOD


def linear_detector(gain, offset_deg=0.0, up=120e-6, dn=120e-6):
    phases = [offset_deg + phase for phase in PHASES]
    return Detector(phases, [gain * float(seconds(phase - offset_deg)) for phase in phases], up, dn, PERIOD)


def test_detector_slope_of_a_straight_curve():
    assert linear_detector(180e-6).slope() == pytest.approx(180e-6, rel=1e-9)


def test_detector_slope_tells_a_factor_of_two():
    assert linear_detector(360e-6).slope() == pytest.approx(360e-6, rel=1e-9)
    assert linear_detector(90e-6).slope() == pytest.approx(90e-6, rel=1e-9)


def test_detector_slope_is_taken_at_the_offset():
    # 1.5 times Icp within 2 degrees of zero, 0.8 times beyond: the slope at the offset is the steep one
    steep, shallow = 180e-6, 96e-6
    charge = [steep * float(seconds(phase)) if abs(phase) <= 2 else
              math.copysign(steep * float(seconds(2)) + shallow * float(seconds(abs(phase) - 2)), phase)
              for phase in PHASES]
    curve = Detector(PHASES, charge, 120e-6, 120e-6, PERIOD)
    assert curve.slope() == pytest.approx(steep, rel=1e-9)
    assert curve.slope(at_deg=10.0) == pytest.approx(shallow, rel=1e-9)


def test_detector_offset_where_the_charge_crosses_zero():
    assert linear_detector(150e-6, offset_deg=0.7).offset() == pytest.approx(0.7, abs=1e-9)
    assert linear_detector(150e-6, offset_deg=-1.3).offset() == pytest.approx(-1.3, abs=1e-9)


def test_detector_with_a_swapped_sign_fails():
    charge = [-150e-6 * float(seconds(phase)) for phase in PHASES]
    with pytest.raises(LoopError):
        Detector(PHASES, charge, 120e-6, 120e-6, PERIOD)


def bent_charge(inner, upper, lower, knee=20.0):
    """A curve of slope inner within knee degrees of zero, then upper above and lower below."""
    def charge(phase):
        if abs(phase) <= knee:
            return inner * float(seconds(phase))
        outer = upper if phase > 0 else lower
        return math.copysign(inner * float(seconds(knee)) + outer * float(seconds(abs(phase) - knee)), phase)
    return [charge(phase) for phase in PHASES]


def test_detector_beyond_the_measured_range_runs_on_its_own_outer_slope():
    # 20 to 30 degrees carry 90 uA above and 200 uA below, and neither source's current
    curve = Detector(PHASES, bent_charge(150e-6, 90e-6, 200e-6), 100e-6, 140e-6, PERIOD)
    end_up = 150e-6 * float(seconds(20)) + 90e-6 * float(seconds(10))
    end_dn = -150e-6 * float(seconds(20)) - 200e-6 * float(seconds(10))
    assert float(curve.charge(40.0)) * 1e15 == pytest.approx((end_up + 90e-6 * float(seconds(10))) * 1e15, rel=1e-9)
    assert float(curve.charge(-40.0)) * 1e15 == pytest.approx((end_dn - 200e-6 * float(seconds(10))) * 1e15, rel=1e-9)
    assert float(curve.charge(7.5)) * 1e15 == pytest.approx(150e-6 * float(seconds(7.5)) * 1e15, rel=1e-9)
    assert curve.slope_above * 1e6 == pytest.approx(90, abs=1e-6)
    assert curve.slope_below * 1e6 == pytest.approx(200, abs=1e-6)


def test_detector_whose_outer_end_falls_fails():
    with pytest.raises(LoopError, match="upper end"):
        Detector(PHASES, bent_charge(150e-6, -20e-6, 150e-6), 120e-6, 120e-6, PERIOD)


def test_detector_slope_is_a_least_squares_fit_over_its_span():
    # 3 times the slope within half a degree of zero, 1.0 times beyond
    unit, bump = 120e-6, 360e-6
    phases = sorted(set(PHASES + [-0.5, 0.5, -0.25, 0.25]))

    def charge(phase):
        inner = bump * float(seconds(min(abs(phase), 0.5)))
        return math.copysign(inner + unit * float(seconds(max(abs(phase) - 0.5, 0.0))), phase)

    curve = Detector(phases, [charge(phase) for phase in phases], unit, unit, PERIOD)
    # a bump of half-width a adds (bump - unit) (3 a S^2 - a^3) / (2 S^3) to the fit over S either side
    for span, expected in ((2.0, 208.1), (10.0, 138.0)):
        assert curve.slope(span_deg=span) * 1e6 == pytest.approx(expected, abs=0.5)


def test_detector_slope_needs_a_positive_span():
    with pytest.raises(LoopError):
        linear_detector(150e-6).slope(span_deg=0.0)


@pytest.mark.parametrize("phases, charge", [
    ([0.0, 1.0], [-1e-15, 1e-15]),
    ([-1.0, 1.0, 0.5], [-1e-15, 1e-15, 2e-15]),
    ([-1.0, 0.0, 1.0], [-1e-15, float("nan"), 1e-15]),
    ([-1.0, 0.0, 1.0], [-1e-15, 0.0]),
    ([-2.0, -1.0, 1.0], [1e-15, 2e-15, 3e-15]),
])
def test_garbled_detector_curves_fail(phases, charge):
    with pytest.raises(LoopError):
        Detector(phases, charge, 120e-6, 120e-6, PERIOD)


def detector_entry(gain, offset_deg=0.0, vctrl=0.6, current=120e-6):
    phases = [offset_deg + phase for phase in PHASES]
    return dict(phase_deg=phases, charge=[gain * float(seconds(phase - offset_deg)) for phase in phases],
                vctrl=vctrl, up=current, dn=current)


def test_loop_gain_is_the_detector_slope():
    params = make_params(detector=detector_entry(180e-6))
    assert params.detector_gain() == pytest.approx(180e-6, rel=1e-9)
    assert make_params().detector_gain() == pytest.approx(120e-6)
    with_curve = bandwidth_phase_margin(params, 800e6)
    scaled = bandwidth_phase_margin(make_params(icp=180e-6), 800e6)
    assert with_curve == pytest.approx(scaled, rel=1e-6)


def test_detector_gain_follows_the_pump_current_over_the_window():
    curve = {"vctrl": [0.3, 0.6, 0.9], "up": [60e-6, 120e-6, 240e-6], "dn": [60e-6, 120e-6, 240e-6]}
    params = make_params(pump_curve=curve, detector=detector_entry(180e-6))
    assert params.detector_gain(0.6) == pytest.approx(180e-6, rel=1e-9)
    assert params.detector_gain(0.9) == pytest.approx(360e-6, rel=1e-9)
    assert params.detector_gain(0.3) == pytest.approx(90e-6, rel=1e-9)


def test_sweep_uses_the_detector_slope():
    plain = sweep(make_params())
    steep = sweep(make_params(icp=80e-6, detector=detector_entry(240e-6, current=80e-6)))
    assert steep[31]["rows"][0]["bandwidth"] > 1.5 * plain[31]["rows"][0]["bandwidth"]


def bumped_entry(bump, unit=120e-6, half_width=0.25):
    """A detector of unit slope with bump times the slope within half_width of its offset."""
    phases = sorted(set(PHASES + [-0.5, -0.25, 0.25, 0.5]))

    def charge(phase):
        inner = bump * unit * float(seconds(min(abs(phase), half_width)))
        return math.copysign(inner + unit * float(seconds(max(abs(phase) - half_width, 0.0))), phase)

    return dict(phase_deg=phases, charge=[charge(phase) for phase in phases], vctrl=0.6, up=unit, dn=unit)


def test_a_local_bump_does_not_carry_the_bandwidth_row():
    # 2.93 MHz with a straight detector, under the 3 MHz row; a steep bump at the offset lifts the
    # 2 degree slope, but the 10 degree slope keeps the printed bandwidth near the straight one
    straight = sweep(make_params(r1=5e3, detector=bumped_entry(1.0)))[31]
    bumped = sweep(make_params(r1=5e3, detector=bumped_entry(3.0)))[31]
    assert straight["farthest_from_5mhz"] / 1e6 == pytest.approx(2.93, abs=0.01)
    assert bumped["spans"][2.0]["farthest_from_5mhz"] / 1e6 > 3.5
    assert bumped["farthest_from_5mhz"] == bumped["spans"][10.0]["farthest_from_5mhz"]
    assert bumped["farthest_from_5mhz"] < 1.08 * straight["farthest_from_5mhz"]
    assert bumped["least_margin"] == min(entry["least_margin"] for entry in bumped["spans"].values())


@pytest.mark.parametrize("r1, bump, farther", [
    (5e3, 3.0, 10.0),      # under 5 MHz the steep 2 degree slope lies nearer
    (10e3, 3.0, 2.0),      # near 5 MHz it carries the bandwidth past the other side
    (10e3, 0.25, 2.0),     # a flat spot at the offset, the 2 degree slope is the low one
    (20e3, 0.25, 10.0),    # above 5 MHz the flat spot lies nearer
])
def test_sweep_takes_the_worse_span_in_either_order(r1, bump, farther):
    result = sweep(make_params(r1=r1, detector=bumped_entry(bump)))[31]
    spans = result["spans"]
    other = 2.0 if farther == 10.0 else 10.0
    assert abs(spans[farther]["farthest_from_5mhz"] - 5e6) > abs(spans[other]["farthest_from_5mhz"] - 5e6)
    assert result["farthest_from_5mhz"] == spans[farther]["farthest_from_5mhz"]
    assert result["least_margin"] == min(spans[2.0]["least_margin"], spans[10.0]["least_margin"])


def test_sweep_prints_the_slope_of_each_span():
    result = sweep(make_params(detector=detector_entry(240e-6)))[31]
    assert sorted(result["spans"]) == [2.0, 10.0]
    for entry in result["spans"].values():
        assert entry["gain"] * 1e6 == pytest.approx(240, abs=0.01)
    assert result["spans"][2.0]["farthest_from_5mhz"] == pytest.approx(result["spans"][10.0]["farthest_from_5mhz"],
                                                                      rel=1e-6)


def filter_charge(params, state):
    return params.c2 * state[0] + params.c1 * state[1] + params.c3 * state[2]


@pytest.mark.parametrize("step_deg", [10.0, -10.0])
def test_edge_model_delivers_the_curve_charge_in_a_cycle(step_deg):
    # the curve is 1.5 times Icp near zero and 0.8 times beyond, as the pump bench reads it
    steep, shallow = 180e-6, 96e-6
    charge = [steep * float(seconds(phase)) if abs(phase) <= 2 else
              math.copysign(steep * float(seconds(2)) + shallow * float(seconds(abs(phase) - 2)), phase)
              for phase in PHASES]
    params = make_params(detector=dict(phase_deg=PHASES, charge=charge, vctrl=0.6, up=120e-6, dn=120e-6))
    loop = Loop(params, 3, lock_voltage(params, 3))
    for _ in range(5):
        loop.step()
    loop.phase_step(step_deg)
    before = filter_charge(params, loop.state)
    record = loop.step()
    delivered = filter_charge(params, loop.state) - before
    expected = float(Detector(PHASES, charge, 120e-6, 120e-6, PERIOD).charge(record.phase_error))
    assert record.phase_error == pytest.approx(step_deg, abs=0.5)
    assert delivered * 1e15 == pytest.approx(expected * 1e15, rel=0.01)


def test_edge_model_holds_the_curve_offset():
    params = make_params(detector=detector_entry(150e-6, offset_deg=0.8))
    loop = Loop(params, 3, lock_voltage(params, 3))
    errors = [loop.step().phase_error for _ in range(1500)]
    assert np.mean(errors[-50:]) == pytest.approx(0.8, abs=0.02)


def test_detector_round_trip_and_garbled_detector(tmp_path):
    params = make_params(detector=detector_entry(180e-6, offset_deg=0.3))
    path = tmp_path / "params.json"
    params.to_json(path)
    assert LoopParams.from_json(path) == params
    data = json.loads(params.to_json())
    del data["detector"]["charge"]
    with pytest.raises(LoopError, match="detector"):
        LoopParams.from_json(data)


# FIT AGAINST THE COMMITTED ONE

def corner_fit(**changes):
    return make_params(corner="tt", detector=detector_entry(180e-6), **changes)


def shifted_bands(shifts):
    bands = band_table()
    for band, shift in shifts.items():
        bands[band] = {"vctrl": VOLTAGES, "freq": [f + shift for f in bands[band]["freq"]]}
    return bands


def test_equal_fits_compare_clean():
    result = compare_fits(corner_fit(), corner_fit())
    assert result["band"][0] == 0 and result["gain"][0] == 0 and result["pump"][0] == 0
    assert result["reset"][0] == 0 and result["trim_mismatches"] == 0


def test_a_map_one_band_off_fails():
    table = band_table()
    off = {band: table[min(band + 1, 7)] for band in range(8)}
    result = compare_fits(corner_fit(), corner_fit(bands=off))
    assert result["band"][0] == pytest.approx(160e6, rel=1e-6)
    assert result["band"][0] > 10e6


@pytest.mark.parametrize("shifts, worst_band", [({2: 4e6, 5: 12e6}, 5), ({2: 12e6, 5: 4e6}, 2)])
def test_band_error_is_the_worst_in_either_order(shifts, worst_band):
    result = compare_fits(corner_fit(), corner_fit(bands=shifted_bands(shifts)))
    assert result["band"][0] == pytest.approx(12e6, rel=1e-6)
    assert result["band"][1].startswith(f"band {worst_band} ")


@pytest.mark.parametrize("fresh, committed", [(120e-6, 126e-6), (126e-6, 120e-6)])
def test_pump_error_against_the_committed_current(fresh, committed):
    result = compare_fits(corner_fit(icp=fresh), corner_fit(icp=committed))
    assert result["pump"][0] == pytest.approx(abs(fresh - committed) / committed, rel=1e-9)


def test_stale_detector_gain_and_reset_show():
    stale = make_params(corner="tt", pfd_reset=134e-12)
    result = compare_fits(corner_fit(pfd_reset=96e-12), stale)
    assert result["gain"] == (pytest.approx(0.5, rel=1e-6), "detector gain")
    assert result["reset"][0] == pytest.approx(38 / 134, rel=1e-6)


def test_trim_codes_compare_exactly():
    amplitude = {band: {"trim": 20.0, "slope": -0.05} for band in range(8)}
    amplitude[6] = {"trim": 21.0, "slope": -0.05}
    result = compare_fits(corner_fit(), corner_fit(amplitude=amplitude))
    assert result["trim_mismatches"] == 1 and result["trim_bands"] == [6]


def test_fits_of_other_corners_or_bands_fail():
    with pytest.raises(LoopError, match="corners"):
        compare_fits(corner_fit(), make_params(corner="ss_hot"))
    bands = band_table()
    del bands[7]
    with pytest.raises(LoopError, match="one fit only"):
        compare_fits(corner_fit(), corner_fit(bands=bands))


def test_detector_follows_a_pump_scaled_for_another_code():
    # the logic bench scales the pump curve and icp for another cp code, and the detector must follow
    curve = {"vctrl": [0.3, 0.6, 0.9], "up": [120e-6] * 3, "dn": [120e-6] * 3}
    params = make_params(pump_curve=curve, detector=detector_entry(180e-6))
    scaled = LoopParams(**{**params.as_dict(), "icp": 90e-6,
                           "pump_curve": {"vctrl": curve["vctrl"], "up": [90e-6] * 3, "dn": [90e-6] * 3}})
    assert scaled.detector_gain() == pytest.approx(0.75 * 180e-6, rel=1e-9)
    assert scaled.detector_gain(0.9) == pytest.approx(0.75 * 180e-6, rel=1e-9)
    loop = Loop(scaled, 3, lock_voltage(scaled, 3))
    loop.phase_step(10.0)
    before = filter_charge(scaled, loop.state)
    record = loop.step()
    expected = 0.75 * 180e-6 * float(seconds(record.phase_error))
    assert (filter_charge(scaled, loop.state) - before) * 1e15 == pytest.approx(expected * 1e15, rel=0.01)
