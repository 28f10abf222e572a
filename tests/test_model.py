import json
import math
import os

import numpy
import pytest

from lonmdac import model
from lonmdac.trim import CENTRE, IDEAL_GAIN, TrimError, choose_code, gains_from_log

CASES = os.path.join(os.path.dirname(__file__), "cases")


def quiet():
    return dict(model.ideal_parameters(), noisy=False)


def tone(points, signal_bin, amplitude):
    return amplitude * numpy.sin(2 * math.pi * signal_bin * numpy.arange(points) / points + 0.3)


def test_spectrum_of_a_sine_and_one_spur():
    points = 4096
    record = tone(points, 1001, 1.0) + tone(points, 1777, 0.01)
    figures = model.spectrum_figures(record, 1001)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.01)


def test_spectrum_of_a_sine_in_known_noise():
    points = 4096
    noise = numpy.random.default_rng(7).standard_normal(points) * 0.003
    record = tone(points, 2039, 0.5) + noise
    expected = 10 * math.log10(0.5 ** 2 / 2 / numpy.var(noise))
    figures = model.spectrum_figures(record, 2039)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.1)
    assert figures["sfdr_db"] > figures["sndr_db"] + 20


def test_spectrum_at_the_wrong_bin_fails():
    record = tone(4096, 1001, 1.0) + tone(4096, 1777, 0.01)
    with pytest.raises(model.ModelError):
        model.spectrum_figures(record, 1003)
    with pytest.raises(model.ModelError):
        model.spectrum_figures(record, 3000)


def test_ideal_stage_is_ten_bits():
    figures, _ = model.sndr_run(model.trimmed(quiet()))
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.3)


def test_digital_correction_spans_every_code():
    vref = 0.5
    assert model.digital_output(-3, model.back_end(-vref, vref)) == 0
    assert model.digital_output(3, model.back_end(vref * 0.9999, vref)) == 1023
    assert model.digital_output(0, model.back_end(0.0, vref)) == 512
    assert model.digital_output(1, model.back_end(-vref, vref)) == 512


def test_residue_of_each_segment():
    parameters = dict(quiet(), loop_gain=1e12)
    vin = numpy.array([-0.45, -0.2, 0.0, 0.07, 0.3]) * parameters["vref_v"] * 2
    thermometer = model.decisions(vin, parameters)
    code = thermometer.sum(axis=-1) - 3
    residue = model.static_residue(vin, thermometer, parameters)
    numpy.testing.assert_allclose(residue, 4 * vin - code * parameters["vref_v"], atol=1e-9)
    assert list(code) == [-3, -2, 0, 1, 2]


def test_comparator_offset_inside_the_redundancy_is_absorbed():
    base = model.trimmed(quiet())
    reference, _ = model.sndr_run(base)
    inside, _ = model.sndr_run(dict(base, comparator_offsets_v=[0, 0, 0.045, 0, 0, -0.045]))
    beyond, _ = model.sndr_run(dict(base, comparator_offsets_v=[0, 0, 0.085, 0, 0, 0]))
    assert inside["sndr_db"] == pytest.approx(reference["sndr_db"], abs=0.2)
    assert beyond["sndr_db"] < reference["sndr_db"] - 6


def test_slewing_alone_over_the_window():
    parameters = dict(quiet(), slew_v_per_s=1e6)
    window = model.AMPLIFY_S - parameters["start_delay_s"]
    assert model.settling_error(0.5, parameters) == pytest.approx(0.5 - 1e6 * window)
    assert model.settling_error(-0.5, parameters) == pytest.approx(-(0.5 - 1e6 * window))


def test_damping_from_phase_margin():
    _, damping, _ = model.closed_loop(dict(quiet(), phase_margin_deg=70))
    assert damping == pytest.approx(0.80, abs=0.01)
    _, damping, _ = model.closed_loop(dict(quiet(), phase_margin_deg=60))
    assert damping == pytest.approx(0.61, abs=0.01)


def test_linear_settling_is_continuous_through_critical_damping():
    values = [model.linear_error(1.0, 0.0, 10e-9, 2e8, damping) for damping in (0.999, 1.0, 1.001)]
    assert values[0] == pytest.approx(values[1], rel=1e-3)
    assert values[2] == pytest.approx(values[1], rel=1e-3)


def test_single_pole_limit_decays_at_the_crossover():
    # a far second pole leaves one pole at the crossover
    error = model.linear_error(1.0, 0.0, 20e-9, *model.closed_loop(dict(quiet(), phase_margin_deg=89.99))[:2])
    assert error == pytest.approx(math.exp(-2 * math.pi * 100e6 * 20e-9), rel=0.02)


def second_order(time, natural, damping):
    ringing = natural * math.sqrt(1 - damping ** 2)
    return math.exp(-damping * natural * time) * (
        math.cos(ringing * time) + damping * natural / ringing * math.sin(ringing * time))


def with_response(function, interval=0.25e-9, points=601, **changes):
    table = [function(index * interval) for index in range(points)]
    return dict(quiet(), step_interval_s=interval, step_error_dac=table, step_error_load=[0.0] * points, **changes)


@pytest.mark.parametrize("amplify", [12e-9, 20e-9, 31e-9, 45e-9])
def test_linear_settling_follows_a_known_second_order_step(amplify):
    natural, damping = 2 * math.pi * 30e6, 0.6
    parameters = with_response(lambda time: second_order(time, natural, damping), slew_v_per_s=1e12)
    window = amplify - parameters["start_delay_s"]
    expected = 0.4 * second_order(window, natural, damping)
    assert model.settling_error(0.4, parameters, amplify) == pytest.approx(expected, rel=0.01)
    assert model.settling_error(-0.4, parameters, amplify) == pytest.approx(-expected, rel=0.01)


def test_overshoot_keeps_its_sign():
    natural, damping = 2 * math.pi * 30e6, 0.6
    parameters = with_response(lambda time: second_order(time, natural, damping), slew_v_per_s=1e12)
    amplify = 18e-9 + parameters["start_delay_s"]
    assert second_order(18e-9, natural, damping) < 0
    assert model.settling_error(0.4, parameters, amplify) < 0
    assert model.settling_error(-0.4, parameters, amplify) > 0


def test_slewing_then_a_known_single_pole():
    # the output slews until the step's own slope falls to SR, where the error is SR tau, and then
    # decays from there: the classic slew-then-settle result
    tau, slew, size = 5e-9, 50e6, 0.45
    parameters = with_response(lambda time: math.exp(-time / tau), 0.05e-9, 3001, slew_v_per_s=slew)
    window = 30e-9
    slewing = (size - slew * tau) / slew
    expected = slew * tau * math.exp(-(window - slewing) / tau)
    amplify = window + parameters["start_delay_s"]
    assert model.settling_error(size, parameters, amplify) == pytest.approx(expected, rel=0.01)
    small = 0.2
    assert model.settling_error(small, parameters, amplify) == pytest.approx(small * math.exp(-window / tau), rel=0.01)


def test_next_stage_lets_go_of_the_previous_residue():
    natural, tau = 2 * math.pi * 30e6, 11e-9
    parameters = with_response(lambda time: second_order(time, natural, 0.6), slew_v_per_s=1e12)
    parameters["step_error_load"] = [math.exp(-index * 0.25e-9 / tau) for index in range(601)]
    amplify = 40e-9 + parameters["start_delay_s"]
    alone = 0.4 * second_order(40e-9, natural, 0.6)
    expected = alone - (-0.45) * math.exp(-40e-9 / tau)
    assert model.settling_error(0.4, parameters, amplify, previous=-0.45) == pytest.approx(expected, rel=0.01)
    first, second = model.convert_samples([0.1, 0.1], dict(parameters, noisy=False), numpy.random.default_rng(1))["residue"]
    assert first != second


@pytest.mark.parametrize("change", [
    dict(step_error_dac=None),
    dict(step_error_dac=[]),
    dict(step_error_dac=[1.0]),
    dict(step_error_dac=[1.0, float("nan"), 0.0]),
    dict(step_error_dac=[1.0, "settled", 0.0]),
    dict(step_error_dac=[0.0] * 601),
    dict(step_error_dac=[1.0] * 300),
    dict(step_error_load=None),
    dict(step_error_load=[1.0, float("inf")] + [0.0] * 599),
    dict(step_interval_s=0.0),
    dict(step_interval_s=None),
])
def test_missing_or_garbled_step_response_fails(change):
    parameters = quiet()
    parameters.update(change)
    for name, value in change.items():
        if value is None:
            del parameters[name]
    with pytest.raises(model.ModelError):
        model.check(parameters)
    with pytest.raises(model.ModelError):
        model.convert_samples([0.1], parameters, numpy.random.default_rng(1))


def test_step_response_shorter_than_the_window_fails():
    parameters = dict(quiet(), **{"step_error_" + path: quiet()["step_error_" + path][:200] for path in model.STEP_PATHS})
    with pytest.raises(model.ModelError, match="outside the step response"):
        model.settle_errors(parameters)


def test_sampling_noise_counts_the_whole_summing_node():
    parameters = dict(quiet(), temp_c=27.0)
    plain = 2 * model.BOLTZMANN * (27.0 + model.KELVIN) / parameters["sampling_f"]
    assert model.sampling_noise_v2(parameters) == pytest.approx(plain)
    loaded = dict(parameters, summing_f=1.3 * parameters["sampling_f"])
    assert model.sampling_noise_v2(loaded) == pytest.approx(1.3 * plain)
    with pytest.raises(model.ModelError, match="summing node"):
        model.check(dict(parameters, summing_f=0.9 * parameters["sampling_f"]))


def test_missing_or_garbled_parameter_fails():
    parameters = quiet()
    del parameters["crossover_hz"]
    with pytest.raises(model.ModelError):
        model.check(parameters)
    with pytest.raises(model.ModelError):
        model.check(dict(quiet(), loop_gain=float("nan")))
    with pytest.raises(model.ModelError):
        model.check(dict(quiet(), dac_f=[125e-15] * 5))
    with pytest.raises(model.ModelError):
        model.check(dict(quiet(), slew_v_per_s="fast"))


def test_only_a_noisy_conversion_needs_the_output_noise():
    parameters = quiet()
    del parameters["output_noise_v2"]
    model.check(parameters)
    with pytest.raises(model.ModelError):
        model.check(dict(parameters, noisy=True))


def planted(name):
    with open(os.path.join(CASES, name)) as handle:
        case = json.load(handle)
    parameters = quiet()
    parameters["cf_f"] *= case["cf_scale"]
    parameters["dac_f"] = [unit * scale for unit, scale in zip(parameters["dac_f"], case["dac_scale"])]
    return parameters, tuple(case["bit_weights"])


def test_trim_recovers_a_known_capacitor_error_within_one_step():
    parameters, weights = planted("trim_cf_error.json")
    measure = model.trim_measure(parameters, weights)
    untrimmed = measure([CENTRE])[CENTRE]
    assert untrimmed / IDEAL_GAIN - 1 == pytest.approx(-0.0030, abs=0.0001)
    found = choose_code(measure)
    assert abs(found["gain"] / IDEAL_GAIN - 1) <= model.TRIM_STEP
    every = measure(range(32))
    assert found["code"] == min(every, key=lambda code: abs(every[code] - IDEAL_GAIN))


def test_trim_catches_reversed_bit_order():
    parameters, weights = planted("trim_reversed_bits.json")
    with pytest.raises(TrimError, match="out of order"):
        choose_code(model.trim_measure(parameters, weights))


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_trim_reads_a_good_record():
    gains = gains_from_log(read_case("trim_good.log"), [16])
    assert gains[16] == pytest.approx((0.198411 + 0.198291) / (2 * 0.0495912))


def test_trim_reads_the_stage_output_beside_the_held_residue():
    outputs = gains_from_log(read_case("trim_good.log"), [16], field="output")
    assert outputs[16] == pytest.approx((0.197961 + 0.198141) / (2 * 0.0495912))


@pytest.mark.parametrize("case", ["trim_missing_side.log", "trim_garbled.log", "trim_unreadable.log", "trim_nan.log"])
def test_trim_fails_on_a_missing_or_garbled_record(case):
    with pytest.raises(TrimError):
        gains_from_log(read_case(case), [16])


def test_trim_fails_on_a_missing_code():
    with pytest.raises(TrimError):
        gains_from_log(read_case("trim_good.log"), [16, 17])
