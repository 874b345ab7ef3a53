from pathlib import Path

import numpy as np
import pytest

from kazrc import blocks

VDD = 1.8
TS = blocks.TS
EDGE = blocks.FIRST_EDGE


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# PRINTED VALUES

def test_printed_values_are_read_by_name(tmp_path):
    path = write(tmp_path, "op.txt", "v(vrefp) = 1.1476253549e+00\ni(VA1P0) = -3.5e-06\n")
    assert blocks.read_print(path) == {"v(vrefp)": pytest.approx(1.1476253549), "i(va1p0)": -3.5e-6}


@pytest.mark.parametrize("text", ["", "v(a) 1.0\n", "v(a) = abc\n", "v(a) = nan\n", " = 1.0\n"])
def test_garbled_printed_values_raise(tmp_path, text):
    with pytest.raises(ValueError):
        blocks.read_print(write(tmp_path, "op.txt", text))


# RESISTORS AND DAC WEIGHTS

def port_states(r_p, r_n, drive=0.05, summing=0.9):
    """Two states of a driven pair of ports into virtual grounds, as the dc deck prints them."""
    states = []
    for sign in (1, -1):
        vp, vn = summing + sign * drive, summing - sign * drive
        states.append({"v(i1p)": vp, "v(i1n)": vn,
                       "i(vs1p)": -(vp - summing) / r_p, "i(vs1n)": -(vn - summing) / r_n})
    return states


def test_pair_resistance_is_the_harmonic_mean_of_its_sides():
    states = port_states(10e3, 10.2e3)
    assert blocks.slope_resistance(states, "i1p", "vs1p") == pytest.approx(10e3)
    assert blocks.slope_resistance(states, "i1n", "vs1n") == pytest.approx(10.2e3)
    assert blocks.pair_resistance(states, ("i1p", "i1n"), ("vs1p", "vs1n")) == pytest.approx(
        2 / (1 / 10e3 + 1 / 10.2e3))


def test_resistance_with_its_current_sign_swapped_raises():
    states = port_states(10e3, 10e3)
    for state in states:
        state["i(vs1p)"] = -state["i(vs1p)"]
    with pytest.raises(ValueError):
        blocks.slope_resistance(states, "i1p", "vs1p")
    with pytest.raises(ValueError):
        blocks.slope_resistance([states[0], states[0]], "i1n", "vs1n")


def dac_states(columns_p, columns_n, r_high=300.0, r_low=150.0, vrefp=1.15, vrefn=0.65, summing=0.9):
    """Currents of each unit into int1's DAC ports in the dc deck's two states."""
    states = []
    for state in (0, 1):
        values = {"v(vrefp)": vrefp, "v(vrefn)": vrefn}
        for unit, (r_p, r_n) in enumerate(zip(columns_p, columns_n)):
            high = (unit % 2 == 0) == (state == 0)
            if high:
                values[f"i(va1p{unit})"] = (vrefp - summing) / (r_p + r_high)
                values[f"i(va1n{unit})"] = (vrefn - summing) / (r_n + r_low)
            else:
                values[f"i(va1p{unit})"] = (vrefn - summing) / (r_p + r_low)
                values[f"i(va1n{unit})"] = (vrefp - summing) / (r_n + r_high)
        states.append(values)
    return states


def test_unit_weight_is_the_harmonic_mean_of_its_four_paths():
    columns_p = [70e3, 70.5e3, 69e3, 70e3, 71e3, 70e3, 70.2e3]
    columns_n = [70e3, 69.5e3, 70e3, 72e3, 70e3, 70e3, 69.8e3]
    weights = blocks.unit_weights(dac_states(columns_p, columns_n), 1)
    for unit, weight in enumerate(weights):
        paths = [columns_p[unit] + 300, columns_p[unit] + 150, columns_n[unit] + 300, columns_n[unit] + 150]
        assert weight == pytest.approx(4 / sum(1 / path for path in paths), rel=1e-9)
    assert weights[3] > weights[2]


def test_unit_weights_with_the_states_swapped_raise():
    states = dac_states([70e3] * 7, [70e3] * 7)
    with pytest.raises(ValueError):
        blocks.unit_weights(states[::-1], 1)
    del states[1]["i(va1n4)"]
    with pytest.raises(ValueError):
        blocks.unit_weights(states, 1)


# THRESHOLDS AND LOOP DELAY

TRUE_THRESHOLDS = [-0.43, -0.27, -0.15, 0.004, 0.14, 0.29, 0.41]


def quantizer_record(levels=TRUE_THRESHOLDS, delay=6.6e-9, cycles=73, ramp=(-0.54, 0.54), ramp_cycles=65,
                     fall=None):
    """A ramp into ideal comparators whose decisions reach the DAC `delay` after each sampling edge,
    or `fall` after it for a unit going low, then a drop of the input back to the bottom."""
    fall = delay if fall is None else fall
    edges = EDGE + TS * np.arange(cycles)
    start, top = 50e-9, 50e-9 + ramp_cycles * TS
    time = np.arange(0.0, edges[-1] + TS, 10e-12)
    vin = np.interp(time, [0, start, top, top + 8.5e-9, top + 9.5e-9],
                    [ramp[0], ramp[0], ramp[1], ramp[1], ramp[0]])
    clock_t, clock_v = [0.0], [0.0]
    for edge in edges:
        clock_t += [edge - 40e-12, edge + 40e-12, edge + TS / 2 - 40e-12, edge + TS / 2 + 40e-12]
        clock_v += [0.0, VDD, VDD, 0.0]
    wave = {"vin": vin, "clkq": np.interp(time, clock_t, clock_v)}
    sampled = np.interp(edges - 0.3e-9, time, vin)
    for unit, level in enumerate(levels):
        decisions = np.where(sampled > level, 0.5, -0.5)
        points_t, points_v = [0.0], [-0.5]
        for edge, value in zip(edges, decisions):
            lag = fall if value < points_v[-1] else delay
            points_t += [edge + lag - 50e-12, edge + lag + 50e-12]
            points_v += [points_v[-1], value]
        wave[f"u{unit}"] = np.interp(time, points_t, points_v)
    return time, wave


def test_thresholds_are_found_within_half_a_ramp_step():
    time, wave = quantizer_record()
    found = blocks.thresholds(time, wave, VDD)
    step = 1.08 / 65
    assert np.all(np.abs(np.array(found) - TRUE_THRESHOLDS) <= 0.5 * step + 1e-4)


def test_loop_delays_are_read_from_the_sampling_edge():
    time, wave = quantizer_record(delay=6.6e-9)
    assert blocks.loop_delays(time, wave, VDD) == pytest.approx((6.6e-9, 6.6e-9), abs=2e-12)
    time, wave = quantizer_record(delay=7.1e-9)
    assert blocks.loop_delays(time, wave, VDD) == pytest.approx((7.1e-9, 7.1e-9), abs=2e-12)


@pytest.mark.parametrize("rise, fall", [(6.70e-9, 6.742e-9), (6.742e-9, 6.70e-9), (6.6e-9, 7.4e-9)])
def test_rise_and_fall_delays_are_told_apart(rise, fall):
    time, wave = quantizer_record(delay=rise, fall=fall)
    assert blocks.loop_delays(time, wave, VDD) == pytest.approx((rise, fall), abs=2e-12)


def test_a_unit_that_never_falls_raises():
    time, wave = quantizer_record()
    wave["u4"] = np.where(time > 800e-9, 0.5, wave["u4"])
    with pytest.raises(ValueError):
        blocks.loop_delays(time, wave, VDD)


def test_comparator_that_answers_both_ways_near_its_threshold():
    time, wave = quantizer_record()
    edges = blocks.sampling_edges(time, wave, VDD)
    sampled = np.interp(edges - blocks.INPUT_LEAD, time, wave["vin"])
    first = int(np.argmax(sampled > TRUE_THRESHOLDS[0]))
    # one low answer after the first high one, as comparator 0 gives at ss_hot
    late = (time > edges[first + 1] + 6.6e-9) & (time < edges[first + 2] + 6.6e-9)
    wave["u0"] = np.where(late, -0.5, wave["u0"])
    found = blocks.thresholds(time, wave, VDD)
    assert found[0] == pytest.approx(0.5 * (sampled[first] + sampled[first + 1]), abs=1e-6)
    # a comparator that keeps answering both ways has no threshold
    late = (time > edges[first + 1] + 6.6e-9) & (time < edges[first + 8] + 6.6e-9)
    wave["u0"] = np.where(late & (np.floor((time - 5e-9) / TS) % 2 == 0), -0.5, wave["u0"])
    with pytest.raises(ValueError):
        blocks.thresholds(time, wave, VDD)


def test_comparator_that_never_turns_on_raises():
    time, wave = quantizer_record(levels=TRUE_THRESHOLDS[:6] + [0.6])
    with pytest.raises(ValueError):
        blocks.thresholds(time, wave, VDD)


def test_dac_changing_before_the_falling_edge_raises():
    time, wave = quantizer_record(delay=2e-9)
    with pytest.raises(ValueError):
        blocks.loop_delays(time, wave, VDD)
    time, wave = quantizer_record(fall=2e-9)
    with pytest.raises(ValueError):
        blocks.loop_delays(time, wave, VDD)


def test_descending_thresholds_raise():
    time, wave = quantizer_record()
    wave["u2"], wave["u3"] = wave["u3"], wave["u2"]
    with pytest.raises(ValueError):
        blocks.thresholds(time, wave, VDD)


# REPLICA AND DETECTOR

def replica_record(taus, vrefp=1.147, lag=0.3e-9):
    """The replica deck's trials: released on the fifth edge of each, read 12 edges later, both
    `lag` after the clock edge."""
    time = np.arange(0.0, EDGE + TS * (1 + 17 * len(taus) + 1), 0.05e-9)
    node = np.zeros_like(time)
    detclk = np.zeros_like(time)
    for trial, tau in enumerate(taus):
        first = 1 + 17 * trial
        release = EDGE + TS * (first + 4) + lag
        read = EDGE + TS * (first + 16) + lag
        hold = EDGE + TS * (first + 17)
        charging = (time >= release) & (time < hold)
        node[charging] = vrefp * (1.0 - np.exp(-(time[charging] - release) / tau))
        detclk[(time >= read) & (time < read + TS / 2)] = VDD
    return time, {"vdd": np.full_like(time, VDD), "vrefp": np.full_like(time, vrefp),
                  "node": node, "detclk": detclk, "det": np.zeros_like(time)}


def test_replica_time_constants_come_back_at_every_code():
    taus = 70e-9 + 4.3e-9 * np.arange(16)
    time, wave = replica_record(taus)
    found = blocks.replica_taus(time, wave, VDD, 1.147)
    assert np.allclose(found, taus, rtol=2e-3)


def test_replica_read_against_the_wrong_reference_is_caught():
    taus = 70e-9 + 4.3e-9 * np.arange(16)
    time, wave = replica_record(taus)
    found = blocks.replica_taus(time, wave, VDD, 2 * 1.147)
    assert np.all(np.array(found) > 2 * taus)
    with pytest.raises(ValueError):
        blocks.replica_taus(time, wave, VDD, 0.9)


def test_replica_with_a_missing_read_raises():
    time, wave = replica_record(70e-9 + 4.3e-9 * np.arange(16))
    wave["detclk"][time > 2e-6] = 0.0
    with pytest.raises(ValueError):
        blocks.replica_taus(time, wave, VDD, 1.147)


def test_replica_that_falls_with_the_code_raises():
    time, wave = replica_record(70e-9 + 4.3e-9 * np.arange(16)[::-1])
    with pytest.raises(ValueError):
        blocks.replica_taus(time, wave, VDD, 1.147)


def test_detector_threshold_lies_between_its_answers(tmp_path):
    text = "* node answer supply\n0.878 1e-5 1.8\n1.012 1.79 1.8\n0.8947 1.79 1.8\n0.8943 2e-5 1.8\n0.889 0 1.8\n"
    assert blocks.detector_threshold(write(tmp_path, "d.txt", text), VDD) == pytest.approx(0.8945)


@pytest.mark.parametrize("text", ["", "0.9 1.8\n0.95 1.8\n", "0.9 abc\n", "0.9\n",
                                  "0.90 1.8\n0.91 0.0\n"])
def test_detector_trials_that_give_no_threshold_raise(tmp_path, text):
    with pytest.raises(ValueError):
        blocks.detector_threshold(write(tmp_path, "d.txt", text), VDD)


# NOISE

def noise_files(tmp_path, white=30e-9, corner=40e3, top=2e6, total=None):
    """A .noise result of density white*sqrt(1 + corner/f) from 1 kHz to `top`."""
    frequency = np.logspace(3, np.log10(top), 67)
    density = white * np.sqrt(1.0 + corner / frequency)
    np.savetxt(tmp_path / "noise_spectrum.txt", np.column_stack([frequency, density]))
    if total is None:
        total = white * np.sqrt(2e6 - 1e3 + corner * np.log(2e6 / 1e3))
    write(tmp_path, "noise.txt", f"inoise_total = {total:.10e}\n")
    return frequency, density


def test_input_noise_keeps_the_band_power(tmp_path):
    noise_files(tmp_path, white=30e-9, corner=0.0)
    assert blocks.input_noise(tmp_path / "noise.txt") == pytest.approx(30e-9, rel=1e-6)
    noise_files(tmp_path, white=30e-9, corner=40e3)
    # the flicker part adds 40e3*ln(2000) of 2e6 Hz to the power, 15%
    assert blocks.input_noise(tmp_path / "noise.txt") == pytest.approx(30e-9 * np.sqrt(1.152), rel=1e-3)


def test_flicker_corner_is_found(tmp_path):
    noise_files(tmp_path, corner=40e3)
    frequency, density = blocks.noise_spectrum(tmp_path / "noise_spectrum.txt")
    # the floor is read at 2 MHz, where flicker still adds 2%
    expected = 40e3 / (blocks.FLICKER_EXCESS * (1.0 + 40e3 / 2e6) - 1.0)
    assert blocks.flicker_corner(frequency, density) == pytest.approx(expected, rel=0.01)
    noise_files(tmp_path, corner=100.0)
    frequency, density = blocks.noise_spectrum(tmp_path / "noise_spectrum.txt")
    assert blocks.flicker_corner(frequency, density) == 1e3


@pytest.mark.parametrize("total", [0.0, -4e-5, float("nan")])
def test_noise_result_that_is_no_noise_raises(tmp_path, total):
    noise_files(tmp_path, total=total)
    with pytest.raises(ValueError):
        blocks.input_noise(tmp_path / "noise.txt")


def test_garbled_noise_files_raise(tmp_path):
    with pytest.raises((ValueError, OSError)):
        blocks.input_noise(tmp_path / "noise.txt")
    write(tmp_path, "noise.txt", "onoise_total = 1e-5\n")
    with pytest.raises(ValueError):
        blocks.input_noise(tmp_path / "noise.txt")
    noise_files(tmp_path, top=1e6)
    with pytest.raises(ValueError):
        blocks.noise_spectrum(tmp_path / "noise_spectrum.txt")
    write(tmp_path, "noise_spectrum.txt", "1e3 2e-8\n1e4 abc\n")
    with pytest.raises(ValueError):
        blocks.noise_spectrum(tmp_path / "noise_spectrum.txt")
    frequency = np.logspace(3, np.log10(2e6), 20)
    rising = 30e-9 * (frequency / 1e3)
    with pytest.raises(ValueError):
        blocks.flicker_corner(frequency, rising)


# THE WHOLE SET

def parameters():
    values = {"ts": TS, "vrefp": 1.147, "vrefn": 0.652, "vcm": 0.9, "rin": 1e4, "rg": 5.7e5,
              "ru1": [7e4] * 7, "c1": list(1.8e-12 + 1.1e-13 * np.arange(16)), "r2": 5.37e3,
              "rz": 5.16e3, "ru2": [7.1e4] * 7, "c2": list(1.8e-12 + 1.1e-13 * np.arange(16)),
              "a0": [260.0, 445.0], "gbw": [4.1e8, 4.6e8], "thresholds": TRUE_THRESHOLDS,
              "delay_rise": 6.7e-9, "delay_fall": 6.72e-9, "tau_rep": list(7e-8 + 4.3e-9 * np.arange(16)),
              "vth": 0.8945, "vnoise": 3.2e-8}
    return values


def test_complete_parameters_pass_and_print_one_line_a_value():
    values = parameters()
    blocks.check(values)
    lines = blocks.lines(values)
    assert "rin = 10000" in lines
    assert "thresholds_0 = -0.43" in lines
    assert "delay_fall = 6.72e-09" in lines
    assert len(lines) == 12 + 2 * 7 + 2 * 16 + 2 * 2 + 7 + 16


@pytest.mark.parametrize("key, value", [("vth", None), ("c1", [1e-12] * 15), ("rin", float("nan")),
                                        ("rz", -5e3)])
def test_incomplete_parameters_raise(key, value):
    values = parameters()
    if value is None:
        del values[key]
    else:
        values[key] = value
    with pytest.raises(ValueError):
        blocks.check(values)


# NOISE BLOCK DECK

def circuit(path):
    """Element lines of a deck, lower case, without comments, title, includes, parameters of the
    supply or the control block, continuation lines joined."""
    lines, control = [], False
    for number, line in enumerate(Path(path).read_text().splitlines()):
        text = line.strip().lower()
        if number == 0 or not text or text.startswith("*"):
            continue
        if text == ".control":
            control = True
        if control:
            if text == ".endc":
                control = False
            continue
        if text.startswith((".lib", ".include", ".param vdd", ".end")):
            continue
        if text.startswith("+"):
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(" ".join(text.split()))
    return lines


def test_noise_block_deck_holds_the_noise_bench_circuit():
    """The model's noise comes from a copy of the noise bench's circuit, which benches cannot
    share; the two must not drift apart."""
    root = Path(blocks.__file__).resolve().parents[1]
    bench = circuit(root / "benches" / "noise.sp")
    copy = circuit(root / "benches" / "blocks" / "noise.sp")
    assert bench and bench == copy
