import copy
import json
import math
import os

import numpy as np
import pytest
from scipy import signal

from lagwell import laguerre, measure
from lagwell.model import Channel, ParameterError, worst

CASE = os.path.join(os.path.dirname(__file__), "cases", "model_tt_27C_3v0.json")
SPIKE = 1e-3


def typical():
    with open(CASE) as handle:
        return json.load(handle)


def stages(parameters):
    for key in ("lowpass", "allpass1", "allpass2"):
        yield from parameters[key]["stages"].values()


def ideal(parameters):
    """The typed set with unbounded limits and no offsets."""
    parameters = copy.deepcopy(parameters)
    for stage in stages(parameters):
        stage.update(limit=math.inf, offset=0.0)
    for multiplier in parameters["multipliers"]:
        multiplier.update(l_limit=math.inf, w_limit=math.inf, l_offset=0.0)
    return parameters


def quiet(parameters):
    for key in ("lowpass", "allpass1", "allpass2"):
        for noise in ("noise", "output_noise"):
            if noise in parameters[key]:
                parameters[key][noise] = {"white": 0.0, "flicker": 0.0}
    return parameters


def write_set(folder, parameters, temp, vdd):
    parameters = dict(parameters, temp=temp, vdd=vdd)
    name = f"{parameters['process']}_{temp:g}C_{vdd:.1f}".replace(".", "v") + ".json"
    path = folder / name
    path.write_text(json.dumps(parameters))
    return path


def chain_error(channel, response, order, output, held=True):
    """NRMSE in percent of one model output against the ideal chain with the model's own poles."""
    p = 2 * math.pi * channel.pole_hz()
    output_pole = channel.allpass[0].gm4.g / channel.allpass[0].co
    scale = p / math.sqrt(2 * p)
    if held:
        u = (response.vin[:-1] + response.vin[1:]) / 2
        system = laguerre.section_system(order, p, output_pole)
        _, reference, _ = signal.lsim(system, np.append(u, u[-1]), response.time, interp=False)
    else:
        reference = laguerre.response(order, response.time, response.vin, p, output_pole)
    window = (response.time >= SPIKE) & (response.time <= SPIKE + 10 / p)
    return measure.nrmse(output[window], scale * reference[window])


# ideal chain
def test_linear_chain_matches_the_ideal_chain():
    channel = Channel.from_parameters(ideal(typical()))
    response = channel.respond([SPIKE], noise=False)
    outputs = (response.l0, response.l1, response.l2)
    errors = [chain_error(channel, response, order, outputs[order]) for order in laguerre.ORDERS]
    print("NRMSE against the ideal chain, held input (%):", errors)
    assert max(errors) < 0.1

    assert chain_error(channel, response, 1, -response.l1) > 50
    assert chain_error(channel, response, 1, response.l2) > 20
    assert chain_error(channel, response, 2, response.l1) > 20


def test_linear_chain_follows_the_continuous_input():
    channel = Channel.from_parameters(ideal(typical()))
    response = channel.respond([SPIKE], step=5e-6, noise=False)
    outputs = (response.l0, response.l1, response.l2)
    errors = [chain_error(channel, response, order, outputs[order], held=False)
              for order in laguerre.ORDERS]
    print("NRMSE against the continuous chain at 5 us (%):", errors)
    assert max(errors) < 0.1


def test_summing_output_at_dc():
    channel = Channel.from_parameters(ideal(typical()))
    time = np.arange(0, 1e-3, 10e-6)
    weights = (0.04, -0.02, 0.01)
    response = channel.respond_input(time, np.full_like(time, 0.01), weights, noise=False)
    gains = [multiplier.gain for multiplier in channel.multipliers]
    expected = 0.01 * np.dot(gains, weights) / channel.summing.gs
    assert response.l2[-1] == pytest.approx(0.01, rel=1e-9)
    assert response.out[-1] == pytest.approx(expected, rel=1e-9)


# tanh limits
def limited(stage_key):
    parameters = ideal(typical())
    parameters["lowpass"]["stages"][stage_key]["limit"] = 0.1
    return Channel.from_parameters(parameters)


def settled_l0(channel, level):
    time = np.arange(0, 0.04, 10e-6)
    vin = np.where(time >= 1e-3, level, 0.0)
    return channel.respond_input(time, vin, noise=False).l0[-1]


def test_input_limit_compresses_by_tanh():
    channel = limited("gm1")
    ratio = settled_l0(channel, 0.1) / 0.1
    print("compression at one limit:", ratio, "against", math.tanh(1))
    assert ratio == pytest.approx(math.tanh(1), rel=0.005)


def test_feedback_limit_expands_by_atanh():
    channel = limited("gm2")
    assert settled_l0(channel, 0.05) == pytest.approx(0.1 * math.atanh(0.5), rel=0.005)


# noise
def test_white_noise_of_the_lowpass_node():
    parameters = quiet(ideal(typical()))
    white = 6.4e-28
    parameters["lowpass"]["noise"] = {"white": white, "flicker": 0.0}
    channel = Channel.from_parameters(parameters)
    duration, step = 10.0, 50e-6
    time = step * np.arange(round(duration / step) + 1)
    response = channel.respond_input(time, np.zeros_like(time), seed=7)
    g2, cd = channel.lowpass.gm2.g, channel.lowpass.cd
    ratio = np.mean(response.l0**2) / (white / (4 * g2 * cd))

    # the record holds about duration / (2 tau) independent samples of the variance
    tolerance = 4 * math.sqrt(2 * (cd / g2) / duration)
    print("noise variance ratio:", ratio, "tolerance:", tolerance)
    assert abs(ratio - 1) < tolerance


def test_flicker_noise_of_the_lowpass_node():
    parameters = quiet(ideal(typical()))
    flicker = 1e-26
    parameters["lowpass"]["noise"] = {"white": 0.0, "flicker": flicker}
    channel = Channel.from_parameters(parameters)
    steps, step, seeds = 4000, 100e-6, 50
    time = step * np.arange(steps + 1)
    power = np.mean([np.mean(channel.respond_input(time, np.zeros_like(time), seed=seed).l0**2)
                     for seed in range(seeds)])

    # each FFT bin's power is exponential, and the lowest bins carry most of the sum
    g2, cd = channel.lowpass.gm2.g, channel.lowpass.cd
    frequency = np.arange(1, steps // 2) / (steps * step)
    share = flicker / frequency / (steps * step) / (g2**2 + (2 * math.pi * frequency * cd) ** 2)
    tolerance = 4 * math.sqrt(np.sum(share**2) / seeds) / np.sum(share)
    ratio = power / np.sum(share)
    print("flicker variance ratio:", ratio, "tolerance:", tolerance)
    assert abs(ratio - 1) < tolerance


def test_noise_is_repeatable_and_seeded():
    channel = Channel.from_parameters(typical())
    first = channel.respond([SPIKE], seed=3)
    again = channel.respond([SPIKE], seed=3)
    other = channel.respond([SPIKE], seed=4)
    assert np.array_equal(first.l2, again.l2)
    assert not np.array_equal(first.l2, other.l2)


# parameter files
@pytest.fixture
def folder(tmp_path):
    write_set(tmp_path, typical(), 27.0, 3.0)
    return tmp_path


def test_grid_point_reads_its_file(folder):
    channel = Channel.at_corner("tt", vdd=3.0, temp=27, directory=str(folder))
    assert channel.name == "tt_27C_3v0"
    assert channel.pole_hz() == pytest.approx(100, rel=1e-4)


def test_missing_file_fails(folder):
    with pytest.raises(FileNotFoundError, match="ss_0C_2v5.json is missing; run make model"):
        Channel.at_corner("ss", vdd=2.5, temp=0, directory=str(folder))


def test_bad_json_fails(folder):
    (folder / "tt_27C_3v0.json").write_text('{"process": "tt", "temp": 27,')
    with pytest.raises(ParameterError, match="tt_27C_3v0.json: not a valid parameter file"):
        Channel.at_corner("tt", vdd=3.0, temp=27, directory=str(folder))


def test_non_finite_number_fails(folder):
    path = folder / "tt_27C_3v0.json"
    path.write_text(path.read_text().replace('"cs": 1e-12', '"cs": Infinity'))
    with pytest.raises(ParameterError, match="Infinity is not a finite number"):
        Channel.at_corner("tt", vdd=3.0, temp=27, directory=str(folder))


def test_missing_key_fails(folder):
    parameters = typical()
    del parameters["allpass1"]["stages"]["gm3"]
    write_set(folder, parameters, 27.0, 3.0)
    with pytest.raises(ParameterError, match=r"tt_27C_3v0.json: allpass1.stages.gm3 is missing"):
        Channel.at_corner("tt", vdd=3.0, temp=27, directory=str(folder))


def test_negative_cd_fails(folder):
    parameters = typical()
    parameters["lowpass"]["cd"] = -12.6e-12
    write_set(folder, parameters, 27.0, 3.0)
    with pytest.raises(ParameterError, match=r"tt_27C_3v0.json: lowpass.cd is -1.26e-11, must be positive"):
        Channel.at_corner("tt", vdd=3.0, temp=27, directory=str(folder))


def test_negative_noise_fails():
    parameters = typical()
    parameters["allpass2"]["output_noise"]["white"] = -1e-28
    with pytest.raises(ParameterError, match="allpass2.output_noise.white .* must not be negative"):
        Channel.from_parameters(parameters)


def test_file_named_for_another_point_fails(folder):
    path = folder / "tt_27C_3v0.json"
    path.rename(folder / "tt_70C_3v0.json")
    with pytest.raises(ParameterError, match="tt_70C_3v0.json: process, temp and vdd read tt_27C_3v0"):
        Channel.at_corner("tt", vdd=3.0, temp=70, directory=str(folder))


def test_stale_file_fails(folder):
    path = folder / "tt_27C_3v0.json"
    os.utime(path, (1e9, 1e9))
    with pytest.raises(ParameterError, match="tt_27C_3v0.json is stale.*run make model"):
        Channel.at_corner("tt", vdd=3.0, temp=27, directory=str(folder))


def test_file_without_staleness_check(folder):
    path = folder / "tt_27C_3v0.json"
    os.utime(path, (1e9, 1e9))
    assert Channel.from_parameters(str(path)).name == "tt_27C_3v0"


# corners and spike times
@pytest.mark.parametrize("process, vdd, temp", [
    ("nokit", 3.0, 27), ("tt", 2.4, 27), ("tt", 3.7, 27), ("tt", 3.0, -1), ("tt", 3.0, 71),
    ("tt", math.nan, 27)])
def test_point_outside_the_model_fails(folder, process, vdd, temp):
    with pytest.raises(ValueError, match="process|outside"):
        Channel.at_corner(process, vdd=vdd, temp=temp, directory=str(folder))


def test_process_in_a_set_is_checked():
    with pytest.raises(ParameterError, match="process is 'nokit'"):
        Channel.from_parameters(dict(typical(), process="nokit"))


@pytest.mark.parametrize("spikes", [[2e-3, 1e-3], [[1e-3, 2e-3]], 1e-3, [1e-3, math.nan], "1e-3"])
def test_bad_spike_times_fail(spikes):
    channel = Channel.from_parameters(typical())
    with pytest.raises((ValueError, TypeError)):
        channel.respond(spikes)


# interpolation
def scaled(parameters, factor):
    parameters = copy.deepcopy(parameters)
    parameters["lowpass"]["cd"] *= factor
    for stage in stages(parameters):
        stage["g"] *= factor**2
        stage["offset"] += factor * 1e-3
    for multiplier in parameters["multipliers"]:
        multiplier["gain"] *= factor
    parameters["summing"]["gs"] *= factor
    parameters["allpass2"]["noise"]["flicker"] *= factor
    return parameters


def numbers(tree, path=()):
    if isinstance(tree, dict):
        for key, value in tree.items():
            yield from numbers(value, path + (key,))
    elif isinstance(tree, list):
        for index, value in enumerate(tree):
            yield from numbers(value, path + (index,))
    else:
        yield path, tree


def assert_mean(channel, sets):
    for section in ("lowpass", "allpass1", "allpass2", "multipliers", "summing"):
        expected = dict(numbers(sets[0][section]))
        others = [dict(numbers(parameters[section])) for parameters in sets[1:]]
        for path, value in numbers(channel.parameters[section]):
            mean = (expected[path] + sum(other[path] for other in others)) / len(sets)
            assert value == pytest.approx(mean, rel=1e-12, abs=1e-30), (section, path)


def test_halfway_in_temperature_is_the_mean(tmp_path):
    sets = [scaled(typical(), 1.0), scaled(typical(), 1.3)]
    write_set(tmp_path, sets[0], 0.0, 3.0)
    write_set(tmp_path, sets[1], 27.0, 3.0)
    channel = Channel.at_corner("tt", vdd=3.0, temp=13.5, directory=str(tmp_path))
    assert channel.name == "tt_13.5C_3v0"
    assert_mean(channel, sets)


def test_centre_of_four_points_is_their_mean(tmp_path):
    sets = [scaled(typical(), factor) for factor in (1.0, 1.1, 1.2, 1.4)]
    points = [(27.0, 3.0), (27.0, 3.6), (70.0, 3.0), (70.0, 3.6)]
    for parameters, (temp, vdd) in zip(sets, points):
        write_set(tmp_path, parameters, temp, vdd)
    channel = Channel.at_corner("tt", vdd=3.3, temp=48.5, directory=str(tmp_path))
    assert_mean(channel, sets)


# worst pick
def test_worst_of_two_channels_in_both_orders():
    slow = typical()
    slow["lowpass"]["cd"] *= 1.08
    slow.update(process="ss", temp=0.0, vdd=2.5)
    fast = dict(typical(), process="ff", temp=70.0, vdd=3.6)
    channels = [Channel.from_parameters(slow), Channel.from_parameters(fast)]

    def error(channel):
        return abs(channel.pole_hz() - 100)

    first = worst(channels, error)
    second = worst(channels[::-1], error)
    assert first[0] is second[0] is channels[0]
    assert first[1] == second[1] == pytest.approx(100 - 100 / 1.08, rel=1e-4)
    assert worst(channels, error, larger_is_worse=False)[0] is channels[1]
    assert worst(channels[::-1], error, larger_is_worse=False)[0] is channels[1]


def test_worst_refuses_a_nan_figure():
    channel = Channel.from_parameters(typical())
    with pytest.raises(ValueError, match="figure is nan"):
        worst([channel], lambda _: math.nan)



def test_nonlinear_lowpass_follows_its_equation():
    """L0 for a large 50 Hz sine against Cd dL0/dt = f1(vin) - f2(L0) integrated by solve_ivp, so a
    frozen update that stops following the tanh stages shows."""
    from scipy import integrate

    channel = Channel.from_parameters(quiet(typical()))
    lowpass = channel.lowpass
    time = 10e-6 * np.arange(8001)
    vin = 0.08 * np.sin(2 * math.pi * 50 * time)
    model = channel.respond_input(time, vin, noise=False).l0

    def slope(t, v):
        drive = 0.08 * np.sin(2 * math.pi * 50 * t)
        return (lowpass.gm1.current(drive) - lowpass.gm2.current(v)) / lowpass.cd

    start = model[:1]
    exact = integrate.solve_ivp(slope, (0, time[-1]), start, t_eval=time, rtol=1e-10, atol=1e-12).y[0]
    assert measure.nrmse(model, exact) < 0.1
    linear = Channel.from_parameters(quiet(ideal(typical()))).respond_input(time, vin, noise=False).l0
    assert measure.nrmse(linear, exact) > 1.0
