import math

import numpy as np
import pytest

from lagwell import characterise as ch
from lagwell import raw, trim

FREQ = np.logspace(0, 7, 71)
NOISE_FREQ = np.logspace(0, 3, 31)


def omega(freq=FREQ):
    return 2j * math.pi * freq


# node admittance

def test_admittance_recovers_g_and_c():
    g, c = ch.fit_admittance(FREQ, 8.26e-9 + omega() * 13.1e-12, ch.ABOVE["integrating"])
    assert g == pytest.approx(8.26e-9, rel=1e-6)
    assert c == pytest.approx(13.1e-12, rel=1e-6)


def test_admittance_of_a_wide_band_node():
    g, c = ch.fit_admittance(FREQ, 311e-9 + omega() * 0.7e-12, ch.ABOVE["wide"])
    assert g == pytest.approx(311e-9, rel=1e-6)
    assert c == pytest.approx(0.7e-12, rel=1e-6)


def test_admittance_of_the_wrong_sign_fails():
    with pytest.raises(ch.FitError, match="positive"):
        ch.fit_admittance(FREQ, -(8.26e-9 + omega() * 13.1e-12), ch.ABOVE["integrating"])


def test_admittance_with_a_second_pole_fails():
    # a series resistance that halves Y at 1 kHz is no g + j omega C
    y = 1 / (1 / (8.26e-9 + omega() * 13.1e-12) + 1 / 8.2e-8)
    with pytest.raises(ch.FitError):
        ch.fit_admittance(FREQ, y, ch.ABOVE["integrating"])


def test_admittance_needs_its_bands():
    with pytest.raises(ch.FitError, match="fewer than 4"):
        ch.fit_admittance(FREQ[:20], 8.26e-9 + omega(FREQ[:20]) * 13.1e-12, ch.ABOVE["integrating"])
    y = 8.26e-9 + omega() * 13.1e-12
    y[3] = np.nan
    with pytest.raises(ch.FitError, match="non-finite"):
        ch.fit_admittance(FREQ, y, ch.ABOVE["integrating"])


def test_transconductance_must_be_flat_real_and_positive():
    assert ch.fit_transconductance(FREQ, np.full(FREQ.size, 16.5e-9 + 0j)) == pytest.approx(16.5e-9)
    with pytest.raises(ch.FitError):
        ch.fit_transconductance(FREQ, 16.5e-9 / (1 + 1j * FREQ / 3.0))
    with pytest.raises(ch.FitError, match="positive"):
        ch.fit_transconductance(FREQ, np.full(FREQ.size, -16.5e-9 + 0j))


# stage sweeps

def tanh_curve(v, g, limit, offset):
    return g * limit * np.tanh((v - offset) / limit)


def test_tanh_recovers_a_stage():
    v = np.arange(-0.1, 0.10001, 0.0025)
    g, limit, offset = ch.fit_tanh(v, tanh_curve(v, 8.4e-9, 0.142, -1.5e-3))
    assert g == pytest.approx(8.4e-9, rel=1e-4)
    assert limit == pytest.approx(0.142, rel=1e-4)
    assert offset == pytest.approx(-1.5e-3, abs=1e-6)


def test_tanh_of_an_inverted_stage_fails():
    v = np.arange(-0.1, 0.10001, 0.0025)
    with pytest.raises(ch.FitError, match="rise"):
        ch.fit_tanh(v, -tanh_curve(v, 8.4e-9, 0.142, 0.0))


def test_tanh_of_a_step_fails():
    v = np.arange(-0.1, 0.10001, 0.0025)
    with pytest.raises(ch.FitError, match="residual"):
        ch.fit_tanh(v, 1e-9 * np.sign(v) + 1e-9 * v)


def test_tanh_of_garbled_data_fails():
    v = np.arange(-0.1, 0.10001, 0.0025)
    i = tanh_curve(v, 8.4e-9, 0.142, 0.0)
    i[5] = np.inf
    with pytest.raises(ch.FitError):
        ch.fit_tanh(v, i)
    with pytest.raises(ch.FitError):
        ch.fit_tanh(v[:4], i[:4])


# noise

def test_noise_recovers_white_and_flicker():
    white, flicker = ch.fit_noise(NOISE_FREQ, 5.6e-28 + 3.1e-27 / NOISE_FREQ)
    assert white == pytest.approx(5.6e-28, rel=1e-6)
    assert flicker == pytest.approx(3.1e-27, rel=1e-6)


def test_noise_of_another_slope_fails():
    with pytest.raises(ch.FitError, match="misses"):
        ch.fit_noise(NOISE_FREQ, 1e-24 / NOISE_FREQ**2)


def test_noise_that_is_not_positive_fails():
    density = 5.6e-28 + 3.1e-27 / NOISE_FREQ
    density[10] = -1e-30
    with pytest.raises(ch.FitError, match="positive"):
        ch.fit_noise(NOISE_FREQ, density)


def test_own_noise_takes_off_what_the_node_before_brings():
    # node a drives node b through a transimpedance of 3 + 4j, b's own is 1 / 2
    own = {"a": np.full(3, 2e-27), "b": np.full(3, 5e-27)}
    transfer = {"a": {"a": np.full(3, 1e8 + 0j)},
                "b": {"a": np.full(3, 3e8 + 4e8j), "b": np.full(3, 2e8 + 0j)}}
    voltage = {"a": 1e16 * own["a"], "b": 25e16 * own["a"] + 4e16 * own["b"]}
    found = ch.own_noise(voltage, transfer)
    assert found["a"] == pytest.approx(own["a"])
    assert found["b"] == pytest.approx(own["b"])

    voltage["b"] = 20e16 * own["a"]
    with pytest.raises(ch.FitError, match="less than its inputs"):
        ch.own_noise(voltage, transfer)


# multipliers

def multiplier_grid():
    l, w = np.meshgrid(ch.L_LEVELS, ch.W_LEVELS)
    return l.ravel(), w.ravel()


def product(l, w, gain, l_limit, l_offset, w_limit):
    return gain * l_limit * np.tanh((l - l_offset) / l_limit) * w_limit * np.tanh(w / w_limit)


def test_multiplier_recovers_its_form():
    l, w = multiplier_grid()
    for gain in (8.7e-7, -8.7e-7):
        found = ch.fit_multiplier(l, w, product(l, w, gain, 0.093, 2e-3, 0.25))
        assert found == pytest.approx((gain, 0.093, 2e-3, 0.25), rel=1e-4, abs=1e-7)


def test_multiplier_of_garbled_data_fails():
    l, w = multiplier_grid()
    with pytest.raises(ch.FitError, match="no product"):
        ch.fit_multiplier(l, w, np.zeros_like(l))
    with pytest.raises(ch.FitError, match="residual"):
        ch.fit_multiplier(l, w, 1e-8 * np.sign(l) * (w > 0))
    with pytest.raises(ch.FitError):
        ch.fit_multiplier(l, w[:-1], product(l, w, 8.7e-7, 0.093, 0.0, 0.25))


# the whole parameter set from a channel of known stages

KNOWN = {
    "g1": 8.25e-9, "g2": 8.26e-9, "cd": 13.1e-12,
    "ap": [dict(g1=16.5e-9, g2=8.26e-9, cd=12.97e-12, g3=310e-9, g4=311e-9, g5=309e-9, co=0.70e-12),
           dict(g1=16.6e-9, g2=8.28e-9, cd=12.76e-12, g3=312e-9, g4=311e-9, g5=308e-9, co=0.36e-12)],
    "gs": 165e-9, "cs": 0.297e-12,
}
OWN = {"l0": (5.6e-28, 3.1e-27), "core1": (8.3e-28, 4.7e-27), "l1": (3.2e-26, 3.9e-24),
       "core2": (8.4e-28, 4.8e-27), "l2": (3.1e-26, 4.0e-24)}


def chain(s, drive):
    """Node voltages of the linear chain for one drive: the input at 1 V, or 1 A into a node."""
    inject = {node: (1.0 if node == drive else 0.0) for node in ch.NODES}
    vin = 1.0 if drive == "in" else 0.0
    v = {"l0": (KNOWN["g1"] * vin + inject["l0"]) / (KNOWN["g2"] + s * KNOWN["cd"])}
    for section, (source, core, out) in zip(KNOWN["ap"], (("l0", "core1", "l1"), ("l1", "core2", "l2"))):
        v[core] = (section["g1"] * v[source] + inject[core]) / (section["g2"] + s * section["cd"])
        current = section["g3"] * v[core] - section["g5"] * v[source] + inject[out]
        v[out] = current / (section["g4"] + s * section["co"])
    v["out"] = inject["out"] / (KNOWN["gs"] + s * KNOWN["cs"])
    v["vin"] = vin + 0 * s
    return v


def synthetic_runs():
    s = omega()
    admittance = {"frequency": FREQ}
    for drive in ("in",) + ch.NODES:
        for node, value in chain(s, drive).items():
            admittance[f"{node}_by_{drive}"] = value
    index = [int(np.argmin(np.abs(FREQ - f))) for f in NOISE_FREQ]
    noise = {"frequency": FREQ[index]}
    for node in ch.NOISY:
        noise[f"s_{node}"] = sum(np.abs(admittance[f"{node}_by_{source}"][index]) ** 2
                                 * (OWN[source][0] + OWN[source][1] / FREQ[index])
                                 for source in ch.NOISY)
    v = np.arange(-0.1, 0.10001, 0.0025)
    stages = {"v": v, "gm": tanh_curve(v, 8.45e-9, 0.142, 1e-4),
              "gm_feedback": tanh_curve(v, 8.45e-9, 0.143, 2e-4),
              "gm_output": tanh_curve(v, 315e-9, 0.172, -3e-4)}
    l, w = multiplier_grid()
    multipliers = [(l, w, product(l, w, 8.7e-7, 0.093, 1e-3, 0.25) / KNOWN["gs"]) for _ in range(3)]
    return admittance, noise, stages, multipliers


def test_parameters_of_a_known_channel():
    result, agreement = ch.parameters(*synthetic_runs())
    lowpass = result["lowpass"]
    assert lowpass["stages"]["gm1"]["g"] == pytest.approx(KNOWN["g1"], rel=1e-6)
    assert lowpass["stages"]["gm2"]["g"] == pytest.approx(KNOWN["g2"], rel=1e-6)
    assert lowpass["cd"] == pytest.approx(KNOWN["cd"], rel=1e-6)
    assert lowpass["stages"]["gm2"]["offset"] == pytest.approx(-2e-4, rel=1e-3)
    for name, known in zip(("allpass1", "allpass2"), KNOWN["ap"]):
        section = result[name]
        for stage in ("g1", "g2", "g3", "g4", "g5"):
            found = section["stages"]["gm" + stage[1]]["g"]
            assert found == pytest.approx(known[stage], rel=1e-6), (name, stage)
        assert section["cd"] == pytest.approx(known["cd"], rel=1e-6)
        assert section["co"] == pytest.approx(known["co"], rel=1e-6)
        assert section["stages"]["gm3"]["offset"] == pytest.approx(-3e-4, rel=1e-3)
        assert section["stages"]["gm5"]["offset"] == pytest.approx(3e-4, rel=1e-3)
    sections = (("lowpass", "l0", None), ("allpass1", "core1", "l1"), ("allpass2", "core2", "l2"))
    for section, core, out in sections:
        found = result[section]["noise"]
        assert (found["white"], found["flicker"]) == pytest.approx(OWN[core], rel=1e-4)
        if out:
            found = result[section]["output_noise"]
            assert (found["white"], found["flicker"]) == pytest.approx(OWN[out], rel=1e-4)
    assert result["summing"] == pytest.approx({"gs": KNOWN["gs"], "cs": KNOWN["cs"]}, rel=1e-6)
    assert result["multipliers"][2]["gain"] == pytest.approx(8.7e-7, rel=1e-4)
    assert ("allpass1 gm1", pytest.approx(16.5e-9), pytest.approx(2 * 8.45e-9)) in agreement


def test_parameters_catch_a_swapped_output_stage(monkeypatch):
    # gm5 adding to the output instead of taking away
    monkeypatch.setitem(KNOWN["ap"][0], "g5", -309e-9)
    with pytest.raises(ch.FitError, match="must be positive"):
        ch.parameters(*synthetic_runs())


def test_parameters_of_a_missing_vector_fail():
    admittance, noise, stages, multipliers = synthetic_runs()
    del admittance["l1_by_core1"]
    with pytest.raises(KeyError):
        ch.parameters(admittance, noise, stages, multipliers)


# decks

def test_probes_follow_the_flat_core():
    schematic = ".subckt lagwell_core a b\nxap1 a b lagwell_ap\n.ends lagwell_core\n"
    flat = ".subckt lagwell_core a b\nX1 a b c d sg13_hv_pmos\n.ends lagwell_core\n"
    assert ch.probes(schematic)["core1"] == ("xdut.xcore.xap1.corep", "xdut.xcore.xap1.coren")
    assert ch.probes(flat)["core1"] == ("xdut.xcore.xap1_corep", "xdut.xcore.xap1_coren")


def test_sweep_plan_ramps_in_and_samples_each_grid_point_once():
    plan, slots, sweeps = ch.sweep_plan()
    grid = len(ch.L_LEVELS) * len(ch.W_LEVELS)
    for k in range(3):
        levels = sweeps[f"multiplier{k}"]
        sampled = set(zip(levels[f"vl{k}"], levels[f"vw{k}"]))
        assert len(sampled) == grid
        assert list(np.array(plan[f"vl{k}"])[slots[f"multiplier{k}"]]) == levels[f"vl{k}"]
        first = slots[f"multiplier{k}"][0] - ch.RAMP
        steps = np.abs(np.diff([0.0] + plan[f"vl{k}"][first:slots[f"multiplier{k}"][-1] + 1]))
        assert steps.max() <= 0.035
        others = [name for name in plan if not name.endswith(str(k))]
        assert all(plan[name][slot] == 0 for name in others for slot in slots[f"multiplier{k}"])


def test_point_names_follow_the_interface():
    assert ch.corner_name("ss", 0, 2.5) == "ss_0C_2v5"
    assert ch.corner_name("tt", 27, 3.0) == "tt_27C_3v0"
    assert ch.corner_name("ff", 70, 3.6) == "ff_70C_3v6"


def test_injection_reads_the_admittance(ngspice_case):
    """A differential current into p and out of n, as the admittance deck injects it, on a floating
    13 pF with 60.5 Mohm from each side to ground: Y = 1/(2 R) + j omega C."""
    folder = ngspice_case("injection_ac.sp")
    vectors = raw.read_raw(folder / "injection_ac.raw")
    g, c = ch.fit_admittance(raw.vector(vectors, "frequency"), 1 / raw.vector(vectors, "vd"),
                             ch.ABOVE["integrating"])
    assert g == pytest.approx(1 / (2 * 60.5e6), rel=1e-3)
    assert c == pytest.approx(13e-12, rel=1e-3)


# trim search

def test_trim_search_picks_the_nearer_code(monkeypatch):
    calls = []

    def pole(env, code, temp, vdd, tag):
        calls.append((code, temp, vdd))
        return 118.0 / 1.02**code

    monkeypatch.setattr(trim, "l0_pole", pole)
    code, poles = trim.search({})
    assert code == 8
    assert set(poles) == {16, 8, 9}
    assert all(temp == 27 and vdd == 3.0 for _, temp, vdd in calls)


def test_trim_search_stops_at_the_end_of_the_string(monkeypatch):
    monkeypatch.setattr(trim, "l0_pole", lambda env, code, temp, vdd, tag: 200.0 / 1.02**code)
    assert trim.search({})[0] == 31
