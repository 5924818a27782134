"""Cases for the model bench's measurements: settling times, settle_err_pct, the Gm fit, the bias edits, the
model's share and its supply current, its shipped defaults against a run."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import model_bench  # noqa: E402
import model_defaults  # noqa: E402
from waveform import WaveformError  # noqa: E402

IDLE = {"vrhigh": 0.8, "vrmid": 0.6, "vrlow": 0.4}
CDAC, CDEC = 4e-12, 20e-12
PERIOD, GAP, DT = 250e-9, 2e-9, 0.1e-9
ORDER = ["vrhigh", "vrmid", "vrlow", "vrmid", "vrhigh", "vrlow"] * 2
T_IDLE = 2e-6
BAND = 0.2e-3


def burst(response, order=ORDER, extra=20e-9):
    """A kick burst after a pre-charge on VRLOW: response(k, ref, dt, step) is the kicked reference's
    deviation from idle dt after kick k of ideal charge-sharing step (V); each phase ends GAP before the
    next kick, the last one extra after its slot."""
    t = np.arange(0, T_IDLE + PERIOD * len(order) + extra, DT)
    v = {r: np.full_like(t, IDLE[r]) for r in IDLE}
    ph = {r: np.zeros_like(t) for r in measure.REFS}
    ph["vrlow"][t < T_IDLE - GAP] = 1.2
    prev = "vrlow"
    for k, r in enumerate(order):
        tk = T_IDLE + k * PERIOD
        ph[r][(t >= tk) & (t < tk + PERIOD - GAP)] = 1.2
        step = (IDLE[prev] - IDLE[r]) * CDAC / (CDAC + CDEC)
        after = (t >= tk) & (t < tk + PERIOD)
        v[r][after] += response(k, r, t[after] - tk, step)
        prev = r
    return t, v, ph


def times(t, v, ph):
    return measure.settling_times(t, v, ph, 0.6)


def test_known_exponential():
    """A step of 400/6 or 200/6 mV decaying with tau settles to 0.2 mV in tau ln(step / 0.2 mV)."""
    tau = 20e-9
    rows = times(*burst(lambda k, r, dt, step: step * np.exp(-dt / tau)))
    assert len(rows) == len(ORDER)
    prev = "vrlow"
    for row, r in zip(rows, ORDER):
        step = abs(IDLE[prev] - IDLE[r]) * CDAC / (CDAC + CDEC)
        assert row["ref"] == r and row["from"] == prev
        assert row["settle_s"] == pytest.approx(tau * math.log(step / BAND), abs=DT)
        prev = r


def test_ringing_settles_after_its_last_lobe_outside():
    """A ring inside the envelope step exp(-t/tau): its last lobe beyond 0.2 mV ends within half a period
    before the envelope enters the band, never after it."""
    tau, period = 15e-9, 40e-9

    def resp(k, r, dt, step):
        return step * np.exp(-dt / tau) * np.cos(2 * np.pi * dt / period)
    prev = "vrlow"
    for row, r in zip(times(*burst(resp)), ORDER):
        step = abs(IDLE[prev] - IDLE[r]) * CDAC / (CDAC + CDEC)
        t_env = tau * math.log(step / BAND)
        assert t_env - period / 2 < row["settle_s"] <= t_env + DT
        prev = r


@pytest.mark.parametrize("odd", [1, 10])
def test_worst_of_unequal_values_either_order(odd):
    """One kick whose model time is 20% off among kicks 5% off, early or late in the burst."""
    ref = times(*burst(lambda k, r, dt, step: step * np.exp(-dt / 20e-9)))
    model = [dict(row, settle_s=row["settle_s"] * (1.20 if k == odd else 0.95)) for k, row in enumerate(ref)]
    worst, errs = measure.settle_error_pct(model, ref)
    assert worst == pytest.approx(20.0, rel=1e-9)
    assert errs[odd] == pytest.approx(20.0, rel=1e-9)
    # and the model faster, the other way round
    model[odd]["settle_s"] = ref[odd]["settle_s"] * 0.70
    assert measure.settle_error_pct(model, ref)[0] == pytest.approx(30.0, rel=1e-9)


def test_time_axis_that_does_not_rise_fails():
    t, v, ph = burst(lambda k, r, dt, step: step * np.exp(-dt / 20e-9))
    t = t.copy()
    t[len(t) // 2] = t[len(t) // 2 - 2]
    with pytest.raises(WaveformError, match="time axis"):
        times(t, v, ph)


def test_truncated_waveform_fails():
    """The waveform stops in the last kick's slot: that kick has no end, so no figure."""
    t, v, ph = burst(lambda k, r, dt, step: step * np.exp(-dt / 20e-9))
    keep = t < T_IDLE + PERIOD * (len(ORDER) - 1) + 100e-9
    with pytest.raises(WaveformError, match="ends before its switch opens"):
        times(t[keep], {r: v[r][keep] for r in v}, {r: ph[r][keep] for r in ph})


def test_kick_that_never_settles_fails():
    rows = lambda tau: times(*burst(lambda k, r, dt, step: step * np.exp(-dt / tau)))  # noqa: E731
    with pytest.raises(WaveformError, match="not within"):
        rows(60e-9)


def test_mismatched_kicks_fail():
    ref = times(*burst(lambda k, r, dt, step: step * np.exp(-dt / 20e-9)))
    with pytest.raises(WaveformError):
        measure.settle_error_pct(ref[:-1], ref)
    shifted = [dict(row, t_kick=row["t_kick"] + 5e-9) for row in ref]
    with pytest.raises(WaveformError, match="no match"):
        measure.settle_error_pct(shifted, ref)


def test_gm_fit_finds_two_known_poles():
    f = np.logspace(5, 9, 81)
    s = 2j * np.pi * f
    pa, pb = 2 * np.pi * 30e6, 2 * np.pi * 90e6
    gm, fa, fb, err = model_bench.fit_gm(f, 1.2e-3 / ((1 + s / pa) * (1 + s / pb)))
    assert gm == pytest.approx(1.2e-3, rel=0.01)
    # within one step of the fit's pole grid (3 decades in 150 steps, 4.7%)
    assert fa == pytest.approx(pa, rel=0.05) and fb == pytest.approx(pb, rel=0.05)
    assert err < 0.02


def test_a_post_line_that_does_not_parse_fails():
    assert model_bench.figures("# a note\nisrc_ua = 93.2\n") == {"isrc_ua": 93.2}
    with pytest.raises(model_bench.BenchError, match="unparsed"):
        model_bench.figures("isrc_ua = 93.2\nsomething odd\n")


@pytest.mark.parametrize("name", model_bench.BUFFERS)
def test_bias_edits_set_both_sources_of_each_buffer_bench(name):
    """The model bench runs each buffer block bench at the bias ketref_bias gives it: both of the bench's
    5 uA sources (the follower's and its twin's, which holds the curve) take the new value."""
    text = (ROOT / f"benches/blocks/{name}.sp").read_text()
    edits = model_bench.bias_edits(text, 5.16e-6, name)
    assert sorted(old.split()[0] for old, new in edits) == ["IIB", "IIB2"]
    for old, new in edits:
        assert text.count(old) == 1
        text = text.replace(old, new)
        assert new.endswith("DC 5.160000e-06")
    assert not [ln for ln in text.splitlines() if ln.startswith("IIB") and ln.endswith("5u")]


def test_bias_edits_refuse_a_bench_without_both_sources():
    with pytest.raises(model_bench.BenchError, match="bias sources"):
        model_bench.bias_edits("IIB ib 0 DC 5u\nIIB2 ib2 0 DC 4u\n", 5.1e-6, "case")


def test_ibt_edit_sets_the_mux_bench_bias():
    """The model bench runs the mux's block bench at the IBT ketref_bias gives it: its one 5 uA source."""
    text = (ROOT / "benches/blocks/tmux.sp").read_text()
    edits = model_bench.ibt_edits(text, 5.057e-6, "tmux.sp")
    assert len(edits) == 1 and text.count(edits[0][0]) == 1
    assert edits[0][0].split()[0] == "IBT" and edits[0][1].endswith("DC 5.057000e-06")


def test_ibt_edit_refuses_a_bench_without_its_source():
    with pytest.raises(model_bench.BenchError, match="bias sources"):
        model_bench.ibt_edits("IIB vdd ib DC 5u\n", 5.1e-6, "case")


def icarus_case(tmp_path, tb):
    """rtl/ketref_model.sv with tests/cases/TB in Icarus, its output lines. Needs Icarus Verilog: without
    it the case fails, it is not skipped."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on PATH"
    out = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), str(ROOT / "rtl/ketref_model.sv"),
                          str(ROOT / "tests/cases" / tb)], capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout.splitlines()


def test_supply_current_holds_every_block(tmp_path):
    """The model's supply current is every block's quiescent current (bias, OTA, the three followers, the
    test mux), scaled with IBIAS, plus the ladder's, VOTA over its four units; IDD_PD with EN low."""
    keys = ("on", "half", "off", "idd_pd")
    lines = {ln.split()[0]: [float(x) for x in ln.split()[1:]] for ln in icarus_case(tmp_path, "model_idd_tb.sv")
             if ln.split() and ln.split()[0] in keys}
    assert set(lines) == set(keys), lines
    for what in ("on", "half"):
        idd, ibias, vota, ru, *iq = lines[what]
        assert len(iq) == 6 and all(i > 0 for i in iq)
        assert vota == pytest.approx(0.8, abs=2e-3)
        assert idd == pytest.approx(sum(iq) * ibias / 5e-6 + vota / (4 * ru), rel=1e-6)
    assert lines["on"][-1] > 10e-6   # the mux's followers and their bias, about 13 uA at typ
    assert lines["off"][0] == pytest.approx(lines["idd_pd"][0], rel=1e-9)


def test_share_keeps_charge(tmp_path):
    """Unpowered followers (no current): a DAC at 0.4 V on VRHIGH ends at the charge-weighted mean."""
    out = icarus_case(tmp_path, "model_share_tb.sv")
    line = [ln for ln in out if ln.startswith("share ")]
    assert len(line) == 1, out
    v_ref, v_dac, v_expect = (float(x) for x in line[0].split()[1:])
    assert v_ref == pytest.approx(v_expect, abs=1e-6)
    assert v_dac == pytest.approx(v_expect, abs=1e-6)


def test_split_cdec_takes_the_first_share_and_keeps_charge(tmp_path):
    """A split Cdec (DR23): within 0.5 ns the DAC shares with the capacitance on OUT alone (the part behind
    330 Ohm has not moved: tau 1.7 ns); at the end every node sits at the charge-weighted mean."""
    out = icarus_case(tmp_path, "model_split_tb.sv")
    line = [ln for ln in out if ln.startswith("split ")]
    assert len(line) == 1, out
    v0, v_first, _, v_out, v_c, v_dac = (float(x) for x in line[0].split()[1:])
    c_dir, c_ser, c_dac = 10e-12, 10e-12, 4e-12
    first = (c_dir * v0 + c_dac * 0.4) / (c_dir + c_dac)
    assert abs(v0 - 0.4) > 0.1      # unpowered, VRHIGH rests at VSS: the DAC's 0.4 V is a kick
    # the part behind the resistor has given some charge back within 0.5 ns, so OUT sits a little
    # towards where it started
    assert 0 < (v_first - first) / (v0 - first) < 0.3
    mean = ((c_dir + c_ser) * v0 + c_dac * 0.4) / (c_dir + c_ser + c_dac)
    for v in (v_out, v_c, v_dac):
        assert v == pytest.approx(mean, abs=1e-6)


def shipped_as_run():
    """rtl/ketref_model.sv's defaults, and a run that equals them: some parameters (a zero one
    among them) and every table as the bench's curves, one column a table."""
    shipped = model_defaults.shipped((ROOT / "rtl/ketref_model.sv").read_text())
    params, tables = shipped
    p = {k: params[k] for k in ("T_WAKE", "IDD_PD", "VOS_H", "RDEC_M", "Z_B0")}
    n = len(model_bench.GRID)
    curves = {b: np.column_stack([tables[t][k * n:(k + 1) * n] for t in model_defaults.TABLES])
              for k, b in enumerate(model_bench.BUFFERS)}
    return shipped, p, curves


def test_defaults_equal_to_the_run_give_zero():
    shipped, p, curves = shipped_as_run()
    assert p["RDEC_M"] == 0
    err = model_bench.defaults_error(p, curves, shipped)
    assert len(err) == len(p) + 3 * len(model_defaults.TABLES)
    assert max(err.values()) == 0


def test_a_stale_default_shows_against_the_run():
    """A run whose wake-up is 35 % longer than the shipped T_WAKE: the default is 25.9 % short of it; a
    table entry moved by 2 % of its follower's largest value: 2 %; the others stay at zero."""
    shipped, p, curves = shipped_as_run()
    p["T_WAKE"] *= 1.35
    col = model_defaults.TABLES.index("curve")
    curves["bufm"][3, col] += 0.02 * np.max(np.abs(curves["bufm"][:, col]))
    err = model_bench.defaults_error(p, curves, shipped)
    assert err["T_WAKE"] == pytest.approx(100 * 0.35 / 1.35, rel=1e-9)
    assert err["curve_M"] == pytest.approx(2.0, rel=1e-6)
    assert [k for k, v in err.items() if v > 0] == ["T_WAKE", "curve_M"]


def test_a_run_parameter_without_a_default_fails():
    shipped, p, curves = shipped_as_run()
    p["NOT_IN_MODEL"] = 1.0
    with pytest.raises(model_bench.BenchError):
        model_bench.defaults_error(p, curves, shipped)
