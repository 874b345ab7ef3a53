import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kazrc import loop, loopgain

ROOT = Path(__file__).resolve().parents[1]
HIGH = np.array([5e6, 10e6, 20e6])
SWEEP = np.linspace(0.8e6, 1.6e6, 401)


def table(frequency, built):
    """An AC table as the deck writes it: v2p - v2n, which is -L for the DAC's drive."""
    rows = [" frequency         h_re              h_im"]
    for f, h in zip(frequency, -np.asarray(built)):
        rows.append(f" {f:.10e} {h.real:.10e} {h.imag:.10e}")
    return "\n".join(rows) + "\n"


def scaled_g(factor):
    """Design elements with g scaled, by the resonator resistor alone."""
    elements = loop.design_elements()
    return loop.Elements(elements.rin, elements.c1, elements.c2, elements.r2, elements.rz,
                         elements.ru2, elements.rg / factor)


def test_ideal_filter_through_the_reader_reads_one(tmp_path):
    path = tmp_path / "loop_high.txt"
    path.write_text(table(HIGH, loopgain.ideal_filter(HIGH)))
    frequency, built = loopgain.read_filter(path)
    points = loopgain.compare(frequency, built, loopgain.ideal_filter(frequency))
    assert [p.ratio for p in points] == pytest.approx([1.0, 1.0, 1.0], abs=1e-6)
    assert [p.phase_deg for p in points] == pytest.approx([0.0, 0.0, 0.0], abs=1e-4)
    assert loopgain.worst(points) == pytest.approx(1.0, abs=1e-6)


def test_gain_twice_reads_two_and_lag_reads_its_phase(tmp_path):
    path = tmp_path / "loop_high.txt"
    built = 2.0 * loopgain.ideal_filter(HIGH) * np.exp(-1j * np.radians(10.0))
    path.write_text(table(HIGH, built))
    frequency, built = loopgain.read_filter(path)
    points = loopgain.compare(frequency, built, loopgain.ideal_filter(frequency))
    assert [p.ratio for p in points] == pytest.approx([2.0, 2.0, 2.0], rel=1e-6)
    assert [p.phase_deg for p in points] == pytest.approx([-10.0, -10.0, -10.0], abs=1e-4)


def test_worst_is_the_ratio_furthest_from_one():
    points = [loopgain.Point(5e6, 0.95, 0.0), loopgain.Point(10e6, 1.07, 0.0),
              loopgain.Point(20e6, 1.0, 0.0)]
    assert loopgain.worst(points) == 1.07
    assert loopgain.worst(points[:1] + points[2:]) == 0.95


def test_peak_reads_the_resonator():
    ideal = loopgain.peak_frequency(SWEEP, loopgain.ideal_filter(SWEEP))
    assert ideal / 1e6 == pytest.approx(1.169, abs=0.002)
    assert loopgain.design_ntf_zero() / 1e6 == pytest.approx(1.17, abs=0.01)

    # g 12% low moves the peak by about its square root
    low = loopgain.peak_frequency(SWEEP, loopgain.ideal_filter(SWEEP, scaled_g(0.88)))
    assert low / ideal == pytest.approx(np.sqrt(0.88), abs=0.003)


def test_peak_at_the_sweep_end_fails():
    narrow = np.linspace(1.3e6, 1.6e6, 101)
    with pytest.raises(ValueError, match="end"):
        loopgain.peak_frequency(narrow, loopgain.ideal_filter(narrow))


def test_missing_frequency_fails(tmp_path):
    path = tmp_path / "loop_high.txt"
    frequency = np.array([5e6, 10e6, 15e6])
    path.write_text(table(frequency, loopgain.ideal_filter(frequency)))
    frequency, built = loopgain.read_filter(path)
    with pytest.raises(ValueError, match="20 MHz"):
        loopgain.compare(frequency, built, loopgain.ideal_filter(frequency))


def test_garbled_or_missing_table_fails(tmp_path):
    path = tmp_path / "loop_high.txt"
    text = table(HIGH, loopgain.ideal_filter(HIGH)).splitlines()
    text[2] = " 1.0000000000e+07 nan 1.0"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        loopgain.read_filter(path)
    text[2] = " 1.0000000000e+07 garbled"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        loopgain.read_filter(path)
    with pytest.raises(FileNotFoundError):
        loopgain.read_filter(str(tmp_path / "absent.txt"))


def write_run(folder, code=6, v2=0.0, scale=1.0):
    """A run folder as the deck leaves it, with the ideal filter times scale."""
    rows = []
    for k in range(16):
        c = 1.764e-12 + k * 0.111e-12
        rows.append(f"{k} 10000 {c} 5371.6 {c}")
    (folder / "passive.txt").write_text("\n".join(rows) + "\n")
    (folder / "code.txt").write_text(f"{code}\n")
    (folder / "operating.txt").write_text(
        "v(dp0) = 1.147\nv(dn0) = 0.652\nv(dp6) = 0.569\nv(dn6) = 1.230\n"
        f"v(v1p)-v(v1n) = 0.0\nv(v2p)-v(v2n) = {v2}\nv(vinp)-v(vinn) = 0.0\n")
    (folder / "loop_high.txt").write_text(table(HIGH, scale * loopgain.ideal_filter(HIGH)))
    (folder / "loop_peak.txt").write_text(table(SWEEP, scale * loopgain.ideal_filter(SWEEP)))


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "loopgain_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_post_prints_the_figures(tmp_path):
    write_run(tmp_path, scale=0.9)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["ratio"]) == pytest.approx(0.9, abs=1e-4)
    assert float(figures["ntf_zero_ratio"]) == pytest.approx(1.0, abs=1e-4)
    assert figures["code"] == "6"


def test_post_fails_on_a_wrong_code_or_an_unbalanced_loop(tmp_path):
    write_run(tmp_path, code=5)
    result = post(tmp_path)
    assert result.returncode != 0 and "nearest nominal" in result.stderr

    write_run(tmp_path, v2=1.75)
    result = post(tmp_path)
    assert result.returncode != 0 and "not balanced" in result.stderr

    write_run(tmp_path)
    (tmp_path / "loop_peak.txt").unlink()
    assert post(tmp_path).returncode != 0
