import json

import numpy as np
import pytest

from kazrc import jitter, loop, model, modulator, sinc


def near_ideal():
    params = model.nominal_params()
    params["a0"] = [1e7, 1e7]
    params["gbw"] = [2e12, 2e12]
    return params


def sampled_run(params, record, amplitude, frequency):
    """v2 at each decision from the exact sampled loop of kazrc/modulator.py, driven by the
    model's own decisions, from the release of the integrators."""
    alpha1, alpha2 = model.alphas(params, record.code)
    loop_model = loop.LoopModel.from_elements(loop.design_elements()).scaled(alpha1, alpha2)
    assert params["delay_rise"] == params["delay_fall"]
    f, g, h, _ = modulator.sampled_system(loop_model, params["delay_rise"] / params["ts"],
                                          2.0 * np.pi * frequency * params["ts"])
    gain = params["rin"] / (params["rin"] + model.RSOURCE)
    state = np.array([0.0, 0.0, -1.0, 0.0, amplitude / model.FULL_SCALE * gain])
    # the DAC holds its power-up code 0 until the first decision
    levels = np.concatenate([[-1.0], record.levels()])
    v2 = []
    for n in range(record.codes.size + 1):
        v2.append(model.FULL_SCALE * (h @ state))
        state = f @ state + g * levels[n]
    return np.array(v2[1:])


# LOOP EQUATIONS

def test_near_ideal_model_is_the_sampled_loop(tmp_path):
    params = near_ideal()
    amplitude, frequency = 0.3536, 1.9e6
    record = model.run(params, [{"cycles": 300, "sine": [amplitude, frequency]}],
                       workdir=tmp_path)
    expected = sampled_run(params, record, amplitude, frequency)
    assert np.max(np.abs(record.v2 - expected)) < 1e-4
    assert np.array_equal(record.codes, np.searchsorted(params["thresholds"], expected))


def test_calibration_at_nominal(tmp_path):
    record = model.run(model.nominal_params(), [{"cycles": 4, "dc": 0.0}], workdir=tmp_path)
    assert record.code == 6
    assert record.cal_cycles == 68
    assert model.alphas(model.nominal_params(), 6) == pytest.approx((1.008, 1.008), abs=1e-3)


def test_forced_code_is_kept(tmp_path):
    record = model.run(model.nominal_params(), [{"cycles": 4, "dc": 0.0}], code=11,
                       workdir=tmp_path)
    assert record.code == 11
    assert record.cal_cycles == 68


def test_nominal_sqnr_near_ideal(tmp_path):
    # ideal 65.0 dB (linear model); time-domain runs read about 1 dB lower, and the op-amps'
    # 50 dB and 300 MHz a little more
    ideal = loop.ideal_sqnr_db(loop.ntf_from_coefficients(loop.DESIGN))
    _, result, _, _ = model.convert_tone(model.nominal_params(), 32768, 0.0, 1, workdir=tmp_path)
    assert ideal - 2.5 < result.sndr_db < ideal + 0.5


# DC TRANSFER

def test_dc_gain_by_hand():
    params = model.nominal_params()
    resonator = 1.0 / (1.0 + params["rin"] / params["rg"])
    source = params["rin"] / (params["rin"] + model.RSOURCE)
    assert resonator == pytest.approx(0.9828, abs=1e-4)
    # op-amp 1's finite gain takes about a third of a percent more
    assert model.dc_gain(params) == pytest.approx(resonator * source * 0.9967, rel=3e-4)
    params["a0"] = [1e9, 1e9]
    assert model.dc_gain(params) == pytest.approx(resonator * source, rel=1e-6)


@pytest.mark.parametrize("volts", [0.15, -0.25])
def test_dc_mean_after_sinc2(tmp_path, volts):
    params = model.nominal_params()
    record = model.run(params, [{"cycles": 4096, "dc": volts}], workdir=tmp_path)
    outputs = sinc.decimate(record.codes[512:])
    expected = model.dc_gain(params) * volts / model.FULL_SCALE
    assert np.mean(outputs) == pytest.approx(expected, abs=5e-4)
    # the resonator's share alone is 1.7%, far outside the tolerance
    assert abs(np.mean(outputs) - volts / model.FULL_SCALE) > 0.02 * abs(volts / model.FULL_SCALE)


# PARAMETERS

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load_params(tmp_path / "none.json")


def test_garbled_parameter_files_fail(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"ts": 1.25e-8, "rin": ')
    with pytest.raises(model.ParameterError):
        model.load_params(path)

    for name, value in (("c1", [2.45e-12] * 15), ("a0", [316.0, float("nan")]),
                        ("rin", -10e3), ("thresholds", [0.1] * 7), ("delay_rise", 20e-9),
                        ("delay_fall", 0.0), ("vnoise", -3e-8), ("ru2", "71k")):
        params = model.nominal_params()
        params[name] = value
        path.write_text(json.dumps(params))
        with pytest.raises(model.ParameterError):
            model.load_params(path)

    params = model.nominal_params()
    del params["vth"]
    with pytest.raises(model.ParameterError):
        model.check_params(params)
    params = model.nominal_params()
    params["cpu_s"] = 1.0
    with pytest.raises(model.ParameterError):
        model.check_params(params)


def test_model_refuses_a_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    model.write_parameter_file(model.nominal_params(), good)
    lines = good.read_text().splitlines()
    cases = {"swapped": [lines[1], lines[0]] + lines[2:],
             "short": lines[:6] + [lines[6].rsplit(" ", 1)[0]] + lines[7:],
             "trailing": lines + ["extra 1.0"],
             "missing": None}
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        if text is not None:
            path.write_text("\n".join(text) + "\n")
        with pytest.raises(RuntimeError):
            model.simulate(path, [{"cycles": 2, "dc": 0.0}], np.zeros(2), None, 1,
                           tmp_path / name, model.BUILD)


def test_unbuilt_model_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.run(model.nominal_params(), [{"cycles": 2, "dc": 0.0}], build_dir=tmp_path)


def test_bad_segments_fail():
    for segments in ([], [{"cycles": 0, "dc": 0.0}], [{"cycles": 4}],
                     [{"cycles": 4, "dc": 0.0, "sine": [0.1, 1e6]}], [{"cycles": 4, "sine": [0.1]}]):
        with pytest.raises(ValueError):
            model.run(model.nominal_params(), segments)


# JITTER

def test_jitter_sequence_is_seeded():
    first = model.jitter_sequence(1000, 5e-12, 7)
    assert np.array_equal(first, model.jitter_sequence(1000, 5e-12, 7))
    assert not np.array_equal(first, model.jitter_sequence(1000, 5e-12, 8))
    assert np.std(first) == pytest.approx(5e-12, rel=0.1)


def test_early_edge_is_a_shorter_delay(tmp_path):
    # A DAC edge that comes dT early on every cycle is, to first order, a loop delay shorter
    # by dT: the charge term must carry that sign.
    params, early = model.nominal_params(), 20e-12
    segments = [{"cycles": 200, "sine": [0.3536, 1.9e6]}]
    jittered = model.run(params, segments, jitter_dt=np.full(200, early), workdir=tmp_path / "a")
    errors = {}
    for sign in (-1.0, 1.0):
        shifted = dict(params, delay_rise=params["delay_rise"] + sign * early,
                       delay_fall=params["delay_fall"] + sign * early)
        record = model.run(shifted, segments, workdir=tmp_path / f"s{sign:+.0f}")
        same = np.flatnonzero(record.codes != jittered.codes)
        stop = same[0] if same.size else 200
        assert stop > 20
        errors[sign] = np.max(np.abs(record.v2[:stop] - jittered.v2[:stop]))
    assert errors[-1.0] < 0.1 * errors[1.0]


def test_doubling_jitter_quadruples_its_noise(tmp_path):
    params = model.nominal_params()
    noise = {}
    for sigma in (0.0, 200e-12, 400e-12):
        _, result, _, _ = model.convert_tone(params, 16384, sigma, 11,
                                             workdir=tmp_path / f"{sigma * 1e12:.0f}")
        noise[sigma] = result.noise_power
    ratio = (noise[400e-12] - noise[0.0]) / (noise[200e-12] - noise[0.0])
    assert 3.0 < ratio < 5.3


def test_jitter_noise_near_the_closed_form(tmp_path):
    # the closed form assumes a white quantization error; the model's reads about 1 dB less
    params = model.nominal_params()
    psi = jitter.psi_eigen(loop.ntf_from_coefficients(loop.DESIGN))
    _, free, frequency, _ = model.convert_tone(params, 16384, 0.0, 5, workdir=tmp_path / "0")
    _, noisy, _, _ = model.convert_tone(params, 16384, 200e-12, 5, workdir=tmp_path / "200")
    expected = jitter.jitter_noise(200e-12, psi, free.amplitude, frequency)
    measured = noisy.noise_power - free.noise_power
    assert 0.5 < measured / expected < 1.1


# RISE AND FALL DELAYS

def test_rise_and_fall_delays_move_their_own_units(tmp_path):
    # A thermometer code moves its units one way at an edge, so a late rise is, to first order,
    # the DAC edge of every rising code coming late. The same record driven by that jitter must
    # follow the split run, and the run with rise and fall swapped must not.
    params, skew = model.nominal_params(), 20e-12
    segments = [{"cycles": 200, "sine": [0.3536, 1.9e6]}]
    middle = params["delay_rise"]
    split = dict(params, delay_rise=middle + skew, delay_fall=middle - skew)
    swapped = dict(params, delay_rise=middle - skew, delay_fall=middle + skew)
    record = model.run(split, segments, workdir=tmp_path / "split")
    steps = np.diff(np.concatenate([[0], record.codes]))
    early = np.where(steps > 0, -skew, np.where(steps < 0, skew, 0.0))
    assert np.count_nonzero(steps > 0) > 20 and np.count_nonzero(steps < 0) > 20
    errors = {}
    for name, other in (("split", split), ("swapped", swapped)):
        reference = model.run(params, segments, jitter_dt=early, workdir=tmp_path / f"{name}_jitter")
        compared = model.run(other, segments, workdir=tmp_path / name)
        differ = np.flatnonzero(compared.codes != reference.codes)
        stop = differ[0] if differ.size else 200
        assert stop > 20
        errors[name] = np.max(np.abs(compared.v2[:stop] - reference.v2[:stop]))
    assert errors["split"] < 0.1 * errors["swapped"]


def test_equal_rise_and_fall_is_one_delay(tmp_path):
    params = model.nominal_params()
    segments = [{"cycles": 100, "sine": [0.3536, 1.9e6]}]
    first = model.run(params, segments, workdir=tmp_path / "a")
    nudged = dict(params, delay_fall=params["delay_fall"] * (1.0 + 1e-12))
    second = model.run(nudged, segments, workdir=tmp_path / "b")
    assert np.array_equal(first.codes, second.codes)
    assert np.max(np.abs(first.v2 - second.v2)) < 1e-9


# INPUT NOISE

def test_noise_sequence_is_seeded():
    first = model.noise_sequence(4000, 7)
    assert np.array_equal(first, model.noise_sequence(4000, 7))
    assert not np.array_equal(first, model.noise_sequence(4000, 8))
    assert np.std(first) == pytest.approx(1.0, rel=0.05)


def test_noisy_parameters_need_a_noise_seed():
    params = dict(model.nominal_params(), vnoise=3e-8)
    with pytest.raises(ValueError):
        model.run(params, [{"cycles": 4, "dc": 0.0}])


def test_input_noise_reaches_the_output_at_its_density(tmp_path):
    # 2 uV/sqrt(Hz) is 2.8 mV rms in 2 MHz, 28 dB over the quantization noise; it reaches the
    # output through the signal transfer, which in band is the DC gain within 0.1 dB
    params = model.nominal_params()
    _, quiet, _, _ = model.convert_tone(params, 16384, 0.0, 21, workdir=tmp_path / "quiet")
    params["vnoise"] = 2e-6
    _, noisy, _, _ = model.convert_tone(params, 16384, 0.0, 21, workdir=tmp_path / "noisy",
                                        noise_seed=22)
    expected = (params["vnoise"] * model.dc_gain(params) / model.FULL_SCALE)**2 * loop.BAND
    assert (noisy.noise_power - quiet.noise_power) / expected == pytest.approx(1.0, abs=0.15)
