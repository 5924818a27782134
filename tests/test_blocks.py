"""Cases for the block benches' own measurements (tools/measure.py: output current, one buffer kick;
tools/post.py: the headroom print). Synthetic waveforms stand for what the block benches write."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import measure  # noqa: E402
import post  # noqa: E402
from waveform import WaveformError  # noqa: E402

DT, TK, VIN, VPRE = 0.1e-9, 2e-6, 0.8, 0.4
STEP = (VPRE - VIN) * 4 / 24


def one_kick(tau=20e-9, q_fc=3.0, switch_tau=0.3e-9, t_end=TK + 400e-9):
    """A follower's output after one kick of STEP decaying with tau, the DAC plate following it, and
    the integral of an input current that moves q_fc of charge in and back out over the settling."""
    t = np.arange(TK - 1.5e-6, t_end, DT)
    after = t >= TK
    vout = np.full_like(t, VIN)
    vout[after] += STEP * np.exp(-(t[after] - TK) / tau)
    vck = np.full_like(t, VPRE)
    vck[after] = vout[after] + (VPRE - vout[after]) * np.exp(-(t[after] - TK) / switch_tau)
    qin = np.zeros_like(t)
    x = (t[after] - TK) / tau
    qin[after] = q_fc * 1e-15 * x * np.exp(-x)                   # the charge moved so far: peak q/e
    return t, vout, qin, vck


def test_known_exponential_kick():
    t, vout, qin, vck = one_kick(tau=40e-9)
    fig = measure.buffer_kick_figures(t, vout, qin, vck)
    expect = abs(STEP) * np.exp(-(250e-9 - 10e-9) / 40e-9) * 1e3
    assert fig["settle_mv"] == pytest.approx(expect, rel=0.02)
    assert fig["qgate_fc"] == pytest.approx(3.0 / np.e, rel=0.02)
    assert fig["kick_mv"] == pytest.approx(STEP * 1e3, rel=0.02)


def test_kick_that_never_came_fails():
    t, vout, qin, vck = one_kick()
    with pytest.raises(WaveformError, match="never kicked"):
        measure.buffer_kick_figures(t, vout, qin, np.full_like(t, VIN))


def test_smeared_kick_fails():
    t, vout, qin, vck = one_kick(switch_tau=30e-9)
    with pytest.raises(WaveformError, match="delivered"):
        measure.buffer_kick_figures(t, vout, qin, vck)


def test_output_current_peaks_either_order():
    dv = np.linspace(-100, 100, 201)
    i = 150 * np.tanh(dv / 30) + 0.2 * dv
    fig = measure.output_current_figures(dv, i)
    assert fig["isrc_ua"] == pytest.approx(i.max()) and fig["isnk_ua"] == pytest.approx(-i.min())
    fig = measure.output_current_figures(dv, np.where(dv > 0, 2 * i, i))
    assert fig["isrc_ua"] > 2 * fig["isnk_ua"] * 0.99


def test_output_current_of_an_inverted_stage_fails():
    dv = np.linspace(-100, 100, 201)
    with pytest.raises(WaveformError, match="not a follower"):
        measure.output_current_figures(dv, -dv)


def test_output_current_sweep_too_short_fails():
    dv = np.linspace(-50, 50, 101)
    with pytest.raises(WaveformError, match="does not cover"):
        measure.output_current_figures(dv, dv)


def test_headroom_takes_the_least_and_refuses_a_garbled_line(tmp_path):
    (tmp_path / "run.log").write_text("# op a: Vds - Vdsat 0.12 V\nnoise\n# op b: Vds - Vdsat -0.031 V\n")
    assert post.main(["headroom", "--dir", str(tmp_path)]) == 0
    (tmp_path / "run.log").write_text("# op a: Vds - Vdsat 0.12 V\n# op b: Vds - Vdsat nan-ish V\n")
    assert post.main(["headroom", "--dir", str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text("no op lines\n")
    assert post.main(["headroom", "--dir", str(tmp_path)]) == 1
