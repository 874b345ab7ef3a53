import numpy as np
import pytest

from kazrc import loop, modulator

@pytest.fixture(scope="module")
def target():
    return loop.DESIGN


@pytest.fixture(scope="module")
def model(target):
    return loop.LoopModel.from_coefficients(target)


def test_design_is_the_constrained_optimum(target):
    assert target.realisable()
    ntf = loop.ntf_from_coefficients(target)
    assert ntf.stable()
    assert ntf.out_of_band_gain(16384) == pytest.approx(1.75, abs=5e-3)
    assert loop.ideal_sqnr_db(ntf) == pytest.approx(65.0, abs=0.1)
    best = loop.synthesise()
    assert loop.ideal_sqnr_db(loop.ntf_from_coefficients(best)) == pytest.approx(
        loop.ideal_sqnr_db(ntf), abs=0.1)


def test_resonator_puts_the_zeros_in_band(target):
    zeros = np.roots(loop.ntf_from_coefficients(target).polynomials()[0])
    inband = zeros[np.abs(zeros) > 0.5]
    frequency = np.abs(np.angle(inband)) / (2.0 * np.pi) * loop.FS
    assert len(inband) == 2
    assert np.allclose(frequency, 1.17e6, rtol=0.02)
    assert np.all(np.abs(inband) > 0.99)


def test_resonator_is_worth_its_resistors():
    plain = loop.synthesise(obg=1.75, resonator=False)
    gain = (loop.ideal_sqnr_db(loop.ntf_from_coefficients(loop.DESIGN))
            - loop.ideal_sqnr_db(loop.ntf_from_coefficients(plain)))
    assert 3.0 < gain < 4.5


def test_plan_gain_of_2_5_is_the_better_loop_on_paper():
    k = loop.synthesise(obg=2.5, resonator=False)
    assert loop.ideal_sqnr_db(loop.ntf_from_coefficients(k)) == pytest.approx(66.9, abs=0.1)


def test_unconstrained_target_is_better_but_unrealisable():
    # the earlier target broke k1^2 >= 4*k0*k2
    k = loop.Coefficients(0.76, 1.50, 1.06)
    assert not k.realisable()
    with pytest.raises(loop.UnrealisableLoop):
        loop.elements_from_coefficients(k)


@pytest.mark.parametrize("larger_to", ["c", "a_rho"])
@pytest.mark.parametrize("g", [0.0, 0.0086])
def test_elements_rebuild_coefficients(larger_to, g):
    k = loop.Coefficients(0.74, 1.63, 0.89, g)
    elements = loop.elements_from_coefficients(k, larger_to=larger_to)
    rounded = loop.Elements(rin=elements.rin, c1=elements.c1, c2=elements.c2,
                            r2=round(elements.r2), rz=round(elements.rz),
                            ru2=round(elements.ru2, -1), rg=round(elements.rg, -1))
    rebuilt = rounded.coefficients()
    for got, want in zip((rebuilt.k0, rebuilt.k1, rebuilt.k2, rebuilt.g),
                         (k.k0, k.k1, k.k2, k.g)):
        assert got == pytest.approx(want, rel=1e-3, abs=1e-12)
    assert elements.a == pytest.approx(12.5e-9 / (10e3 * 2.45e-12))


def test_root_assignment_is_as_asked():
    k = loop.Coefficients(0.74, 1.63, 0.89)
    small, large = loop.split_roots(k)
    assert small < large
    by_c = loop.elements_from_coefficients(k, larger_to="c")
    by_a_rho = loop.elements_from_coefficients(k, larger_to="a_rho")
    assert by_c.c == pytest.approx(large)
    assert by_c.a * by_c.rho == pytest.approx(small)
    assert by_a_rho.c == pytest.approx(small)
    assert by_a_rho.ru2 > by_c.ru2
    with pytest.raises(ValueError):
        loop.elements_from_coefficients(k, larger_to="rz")


def test_plan_start_values_reproduced():
    k = loop.Coefficients(0.74, 1.63, 0.89)
    e = loop.elements_from_coefficients(k)
    assert e.r2 == pytest.approx(2.92e3, rel=2e-3)
    assert e.rz == pytest.approx(4.24e3, rel=2e-3)
    assert e.ru2 == pytest.approx(40.1e3, rel=2e-3)


@pytest.mark.parametrize("k", [loop.Coefficients(1.0, 1.0, 1.0),
                               loop.Coefficients(-0.1, 1.6, 0.9),
                               loop.Coefficients(0.74, 1.62, 0.90),
                               loop.Coefficients(0.46, 0.86, 0.40, -0.0086)])
def test_unrealisable_targets_raise(k):
    with pytest.raises(loop.UnrealisableLoop):
        loop.elements_from_coefficients(k)


def test_sampled_ntf_has_double_zero_at_dc_and_delay_pole():
    ntf = loop.ntf_from_coefficients(loop.Coefficients(0.74, 1.63, 0.89))
    num, den = ntf.polynomials()
    assert np.allclose(num, [1.0, -2.0, 1.0, 0.0], atol=1e-12)
    assert ntf.stable()
    assert den.size == 4 and abs(den[3]) > 1e-4
    assert ntf.response(0.0)[0] == pytest.approx(0.0, abs=1e-12)


def test_sampled_loop_matches_hand_pulse_response():
    # single integrator 1/(s Ts) with the pulse delayed by d: 1-d, then 1, 1, ...
    k = loop.Coefficients(0.0, 1.0, 0.0)
    delay = 0.52
    sampled = loop.sample_loop(loop._CanonicalLoop(k), delay)
    state = sampled.g.copy()
    response = []
    for _ in range(5):
        response.append(-sampled.h @ state)
        state = sampled.f @ state
    assert np.allclose(response, [1 - delay, 1, 1, 1, 1])


def test_direct_path_acts_one_cycle_late():
    k = loop.Coefficients(1.0, 0.0, 0.0)
    sampled = loop.sample_loop(loop._CanonicalLoop(k), 0.52)
    assert -sampled.h @ sampled.g == pytest.approx(1.0)
    assert -sampled.h @ sampled.f @ sampled.g == pytest.approx(0.0)


def test_element_and_canonical_forms_agree(target, model):
    a = loop.noise_transfer(loop.sample_loop(model)).impulse(20)
    b = loop.ntf_from_coefficients(target).impulse(20)
    assert np.allclose(a, b, atol=1e-12)


def test_delay_outside_one_cycle_raises(model):
    for delay in (0.0, 1.0, 1.2):
        with pytest.raises(ValueError):
            loop.sample_loop(model, delay)


def test_behavioural_run_matches_fine_steps(model):
    cycles, steps = 60, 400
    amplitude = 0.7
    run = modulator.run(model, [modulator.Corner()], amplitude, cycles,
                        noise_rms=0.0, keep_output=True, seed=5)
    phase = np.random.default_rng(5).uniform(0.0, 2.0 * np.pi, 1)[0]
    omega = 2.0 * np.pi * 1.9e6 * loop.TS

    k0 = model.c * model.rho / model.b
    x1 = x2 = previous = 0.0
    codes = []
    dt = 1.0 / steps
    for n in range(cycles):
        y = x2 + model.rho * x1 - k0 * previous
        code, level = modulator.quantize(np.array([y]))
        codes.append(code[0])
        for j in range(steps):
            t = (j + 0.5) * dt
            v = previous if t < loop.DELAY else level[0]
            u = amplitude * np.sin(omega * (n + t) + phase)
            y_now = x2 + model.rho * x1 - k0 * v
            dx1 = model.a * (u - v - model.gamma * y_now)
            x2 += (model.b * (x1 + 0.5 * dx1 * dt) - model.c * v) * dt
            x1 += dx1 * dt
        previous = level[0]
    assert np.array_equal(codes, run.output[0])


def test_quantizer_levels_and_thresholds():
    y = np.array([-2.0, -6 / 7 - 1e-9, -6 / 7 + 1e-9, -1e-9, 1e-9, 6 / 7 + 1e-9, 2.0])
    codes, levels = modulator.quantize(y)
    assert list(codes) == [0, 0, 1, 3, 4, 7, 7]
    assert np.allclose(levels, (2 * codes - 7) / 7)


def test_sqnr_of_behavioural_run(model):
    from kazrc import spectrum
    run = modulator.run(model, [modulator.Corner()], 10**(-3 / 20), 16384,
                        noise_rms=0.0, keep_output=True)
    sqnr = spectrum.sndr_db(spectrum.levels_from_codes(run.output[0]), 1.9e6)
    assert 63.0 < sqnr < 67.0


# BOX
# Calibrated at one temperature end and run at the other with the code frozen, the
# resistors move 9.4% (alpha 0.91 or 1.09), and the calibration's own error adds up to
# 6.2%: 0.85 to 1.16. Both integrators follow one code and one resistor type, so they move
# together. The box reaches 0.80 for the op-amps' bandwidth and 0.65 Ts for their lag, in
# every mode, and alpha 1.20 with both together as a margin.
BOX_ALPHAS = (0.80, 0.85, 0.90, 1.0, 1.10, 1.16, 1.20)


@pytest.fixture(scope="module")
def box(model):
    corners = (modulator.box_corners(alphas=BOX_ALPHAS[:-1], delays=(0.47, 0.52, 0.60, 0.65))
               + [modulator.Corner(1.2, 1.2, d) for d in (0.47, 0.52, 0.60)])
    return modulator.box_check(model, corners, cycles=65536)


def test_box_corners_cover_modes_and_delays(box):
    labels = {(c.alpha1, c.alpha2, c.delay) for c in box.corners}
    assert (0.85, 0.85, 0.47) in labels and (1.16, 1.16, 0.65) in labels
    assert (0.8, 1.0, 0.6) in labels and (1.0, 1.16, 0.47) in labels
    assert (1.16, 1.0, 0.65) in labels and (1.2, 1.2, 0.6) in labels
    assert len(box.corners) == 64 + 3


def test_box_holds_the_release(box):
    release = [j for j, label in enumerate(box.amplitudes) if label[2] == "release"]
    assert len(release) == 2
    assert np.all(box.recovery[:, release] <= modulator.RECOVERY_CYCLES)


def test_box_holds_several_tones_and_phases():
    assert len(modulator.TONES) >= 5 and modulator.PHASES >= 3
    assert min(modulator.TONES) <= 0.2e6 and max(modulator.TONES) >= 2.0e6


def test_box_recovers_from_full_scale(box):
    assert box.recovers().all(), box.failures()


def test_box_converts_without_overload(box):
    assert box.converts().all(), box.failures()


def test_plan_loop_overloads_in_the_box():
    hot = loop.LoopModel.from_coefficients(loop.synthesise(obg=2.5, resonator=False))
    result = modulator.box_check(hot, [modulator.Corner(1.1, 1.1, 0.6)], cycles=16384)
    assert not result.converts().all()


def test_first_cut_loop_overloads_when_run_cold():
    # out-of-band gain 2.05 without the resonator, calibrated hot and run cold
    first_cut = loop.LoopModel.from_coefficients(loop.synthesise(obg=2.05, resonator=False))
    result = modulator.box_check(first_cut, [modulator.Corner(1.16, 1.16, 0.6)], cycles=16384)
    assert not result.converts().all()


def test_overload_count_sees_a_hot_loop(model):
    hot = modulator.run(model, [modulator.Corner(1.6, 1.6, 0.6)], 10**(-3 / 20), 4096)
    cool = modulator.run(model, [modulator.Corner(1.0, 1.0, 0.52)], 10**(-1 / 2), 4096)
    assert hot.overloads[0] > 10 * max(cool.overloads[0], 1)


def _box_result(recovery, peaks):
    count = len(recovery)
    return modulator.BoxResult([modulator.Corner()] * count, np.zeros(count, dtype=int),
                               np.zeros(count), np.array(recovery), np.array(peaks),
                               (), 1024)


def test_recovery_limit_is_held_per_corner():
    slow, quick = [3, modulator.RECOVERY_CYCLES + 1], [3, modulator.RECOVERY_CYCLES]
    bounded = [[1.0, 1.0], [1.0, 1.0]]
    assert list(_box_result([slow, quick], bounded).recovers()) == [False, True]
    assert list(_box_result([quick, slow], bounded).recovers()) == [True, False]
    assert list(_box_result([quick, quick], [[1.0, 1e3], [1.0, 1.0]]).recovers()) == [False, True]


def test_run_outside_its_envelope_never_settles(model):
    corners = [modulator.Corner(), modulator.Corner()]
    envelope = np.array([[1e-3, 1e-3, 1e-3], [10.0, 10.0, 10.0]])
    result = modulator.run(model, corners, 10**(-3 / 20), 600, envelope=envelope)
    assert list(result.settled) == [-1, 0]


def test_design_elements_are_the_synthesised_loop(target):
    elements = loop.design_elements()
    rebuilt = elements.coefficients()
    assert rebuilt.k0 == pytest.approx(target.k0, rel=1e-3)
    assert rebuilt.k1 == pytest.approx(target.k1, rel=1e-3)
    assert rebuilt.k2 == pytest.approx(target.k2, rel=1e-3)
    assert elements.rin * elements.c1 == pytest.approx(24.5e-9)
