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



PAD_T0, PAD_TW = 16e-6, 2e-6
PAD_MOVES = {"f_vss": (1.0, 0.5, 0.2), "f_vdd": (0.0, 0.0, 0.0), "s_vss": (-30.0, -40.0, 12.0), "s_vdd": (2.0, 1.0, 1.0)}
PAD_IPAD = {"f_vss": 0.07e-6, "f_vdd": -0.003e-6, "s_vss": 2.6e-6, "s_vdd": -0.05e-6}


def in_window(t, k):
    """Window k of the pads bench, whose switches move 1 ns after each boundary, as the deck's."""
    return (t > PAD_T0 + k * PAD_TW + 1e-9) & (t <= PAD_T0 + (k + 1) * PAD_TW + 1e-9)


def pads_run(moves=PAD_MOVES, drift=2.0, base=(-100.0, -50.0, 20.0)):
    """A pads bench's waveform: each reference at nominal + base (uV), drifting by drift uV/us, stepping
    by each case's moves (uV) in its window; the pad's current in its case's window."""
    t = np.arange(0, PAD_T0 + 9 * PAD_TW + 1e-9, 20e-9)
    v = {"time": t}
    for j, r in enumerate(measure.REFS):
        y = measure.NOMINAL[r] + (base[j] + drift * t * 1e6) * 1e-6
        for k, case in enumerate(measure.PAD_WINDOWS):
            if case != "base":
                y = y + np.where(in_window(t, k), moves[case][j] * 1e-6, 0)
        v[r] = y
    v["ipf"], v["ips"] = np.zeros_like(t), np.zeros_like(t)
    for k, case in enumerate(measure.PAD_WINDOWS):
        if case != "base":
            on = in_window(t, k)
            v["ipf" if case[0] == "f" else "ips"][on] = PAD_IPAD[case]
    v["i_vdd"] = np.full_like(t, 250e-6)
    return v


def test_pads_known_moves_under_a_drift(tmp_path):
    """The worst |move| covers each reference and VRHIGH - VRLOW (here s_vss: -30 - 12 = -42 uV); a
    linear drift of the whole run cancels against the base windows either side."""
    v = pads_run()
    fig = measure.pads_figures(v["time"], v, PAD_T0, PAD_TW)
    assert fig["move_uv"] == pytest.approx(42.0, abs=0.05)
    assert fig["rows"]["s_vss"]["vdiff"] == pytest.approx(-42.0, abs=1e-3)
    assert fig["rows"]["f_vss"]["vrmid"] == pytest.approx(0.5, abs=0.05)
    assert fig["ipad_ua"] == pytest.approx(2.6)
    # and through the post, from the files of a run
    names = ["time", "vrhigh", "vrmid", "vrlow", "ipf", "ips", "i_vdd"]
    write_wav(tmp_path / "pads.wav", names, [v[n] for n in names])
    (tmp_path / "run.sp").write_text("* run\n.param vdd=1.2\n.param t0=16u tw=2u\n")
    assert post.main(["pads", "--dir", str(tmp_path)]) == 0


def test_pads_garbled_or_unsettled_run_fails(tmp_path):
    # a reference that still moves in a window (20 uV/us: 20 uV peak-to-peak in its last 1 us) gives no figure
    v = pads_run(drift=25.0)
    with pytest.raises(WaveformError, match="not settled"):
        measure.pads_figures(v["time"], v, PAD_T0, PAD_TW)
    # a run that stops before the last base window gives no figure
    v = pads_run()
    cut = v["time"] < PAD_T0 + 8.5 * PAD_TW
    with pytest.raises(WaveformError, match="outside the waveform"):
        measure.pads_figures(v["time"][cut], {k: x[cut] for k, x in v.items()}, PAD_T0, PAD_TW)
    # a dead baseline (VRLOW at 0.35 V) gives no figure
    v = pads_run(base=(0.0, 0.0, -50e3))
    with pytest.raises(WaveformError, match="baseline off"):
        measure.pads_figures(v["time"], v, PAD_T0, PAD_TW)
    # a garbled waveform file, and a deck without its windows' line, fail the post
    names = ["time", "vrhigh", "vrmid", "vrlow", "ipf", "ips", "i_vdd"]
    v = pads_run()
    write_wav(tmp_path / "pads.wav", names, [v[n] for n in names])
    (tmp_path / "run.sp").write_text("* run\n.param vdd=1.2\n")
    assert post.main(["pads", "--dir", str(tmp_path)]) == 1
    (tmp_path / "run.sp").write_text(".param t0=16u tw=2u\n")
    text = (tmp_path / "pads.wav").read_text().splitlines()
    text[1500] = text[1500].replace("e", "x", 1)
    (tmp_path / "pads.wav").write_text("\n".join(text) + "\n")
    assert post.main(["pads", "--dir", str(tmp_path)]) == 1


# ---- power-down bench (measure.wake_figures, post.post_pd) ----

WAKE_TAU, BUMP_MV, BUMP_AT, BUMP_W = 0.2e-6, 30.0, 2e-6, 0.1e-6
FINAL = {"vrhigh": 0.8, "vrmid": 0.6, "vrlow": 0.4}


def wake_wave(t, t_rise, final=FINAL, bump_mv=BUMP_MV):
    """Each reference rises from 0 at t_rise with time constant WAKE_TAU, plus a Gaussian bump of
    bump_mv at BUMP_AT after t_rise: overshoot bump_mv, wake where the bump falls below 0.2 mV."""
    x = np.clip(t - t_rise, 0, None)
    bump = bump_mv * 1e-3 * np.exp(-(((x - BUMP_AT) / BUMP_W) ** 2)) * (t > t_rise)
    return {r: final[r] * (1 - np.exp(-x / WAKE_TAU)) + bump for r in final}


def test_wake_known_waveform():
    t = np.arange(0, 12e-6, 1e-9)
    v = wake_wave(t, 1e-6)
    fig = measure.wake_figures(t, v, 1e-6, t[-1])
    # the bump is the last to leave the band: (x - BUMP_AT)^2 = BUMP_W^2 ln(BUMP_MV / 0.2)
    expect = BUMP_AT + BUMP_W * np.sqrt(np.log(BUMP_MV / 0.2))
    assert fig["wake_s"] == pytest.approx(expect, abs=2e-9)
    assert fig["overshoot_v"] * 1e3 == pytest.approx(BUMP_MV, abs=0.05)
    assert fig["settled"]["vrmid"] == pytest.approx(0.6, abs=1e-6)


def test_wake_unsettled_or_cut_waveform_gives_no_figure():
    t = np.arange(0, 12e-6, 1e-9)
    v = wake_wave(t, 1e-6)
    # VRLOW still creeping 0.2 mV/us at the end of the run: not settled
    drifting = dict(v, vrlow=v["vrlow"] + 200.0 * np.clip(t - 1e-6, 0, None))
    with pytest.raises(WaveformError, match="not settled"):
        measure.wake_figures(t, drifting, 1e-6, t[-1])
    # a window past the waveform's end
    with pytest.raises(WaveformError, match="outside the waveform"):
        measure.wake_figures(t, v, 1e-6, 13e-6)
    # a reference that never moved (no wake to measure)
    flat = dict(v, vrmid=np.full_like(t, 0.6))
    with pytest.raises(WaveformError, match="never left"):
        measure.wake_figures(t, flat, 1e-6, t[-1])


PD_BLOCKS = {"pd": 0.001e-6, "bias": 0.002e-6, "ota": 0.03e-6, "core": 0.05e-6, "tmux": 0.037e-6}   # 0.12 uA in all
PD_NAMES = ["time", "vrhigh", "vrmid", "vrlow", "vota", "en", "o1", "vbn", "vbc", "idd"] + [f"idd_{b}" for b in PD_BLOCKS]


def pd_run(o1_start, vdd=1.2, t_on=4e-6, t_off=14e-6, t_on2=15e-6, t_off3=25e-6, t_on3=25.2e-6, t_end=35.2e-6,
           pulse_mv=BUMP_MV / 2):
    """Three wakes from 0 (at t_on, t_on2 and t_on3), the third, after EN's pulse low, with a bump of pulse_mv."""
    t = np.arange(0, t_end, 5e-9)
    en = np.where((t >= t_on) & (t < t_off) | (t >= t_on2) & (t < t_off3) | (t >= t_on3), vdd, 0.0)
    # each wake from 0: wake 1 from t_on, wake 2 from t_on2, wake 3 from t_on3; EN low pulls every reference to 0
    w1, w2, w3 = wake_wave(t, t_on), wake_wave(t, t_on2), wake_wave(t, t_on3, bump_mv=pulse_mv)
    v = {r: np.where(t < t_off, w1[r], np.where(t < t_off3, w2[r], w3[r])) for r in FINAL}
    v["vota"] = v["vrhigh"]
    v["en"] = en
    v["o1"] = np.where(t < 0.5e-6, o1_start, vdd)
    v["vbn"] = v["vbc"] = np.zeros_like(t)
    v["idd"] = np.where(en > 0, 240e-6, sum(PD_BLOCKS.values()))
    for b, i in PD_BLOCKS.items():
        v[f"idd_{b}"] = np.where(en > 0, 48e-6, i)
    v["time"] = t
    return v


def test_pd_post_known_runs_and_garbled_run(tmp_path, capsys):
    for name, start in (("vss", 0.0), ("vdd", 1.2)):
        v = pd_run(start)
        write_wav(tmp_path / f"pd_o1_{name}.wav", PD_NAMES, [v[n] for n in PD_NAMES])
    assert post.main(["pd", "--dir", str(tmp_path)]) == 0
    figs = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines() if not ln.startswith("#"))
    assert float(figs["idd_off_ua"]) == pytest.approx(0.12)
    for b, i in PD_BLOCKS.items():
        assert float(figs[f"idd_off_{b}_ua"]) == pytest.approx(i * 1e6)
    assert float(figs["overshoot_mv"]) == pytest.approx(BUMP_MV, abs=0.05)
    assert float(figs["wake_us"]) == pytest.approx((BUMP_AT + BUMP_W * np.sqrt(np.log(BUMP_MV / 0.2))) * 1e6, abs=0.01)
    # the pulse's wake has its own figures
    assert float(figs["overshoot_pulse_mv"]) == pytest.approx(BUMP_MV / 2, abs=0.05)
    assert float(figs["wake_pulse_us"]) == pytest.approx((BUMP_AT + BUMP_W * np.sqrt(np.log(BUMP_MV / 2 / 0.2))) * 1e6, abs=0.01)
    # O1 that did not start at its rail fails the run
    v = pd_run(1.2)
    write_wav(tmp_path / "pd_o1_vss.wav", PD_NAMES, [v[n] for n in PD_NAMES])
    assert post.main(["pd", "--dir", str(tmp_path)]) == 1
    # the blocks' currents that do not add up to the supply's fail the run
    v = pd_run(0.0)
    v["idd_tmux"] = v["idd_tmux"] * 0.5
    write_wav(tmp_path / "pd_o1_vss.wav", PD_NAMES, [v[n] for n in PD_NAMES])
    assert post.main(["pd", "--dir", str(tmp_path)]) == 1
    # a garbled line fails the run
    v = pd_run(0.0)
    write_wav(tmp_path / "pd_o1_vss.wav", PD_NAMES, [v[n] for n in PD_NAMES])
    text = (tmp_path / "pd_o1_vss.wav").read_text().splitlines()
    text[2000] = text[2000].replace("e", "x", 1)
    (tmp_path / "pd_o1_vss.wav").write_text("\n".join(text) + "\n")
    assert post.main(["pd", "--dir", str(tmp_path)]) == 1
    # a run cut short (EN never rises a third time) fails the run
    v = pd_run(0.0)
    cut = v["time"] < 25.1e-6
    write_wav(tmp_path / "pd_o1_vss.wav", PD_NAMES, [v[n][cut] for n in PD_NAMES])
    assert post.main(["pd", "--dir", str(tmp_path)]) == 1


# ---- atest: the hold windows of the controller's sequence and the reference read (benches/atest.sp) ----

def atest_run(states=None, hold=5e-6, tck=100e-9, vdd=1.2, dt=10e-9):
    """A waveform of the atest sequence: per selection 8 TCK cycles, then TCK low for hold, the
    controller's nine lines in the state given for that selection (default: post.ATEST_STATES)."""
    states = states or [s[1:] for s in post.ATEST_STATES]
    t = np.arange(0, len(states) * (8 * tck + hold) + 100e-9, dt)
    v = {"time": t, "tck": np.zeros_like(t), **{line: np.zeros_like(t) for line in post.ATEST_LINES}}
    for k, bits in enumerate(states):
        t_k = k * (8 * tck + hold)
        for c in range(8):
            v["tck"][(t >= t_k + (c + 0.5) * tck) & (t < t_k + (c + 1) * tck)] = vdd
        for line, bit in zip(post.ATEST_LINES, "".join(bits)):
            v[line][t >= t_k + 8 * tck] = vdd * int(bit)
    return v


def test_atest_hold_windows_in_order():
    w = post.hold_windows(atest_run())
    assert list(w) == [s[0] for s in post.ATEST_STATES]
    assert all(b - a > 4.5e-6 for a, b in w.values())


def test_atest_force_path_on_in_the_read_fails():
    """A reference read with its force path on (FRC_EN_H high, every tap closed) yields no figure."""
    states = [s[1:] for s in post.ATEST_STATES]
    states[1] = ("111", "100", "100")
    with pytest.raises(WaveformError, match="h_read hold window"):
        post.hold_windows(atest_run(states))


def test_atest_missing_window_fails():
    with pytest.raises(WaveformError, match="hold windows"):
        post.hold_windows(atest_run([s[1:] for s in post.ATEST_STATES][:-1]))


def test_atest_refread_known_drop_and_move():
    """VRHIGH 58 uV below its normal value, read through 0.8 kOhm into 10 MOhm: 0.064 mV, 58 uV."""
    t = np.linspace(0, 5e-6, 2001)
    v_out = np.full_like(t, 0.8 - 58e-6)
    v_s = v_out - v_out / 10e6 * 800
    fig = post.atest_refread(t, v_s, v_out, (0.0, 5e-6), 0.8)
    assert fig["refread_err_mv"] == pytest.approx(0.064, rel=0.01)
    assert fig["refread_dist_uv"] == pytest.approx(58.0, rel=1e-3)


def test_atest_refread_on_its_way_counts_at_its_worst():
    """A reference still recovering in the window's last microsecond counts at its farthest point."""
    t = np.linspace(0, 5e-6, 2001)
    v_out = 0.6 - 100e-6 * np.exp(-t / 1e-6)
    fig = post.atest_refread(t, v_out.copy(), v_out, (0.0, 5e-6), 0.6)
    assert fig["refread_dist_uv"] == pytest.approx(100 * np.exp(-4), rel=0.01)
    assert fig["refread_err_mv"] == 0.0
