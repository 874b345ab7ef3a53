import numpy as np
import pytest

from kazrc import tolerance

TS = tolerance.TS
DECK = """title
.include build/sim/opamp.spice
.control
option klu
set xtrtol=7
option gminsteps=0 reltol=2e-3
tran 0.5n 14.05u
.endc
"""


def test_settings_are_replaced_before_the_tran_line():
    assert tolerance.deck_settings(DECK) == ["set xtrtol=7", "option gminsteps=0 reltol=2e-3"]
    text = tolerance.variant(DECK, ["option reltol=1e-4"], 1.9e-6)
    lines = text.splitlines()
    assert "set xtrtol=7" not in lines and "option klu" in lines
    assert lines[lines.index("tran 0.5n 1.9e-06") - 1] == "option reltol=1e-4"
    assert lines[1] == f".include {tolerance.ROOT}/build/sim/opamp.spice"
    assert lines[lines.index(".control") - 1] == tolerance.POWER_UP[-1]


def test_step_is_read_and_replaced():
    assert tolerance.tran_step(DECK) == "0.5n"
    lines = tolerance.variant(DECK, [], 2e-6, "1n").splitlines()
    assert "tran 1n 2e-06" in lines and "tran 0.5n 2e-06" not in lines
    with pytest.raises(ValueError):
        tolerance.tran_step(DECK.replace("tran 0.5n 14.05u", "tran 0.5n 14.05u 0 1n"))
    with pytest.raises(ValueError):
        tolerance.tran_step(DECK.replace("tran 0.5n 14.05u\n", ""))


def fake_run(name, v2_offset=0.0, flip_at=None, code=6):
    instants = tolerance.sampling_instants()
    time = np.linspace(0.0, 2.0e-6, 40001)
    done = 0.9e-6
    wave = {name: np.zeros_like(time) for name in tolerance.NAMES}
    wave["done"] = np.where(time > done, 1.8, 0.0)
    for bit in range(4):
        wave[f"code{bit}"] = np.full_like(time, 1.8 if (code >> bit) & 1 else 0.0)
    wave["v2"] = 0.3 * np.sin(2e7 * time) + v2_offset
    levels = np.where(np.sin(3e7 * time) > 0, 1.8, 0.0)
    if flip_at is not None:
        edge = instants[instants > done][flip_at]
        levels = np.where((time > edge + 1e-9) & (time < edge + TS), 1.8 - levels, levels)
    wave["dout0"] = levels
    return tolerance.Run(name, [], 0.0, time, wave)


def test_identical_runs_agree():
    result = tolerance.compare(fake_run("a"), fake_run("b"))
    assert result.first_differing == -1 and result.worst_mv == pytest.approx(0.0)


def test_offset_and_first_differing_code_are_found():
    result = tolerance.compare(fake_run("a"), fake_run("b", v2_offset=7e-3, flip_at=10))
    assert result.first_differing == 10
    assert result.worst_mv == pytest.approx(7.0)


def test_other_calibration_refuses_the_comparison():
    with pytest.raises(ValueError):
        tolerance.compare(fake_run("a"), fake_run("b", code=7))
