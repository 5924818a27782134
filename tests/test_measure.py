"""Cases for the settling and offset measurements (tools/measure.py, tools/waveform.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import measure  # noqa: E402
import post  # noqa: E402
import waveform  # noqa: E402
from waveform import WaveformError  # noqa: E402

IDLE = {"vrhigh": 0.8, "vrmid": 0.6, "vrlow": 0.4, "vota": 0.8}
CDAC, CDEC = 4e-12, 20e-12
PERIOD, GAP, DT = 250e-9, 2e-9, 0.1e-9
# Every transition among the three references, twice: 12 kicks after a pre-charge on VRLOW.
ORDER = ["vrhigh", "vrmid", "vrlow", "vrmid", "vrhigh", "vrlow"] * 2
T_IDLE = 2e-6
LIMIT_MV = 0.2


def burst(response, order=ORDER, switch_tau=0.3e-9):
    """Waveforms of a kick burst. response(k, ref, dt, step) is the kicked reference's deviation from
    idle dt after kick k whose ideal charge-sharing step is step (V). The DAC cap's plate follows the
    reference it is switched onto through a switch of time constant switch_tau."""
    t = np.arange(0, T_IDLE + PERIOD * len(order) + 20e-9, DT)
    v = {n: np.full_like(t, IDLE[n]) for n in IDLE}
    ph = {r: np.zeros_like(t) for r in measure.REFS}
    ph["vrlow"][t < T_IDLE - GAP] = 1.2
    dac = np.full_like(t, IDLE["vrlow"])
    prev = "vrlow"
    for k, r in enumerate(order):
        tk = T_IDLE + k * PERIOD
        on = (t >= tk) & (t < tk + PERIOD - GAP)
        if k == len(order) - 1:
            on = t >= tk
        ph[r][on] = 1.2
        step = (IDLE[prev] - IDLE[r]) * CDAC / (CDAC + CDEC)
        after = t >= tk
        v[r][after] += response(k, r, t[after] - tk, step)
        dac[after] = v[r][after] + (IDLE[prev] - v[r][after]) * np.exp(-(t[after] - tk) / switch_tau)
        prev = r
    v["dac"] = dac
    return t, v, ph


def kick(t, v, ph):
    return measure.kick_figures(t, v, ph, 0.6)


def test_known_exponential():
    tau = 40e-9
    t, v, ph = burst(lambda k, r, dt, step: step * np.exp(-dt / tau))
    fig = kick(t, v, ph)
    # worst at the start of the window: 10 ns before 1 ns before the switch opens at 248 ns (or 150 ns)
    expect250 = 400 / 6 * np.exp(-(PERIOD - GAP - 1e-9 - 10e-9) / tau)
    expect150 = 400 / 6 * np.exp(-(150e-9 - 10e-9) / tau)
    assert fig["worst_mv"][250e-9] == pytest.approx(expect250, rel=0.01)
    assert fig["worst_mv"][150e-9] == pytest.approx(expect150, rel=0.01)
    assert fig["worst_mv"][250e-9] < LIMIT_MV
    assert len(fig["rows"]) == len(ORDER)


@pytest.mark.parametrize("slow_kick", [1, 10])
def test_worst_of_unequal_values_either_order(slow_kick):
    """One slow kick among fast ones, early in the burst or late: the figure is the slow one."""
    def resp(k, r, dt, step):
        tau = 60e-9 if k == slow_kick else 20e-9
        return step * np.exp(-dt / tau)
    fig = kick(*burst(resp))
    slow_step = abs(IDLE[ORDER[slow_kick - 1]] - IDLE[ORDER[slow_kick]]) * 1e3 / 6
    expect = slow_step * np.exp(-(PERIOD - GAP - 1e-9 - 10e-9) / 60e-9)
    assert fig["worst_mv"][250e-9] == pytest.approx(expect, rel=0.01)


def test_ringing_waveform_does_not_pass():
    """A ring whose zero crossing falls on the sampling instant still shows in the window (DR6)."""
    f = 1 / 16e-9
    # cos term is zero at 248 ns: 248 ns * f = 15.5 periods
    resp = lambda k, r, dt, step: step * (np.exp(-dt / 20e-9) + 0.02 * np.exp(-dt / 400e-9) * np.cos(2 * np.pi * f * dt))
    fig = kick(*burst(resp))
    assert fig["worst_mv"][250e-9] > LIMIT_MV


def test_drifting_waveform_does_not_pass():
    """Each kick settles fast, but the reference walks away from idle over the burst (DR6)."""
    t, v, ph = burst(lambda k, r, dt, step: step * np.exp(-dt / 15e-9))
    drift = np.clip(t - T_IDLE, 0, None) * 100.0  # 100 V/s: 25 uV a cycle, 0.3 mV after 12
    for r in measure.REFS:
        v[r] = v[r] + drift
    fig = kick(t, v, ph)
    assert fig["worst_mv"][250e-9] > LIMIT_MV


def test_short_kick_fails_the_run():
    """A weak bench switch (30 ns) smears the kick: under 90% of the step in 20 ns gives no figure (DR6)."""
    t, v, ph = burst(lambda k, r, dt, step: step * np.exp(-dt / 20e-9), switch_tau=30e-9)
    with pytest.raises(WaveformError, match="delivered"):
        kick(t, v, ph)


def test_overlapping_phases_fail_the_run():
    t, v, ph = burst(lambda k, r, dt, step: step * np.exp(-dt / 20e-9))
    ph["vrhigh"][len(t) // 2] = ph["vrmid"][len(t) // 2] = 1.2
    with pytest.raises(WaveformError, match="overlapping"):
        kick(t, v, ph)


def test_missing_transition_fails_the_run():
    order = ["vrhigh", "vrlow"] * 6
    t, v, ph = burst(lambda k, r, dt, step: step * np.exp(-dt / 20e-9), order=order)
    with pytest.raises(WaveformError, match="never kicked"):
        kick(t, v, ph)


def write_wav(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def test_garbled_waveform_fails(tmp_path):
    names = ["time", "vrhigh", "vrmid", "vrlow", "i_vdd"]
    t = np.linspace(0, 10e-6, 200)
    cols = [t] + [np.full_like(t, x) for x in (0.8, 0.6, 0.4, 3e-4)]
    write_wav(tmp_path / "dc.wav", names, cols)
    assert post.main(["dc", "--dir", str(tmp_path)]) == 0
    lines = (tmp_path / "dc.wav").read_text().splitlines()
    lines[120] = lines[120][:20] + " garbage"
    (tmp_path / "dc.wav").write_text("\n".join(lines) + "\n")
    assert post.main(["dc", "--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("damage", ["truncated_row", "nan", "time_backwards", "wrong_columns", "empty"])
def test_damaged_waveforms_are_refused(tmp_path, damage):
    names = ["time", "vrhigh", "vrmid", "vrlow", "i_vdd"]
    t = np.linspace(0, 10e-6, 200)
    cols = [t] + [np.full_like(t, x) for x in (0.8, 0.6, 0.4, 3e-4)]
    if damage == "wrong_columns":
        names = names[:-1] + ["i_vss"]
    write_wav(tmp_path / "dc.wav", names, cols)
    lines = (tmp_path / "dc.wav").read_text().splitlines()
    if damage == "truncated_row":
        lines[50] = " ".join(lines[50].split()[:3])
    elif damage == "nan":
        lines[50] = lines[50].replace(lines[50].split()[2], "nan")
    elif damage == "time_backwards":
        lines[50], lines[51] = lines[51], lines[50]
    elif damage == "empty":
        lines = []
    (tmp_path / "dc.wav").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        waveform.read(tmp_path / "dc.wav", ["time", "vrhigh", "vrmid", "vrlow", "i_vdd"])


def test_dc_refuses_a_moving_reference():
    """An oscillating sample must not hide in the dc bench's 2 us average (DR9)."""
    t = np.linspace(0, 10e-6, 2001)
    v = {"vrhigh": 0.8 + 40e-6 * np.sin(2 * np.pi * 3e6 * t), "vrmid": np.full_like(t, 0.6),
         "vrlow": np.full_like(t, 0.4), "i_vdd": np.full_like(t, 3e-4)}
    with pytest.raises(WaveformError, match="not settled"):
        measure.dc_figures(t, v)


def readout_case(r_sense=1e3, sense_open=False, force_open=False):
    """The tester at tap + 20 mV on ATEST_F, 10 MOhm || 100 pF on ATEST_S, settled (row 4)."""
    t = np.linspace(0, 8e-6, 4001)
    v_in = np.full_like(t, 0.82)
    v_f = v_in.copy() if not force_open else v_in + 20e-3
    v_out = v_in + 0.5e-3  # the buffer's own offset
    v_s = np.zeros_like(t) if sense_open else v_out - v_out / 10e6 * r_sense
    return measure.readout_figure(t, v_s, v_f, v_out, v_in, 0, 8e-6)


def test_readout_known_sense_drop():
    fig = readout_case(r_sense=1e3)
    assert fig["read_err_mv"] == pytest.approx(0.082, rel=0.01)
    assert fig["read_err_mv"] < LIMIT_MV


def test_open_sense_path_fails_row_4():
    """ATEST_S fallen to 0 V reads about -800 mV: the absolute error fails the row."""
    assert readout_case(sense_open=True)["read_err_mv"] > LIMIT_MV


def test_reading_on_its_way_counts_at_its_worst():
    """A sense path still charging 100 pF: the figure is the worst point, not the mean or the last."""
    t = np.linspace(0, 8e-6, 4001)
    v_in = np.full_like(t, 0.62)
    v_out = v_in + 0.3e-3
    v_s = v_out - 0.5e-3 * np.exp(-t / 2e-6)
    fig = measure.readout_figure(t, v_s, v_in.copy(), v_out, v_in, 0, 8e-6)
    assert fig["read_err_mv"] == pytest.approx(0.5 * np.exp(-7 / 2), rel=0.01)


def test_open_force_path_fails_the_run():
    with pytest.raises(WaveformError, match="force path"):
        readout_case(force_open=True)


def one_pole_two_pole(a0, p1, p2, f):
    s = 2j * np.pi * f
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_of_a_known_loop():
    f = np.logspace(0, 9, 901)
    T = one_pole_two_pole(1000, 10e3, 20e6, f)
    fig = measure.loop_figures(f, T.real, T.imag)
    # unity at ~9.1 MHz, where the second pole gives atan(9.1/20) ~ 24.5 deg: PM ~ 65.5 deg
    assert fig["dc_gain_db"] == pytest.approx(60, abs=0.01)
    assert fig["pm_deg"] == pytest.approx(65.5, abs=1.0)


def test_loop_with_no_unity_crossing_gives_no_figure():
    f = np.logspace(0, 6, 61)
    T = one_pole_two_pole(1000, 10e3, 20e6, f)
    with pytest.raises(WaveformError, match="0 unity crossings"):
        measure.loop_figures(f, T.real, T.imag)


def test_loop_with_two_unity_crossings_gives_no_figure():
    f = np.logspace(0, 9, 901)
    T = one_pole_two_pole(1000, 10e3, 20e6, f) + 3 * np.exp(-((np.log10(f) - 8.5) / 0.1) ** 2)
    with pytest.raises(WaveformError, match="unity crossings"):
        measure.loop_figures(f, T.real, T.imag)


def test_dead_operating_point_gives_no_figure():
    """DR9: a railed buffer has fine PSRR; the op check stops it first."""
    with pytest.raises(WaveformError, match="operating point"):
        measure.op_check({"vrhigh": 0.8, "vrmid": 0.6, "vrlow": 0.05, "i_vdd": 3e-4})
    measure.op_check({"vrhigh": 0.801, "vrmid": 0.6, "vrlow": 0.399, "i_vdd": 3e-4})


def test_sequence_params_are_read_with_their_suffixes(tmp_path):
    inc = tmp_path / "seq.inc"
    inc.write_text("* generated\n.param t_h_start=800.000n t_h_end=8.8u\n.param t_none_end=34900n\n")
    assert post.inc_params(inc) == pytest.approx({"t_h_start": 800e-9, "t_h_end": 8.8e-6, "t_none_end": 34.9e-6})
    inc.write_text(".param t_h_start=8x00n\n")
    with pytest.raises(WaveformError):
        post.inc_params(inc)
