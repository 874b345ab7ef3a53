import numpy as np
import pytest

from kazrc import agree, sinc

VDD = 1.8


def pwl_points(text):
    numbers = [float(word) for word in text.split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_inputs_step_at_their_edges_and_are_differential():
    times_p, volts_p = pwl_points(agree.input_pwl(sign=1.0))
    times_n, volts_n = pwl_points(agree.input_pwl(sign=-1.0))
    assert np.array_equal(times_p, times_n)
    differential = lambda t: np.interp(t, times_p, volts_p) - np.interp(t, times_n, volts_n)  # noqa: E731
    assert differential(0.0) == pytest.approx(-0.25)
    assert np.interp(0.0, times_p, volts_p) == pytest.approx(0.775)
    first, second = (agree.edge_time(edge) for edge in agree.STEPS)
    assert differential(first - 4.5e-9) == pytest.approx(-0.25)
    assert differential(first - 2.5e-9) == pytest.approx(0.0)
    assert differential(second - 2.5e-9) == pytest.approx(0.15)
    assert np.all(np.diff(times_p) > 0)


def test_schedule_holds_each_window_after_its_settling():
    assert agree.WINDOW == 127
    assert agree.STEPS[0] - (agree.FIRST_CODE + agree.MARGIN) == agree.SEGMENT
    assert agree.STOP > agree.edge_time(agree.LAST_EDGE)


def whole_ip_record(codes_by_edge, done_edge=71, code=6, lag=0.4e-9):
    """Outputs of the whole IP: done and the code word just after done_edge, and at every edge
    from then on the thermometer count codes_by_edge[n] on dout, moved just after the falling edge."""
    time = np.arange(0.0, agree.edge_time(agree.LAST_EDGE) + agree.TS, 0.25e-9)
    done_at = agree.edge_time(done_edge) + lag
    wave = {"done": np.where(time > done_at, VDD, 0.0)}
    for bit in range(4):
        wave[f"code{bit}"] = np.full_like(time, VDD if (code >> bit) & 1 else 0.0)
    count = np.zeros_like(time, dtype=int)
    # the code read at edge n was put on dout after the falling edge before it
    index = np.floor((time - agree.FIRST_EDGE + 0.5 * agree.TS - lag) / agree.TS).astype(int)
    valid = (index >= 0) & (index < len(codes_by_edge))
    count[valid] = np.asarray(codes_by_edge)[index[valid]]
    for unit in range(7):
        wave[f"dout{unit}"] = np.where(count > unit, VDD, 0.0)
    return time, wave


def test_conversion_reads_the_code_of_every_edge_after_done():
    codes = (np.arange(agree.LAST_EDGE + 2) * 3) % 8
    time, wave = whole_ip_record(codes)
    conversion = agree.read_conversion(time, wave, VDD)
    assert conversion.code == 6
    assert conversion.first_edge == 72
    # each edge's decision shows on dout at the next edge
    assert np.array_equal(conversion.codes, codes[73:agree.LAST_EDGE + 1])
    assert conversion.starts == (0, agree.STEPS[0] - 72, agree.STEPS[1] - 72)


def test_late_or_missing_done_raises():
    codes = np.zeros(agree.LAST_EDGE + 2, dtype=int)
    time, wave = whole_ip_record(codes, done_edge=agree.FIRST_CODE + agree.MARGIN + 1)
    with pytest.raises(ValueError):
        agree.read_conversion(time, wave, VDD)
    time, wave = whole_ip_record(codes)
    wave["done"][:] = 0.0
    with pytest.raises(ValueError):
        agree.read_conversion(time, wave, VDD)


def test_short_run_raises():
    time, wave = whole_ip_record(np.zeros(agree.LAST_EDGE + 2, dtype=int))
    keep = time < agree.edge_time(agree.LAST_EDGE - 3)
    with pytest.raises(ValueError):
        agree.read_conversion(time[keep], {name: value[keep] for name, value in wave.items()}, VDD)


def test_windows_read_each_input_after_its_settling():
    starts = (0, 300, 600)
    codes = np.r_[np.full(300, 2), np.full(300, 4), np.full(300, 6)]
    codes[300:300 + agree.SETTLE] = 7  # a transient inside the settling is left out
    values = agree.window_values(codes, starts)
    assert values == pytest.approx([-3 / 7, 1 / 7, 5 / 7])
    codes[300 + agree.SETTLE] = 7  # and one in the window is not
    assert agree.window_values(codes, starts)[1] > 1 / 7


def test_window_value_is_the_sinc2_mean_of_a_dither():
    codes = np.tile([5, 4], 400)
    assert agree.window_values(codes, (0,)) == pytest.approx([2 / 7], abs=1 / 128)
    assert agree.window_values(codes, (0,))[0] == pytest.approx(sinc.decimate(codes[16:16 + 127], 64)[0])


def test_input_too_short_for_its_window_raises():
    with pytest.raises(ValueError):
        agree.window_values(np.full(600, 3), (0, 300 - 20, 600 - 270))


def test_segments_follow_the_transistors():
    codes = np.zeros(agree.LAST_EDGE - 72, dtype=int)
    conversion = agree.Conversion(6, 72, codes, (0, agree.STEPS[0] - 72, agree.STEPS[1] - 72))
    segments = agree.segments(conversion)
    assert [s["cycles"] for s in segments] == [agree.STEPS[0] - 72, agree.SEGMENT, agree.SEGMENT]
    assert sum(s["cycles"] for s in segments) == codes.size
    assert [s["dc"] for s in segments] == pytest.approx([-0.25, 0.0, 0.15])


def test_error_is_the_worst_input_in_percent_of_full_scale():
    model = [-0.4915, 0.0002, 0.2950]
    transistors = [-0.4880, 0.0001, 0.2948]
    assert agree.error_pct_fs(model, transistors) == pytest.approx(0.35)
    assert agree.error_pct_fs(transistors, model) == pytest.approx(0.35)
    assert agree.error_pct_fs(model[::-1], transistors[::-1]) == pytest.approx(0.35)


@pytest.mark.parametrize("model, transistors", [([0.1, 0.2], [0.1, 0.2, 0.3]), ([], []),
                                                ([0.1, float("nan"), 0.3], [0.1, 0.2, 0.3])])
def test_error_of_unmatched_or_missing_values_raises(model, transistors):
    with pytest.raises(ValueError):
        agree.error_pct_fs(model, transistors)
