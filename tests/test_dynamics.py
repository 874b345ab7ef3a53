import numpy as np
import pytest

from kazrc import dynamics, loop, model, modulator

VDD = 1.8


# COMPARISON

def test_known_pair_gives_its_worst_difference():
    time = np.arange(128)
    transistors = 0.3 * np.sin(2 * np.pi * time / 41)
    model_wave = transistors.copy()
    model_wave[17] += 0.012
    model_wave[90] -= 0.02
    assert dynamics.worst_difference(model_wave, transistors) == pytest.approx(4.0)
    assert dynamics.worst_difference(model_wave, transistors, full_scale=1.0) == pytest.approx(2.0)


def test_swapped_sign_and_one_cycle_shift_are_caught():
    time = np.arange(129)
    wave = 0.3 * np.sin(2 * np.pi * time / 41)
    assert dynamics.worst_difference(-wave[:128], wave[:128]) > 110.0
    assert dynamics.worst_difference(wave[1:], wave[:128]) > 8.0


@pytest.mark.parametrize("model_wave, transistors", [
    (np.zeros(128), np.zeros(127)),
    (np.zeros(0), np.zeros(0)),
    (np.zeros((2, 64)), np.zeros((2, 64))),
    (np.full(128, np.nan), np.zeros(128)),
    (np.zeros(128), np.r_[np.zeros(127), np.inf]),
])
def test_missing_or_garbled_samples_fail(model_wave, transistors):
    with pytest.raises(ValueError):
        dynamics.worst_difference(model_wave, transistors)


# CODE SEQUENCE AND CODE

def test_code_sequence_is_seeded_and_in_range():
    counts = dynamics.code_sequence()
    assert counts.size == dynamics.CYCLES
    assert np.array_equal(counts, dynamics.code_sequence())
    assert not np.array_equal(counts, dynamics.code_sequence(seed=dynamics.SEED + 1))
    assert counts.min() >= 0 and counts.max() <= 7
    assert np.all(np.bincount(counts, minlength=8) > 0)


def test_nearest_code_is_the_design_rc():
    design = loop.design_elements()
    parameters = {"rin": design.rin, "c1": [design.c1 * (0.8 + 0.03 * code) for code in range(16)]}
    assert dynamics.nearest_code(parameters) == 7
    parameters["rin"] = design.rin * 1.1
    assert dynamics.nearest_code(parameters) == 4


# TRANSISTOR SAMPLES

def pwl_points(text):
    numbers = [float(word) for word in text.split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_latch_data_follow_the_counts_after_each_edge():
    counts = np.array([7, 4, 3, 0, 5])
    for unit in range(7):
        times, volts = pwl_points(dynamics.data_pwl(counts, unit, VDD))
        for k, count in enumerate(counts):
            edge = dynamics.edge_time(dynamics.RELEASE_EDGE + 1 + k)
            assert np.interp(edge + 0.5 * dynamics.TS, times, volts) == (VDD if count > unit else 0.0)
        assert np.interp(dynamics.edge_time(dynamics.RELEASE_EDGE + 0.5), times, volts) == 0.0


def deck_record(counts, lag=0.2e-9, delay=6.7e-9, stop=dynamics.STOP):
    """Waveforms as the deck writes them: clkq edges behind the source, v1 and v2 known
    functions of time, and each unit switching `delay` after the edge of its decision."""
    time = np.arange(0.0, stop, 0.05e-9)
    phase = ((time - dynamics.FIRST_EDGE - lag) % dynamics.TS) / dynamics.TS
    wave = {"clkq": np.where(phase < 0.5, VDD, 0.0)}
    v1 = 0.2 * np.sin(2 * np.pi * 1e6 * time)
    v2 = 0.4 * np.cos(2 * np.pi * 1.5e6 * time)
    wave.update(v1p=0.9 + v1 / 2, v1n=0.9 - v1 / 2, v2p=0.9 + v2 / 2, v2n=0.9 - v2 / 2)
    switches = dynamics.edge_time(dynamics.RELEASE_EDGE + 1 + np.arange(len(counts))) + lag + delay
    for unit in range(7):
        high = np.zeros(time.size, dtype=bool)
        for switch, count in zip(switches, counts):
            high[time >= switch] = count > unit
        wave[f"u{unit}"] = np.where(high, 0.5, -0.5)
    return time, wave, v1, v2


def test_samples_are_read_at_the_clkq_edges():
    counts = dynamics.code_sequence()
    time, wave, v1, v2 = deck_record(counts)
    samples = dynamics.read_samples(time, wave, VDD)
    edges = dynamics.edge_time(dynamics.RELEASE_EDGE + 1 + np.arange(dynamics.CYCLES)) + 0.2e-9
    assert np.allclose(samples.edges, edges, atol=30e-12)
    assert np.allclose(samples.v1, np.interp(edges, time, v1), atol=1e-4)
    assert np.allclose(samples.v2, np.interp(edges, time, v2), atol=1e-4)
    assert np.array_equal(samples.counts, counts)


def test_short_run_or_missing_clock_fails():
    counts = dynamics.code_sequence()
    time, wave, _, _ = deck_record(counts, stop=dynamics.STOP - 3 * dynamics.TS)
    with pytest.raises(ValueError):
        dynamics.read_samples(time, wave, VDD)
    time, wave, _, _ = deck_record(counts)
    wave["clkq"] = np.zeros(time.size)
    with pytest.raises(ValueError):
        dynamics.read_samples(time, wave, VDD)


# MODEL, LOOP BROKEN AT THE FLASH

def near_ideal():
    params = model.nominal_params()
    params["a0"] = [1e7, 1e7]
    params["gbw"] = [2e12, 2e12]
    return params


def sampled_states(params, counts, code):
    """v1 and v2 at each sampling edge from the exact sampled loop of kazrc/modulator.py,
    with the deck's lead cycle at -FS and the tone from the next edge."""
    alpha1, alpha2 = model.alphas(params, code)
    design = loop.LoopModel.from_elements(loop.design_elements()).scaled(alpha1, alpha2)
    gain = params["rin"] / (params["rin"] + model.RSOURCE)
    # nominal_params gives equal rise and fall delays, which the sampled loop takes as one
    assert params["delay_rise"] == params["delay_fall"]
    lead = modulator.sampled_system(design, params["delay_rise"] / params["ts"], 0.0)
    f, g, h, _ = modulator.sampled_system(design, params["delay_rise"] / params["ts"],
                                          2.0 * np.pi * dynamics.FREQUENCY * params["ts"])
    state = np.array([0.0, 0.0, -1.0, dynamics.LEAD_LEVEL / model.FULL_SCALE * gain, 0.0])
    state = lead[0] @ state + lead[1] * -1.0
    state[3:5] = 0.0, dynamics.AMPLITUDE / model.FULL_SCALE * gain
    x1, y = [], []
    for count in counts:
        x1.append(state[0])
        y.append(h @ state)
        state = f @ state + g * (2.0 * count - 7.0) / 7.0
    return model.FULL_SCALE * np.array(x1), model.FULL_SCALE * np.array(y)


def test_open_loop_model_is_the_sampled_loop(tmp_path):
    params = near_ideal()
    counts = dynamics.code_sequence()
    v1, v2 = dynamics.run_model(params, counts, 7, tmp_path)
    expected_v1, expected_v2 = sampled_states(params, counts, 7)
    assert dynamics.worst_difference(v1, expected_v1) < 0.01
    assert dynamics.worst_difference(v2, expected_v2) < 0.02


def test_quarter_cycle_of_delay_is_seen(tmp_path):
    params = near_ideal()
    counts = dynamics.code_sequence()
    v1, v2 = dynamics.run_model(params, counts, 7, tmp_path / "true")
    late = dict(params, delay_rise=params["delay_rise"] + params["ts"] / 4,
                delay_fall=params["delay_fall"] + params["ts"] / 4)
    v1_late, v2_late = dynamics.run_model(late, counts, 7, tmp_path / "late")
    assert dynamics.worst_difference(v1_late, v1) > 10.0
    assert dynamics.worst_difference(v2_late, v2) > 50.0


def test_bad_counts_fail(tmp_path):
    with pytest.raises(ValueError):
        dynamics.run_model(near_ideal(), [3, 8, 2], 7, tmp_path)
    with pytest.raises(ValueError):
        dynamics.run_model(near_ideal(), [], 7, tmp_path)
