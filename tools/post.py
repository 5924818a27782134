#!/usr/bin/env python3
"""After-run measurement of a ketref bench, 'name = number' lines: python3 tools/post.py BENCH [--dir DIR] [bench options]"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import waveform  # noqa: E402
from waveform import WaveformError  # noqa: E402

LOOPS = ("bufh", "bufm", "bufl", "ota")


def read_values(path):
    """A 'name value' file that a deck wrote with echo; every line must parse."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            values[fields[0].lower()] = float(fields[1])
        except ValueError:
            raise WaveformError(f"{path}:{number}: unparsed line: {line.strip()}") from None
    return values


def emit(name, value, fmt="{:.6g}"):
    print(f"{name} = {fmt.format(value)}")


def post_dc(d, args):
    v = waveform.read(d / "dc.wav", ["time", "vrhigh", "vrmid", "vrlow", "i_vdd"])
    fig = measure.dc_figures(v["time"], v)
    for r in measure.REFS:
        emit(f"{r}_v", fig[f"{r}_v"])
    for name in ("vdiff_mv", "vmid_err_mv", "idd_ua"):
        emit(name, fig[name])


def post_kick(d, args):
    names = ["time", "vrhigh", "vrmid", "vrlow", "vota", "dac", "ph_h", "ph_m", "ph_l"]
    v = waveform.read(d / "kick.wav", names, min_rows=1000)
    phases, level = measure.kick_phases(v)
    fig = measure.kick_figures(v["time"], v, phases, level)
    for row in fig["rows"]:
        print(f"# kick {row['t_ns']:8.1f} ns {row['from']:>6} -> {row['ref']:<6} delivered {row['delivered']:.0%}  "
              + "  ".join(f"{k}={row[k]:.4f}" for k in row if k.endswith("_mv")))
    # DR2's budget: a reference that the kick did not touch, 250 ns later
    emit("unkicked_mv", max(row[f"{r}_250ns_mv"] for row in fig["rows"] for r in measure.REFS if r != row["ref"]))
    # DR23: VRHIGH's dip when the DAC comes from VRLOW, against VRLOW's own kick when it comes from VRHIGH
    dip_h = max(row["peak_mv"] for row in fig["rows"] if row["ref"] == "vrhigh" and row["from"] == "vrlow")
    kick_l = max(row["peak_mv"] for row in fig["rows"] if row["ref"] == "vrlow" and row["from"] == "vrhigh")
    emit("dip_h_mv", dip_h)
    emit("kick_l_mv", kick_l)
    emit("dip_ratio", dip_h / kick_l)
    emit("vota_err_mv", fig["vota_mv"][250e-9])
    emit("vota_err150_mv", fig["vota_mv"][150e-9])
    emit("settle_mv", fig["worst_mv"][250e-9])
    emit("settle150_mv", fig["worst_mv"][150e-9])


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number such as 800.000n or 1.5meg; anything else raises WaveformError."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?s?", text.strip().lower())
    if not m:
        raise WaveformError(f"not a SPICE number: {text}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def inc_params(path):
    """The plain-number .param values of the generated controller sequence (the atest hold windows)."""
    params = {}
    for line in Path(path).read_text().splitlines():
        if line.strip().lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line):
                params[name.lower()] = spice_number(value)
    return params


# the atest sequence (benches/atest.sp): the controller's (TAP_EN, FRC_EN, SNS_EN) in each hold window,
# bit 2 = H: each buffer in the offset test (its tap open, its force and sense on) and in the reference read
# (every tap closed, no force, its sense on), then none (normal mode)
ATEST_STATES = (("h", "011", "100", "100"), ("h_read", "111", "000", "100"),
                ("m", "101", "010", "010"), ("m_read", "111", "000", "010"),
                ("l", "110", "001", "001"), ("l_read", "111", "000", "001"),
                ("none", "111", "000", "000"))
ATEST_LINES = ("tap_en_h", "tap_en_m", "tap_en_l", "frc_en_h", "frc_en_m", "frc_en_l",
               "sns_en_h", "sns_en_m", "sns_en_l")
ATEST_HOLD_MIN = 3e-6   # s: TCK low this long is a hold window (its cycles are 100 ns, its holds 5 us)
ATEST_SPAN = 1e-6       # s: the figures come from the last ATEST_SPAN of each hold window
ATEST_NORMAL_PP = 5e-6  # V: the references' peak-to-peak allowed in the none window (a tenth of 50 uV)


def hold_windows(v):
    """The atest hold windows, found in the run's own waveform: TCK low for ATEST_HOLD_MIN or more, the
    controller's outputs steady through each, in the states the sequence selects (each buffer's offset test
    and reference read, then none)."""
    t, tck = v["time"], v["tck"]
    level = 0.5 * float(np.max(tck))
    if level < 0.4:
        raise WaveformError(f"TCK never rises (its maximum is {2 * level:.3f} V)")
    low = tck < level
    runs, start = [], None
    for i, is_low in enumerate(low):
        if is_low and start is None:
            start = i
        elif not is_low and start is not None:
            runs.append((start, i - 1))
            start = None
    if start is not None:
        runs.append((start, len(t) - 1))
    holds = [(i, j) for i, j in runs if t[j] - t[i] >= ATEST_HOLD_MIN]
    if len(holds) != len(ATEST_STATES):
        raise WaveformError(f"{len(holds)} hold windows in the waveform, expected {len(ATEST_STATES)}")
    windows = {}
    for (i, j), (key, tap, frc, sns) in zip(holds, ATEST_STATES):
        bits = ""
        for line in ATEST_LINES:
            high = v[line][i:j + 1] > level
            if high.any() and not high.all():
                raise WaveformError(f"{line} changes inside the {key} hold window")
            bits += "1" if high[0] else "0"
        if bits != tap + frc + sns:
            raise WaveformError(f"in the {key} hold window TAP_EN FRC_EN SNS_EN = {bits[:3]} {bits[3:6]} {bits[6:]}, "
                                f"expected {tap} {frc} {sns}")
        windows[key] = (float(t[i]), float(t[j]))
    return windows


def atest_refread(t, v_s, v_out, window, normal, span=ATEST_SPAN):
    """The reference read of one buffer in its hold window: refread_err_mv, the largest |V(ATEST_S) -
    V(OUTx)| over the window's last span (the read against the reference at its pin, as row 4 counts a
    reading on its way at its worst); refread_dist_uv, the largest |V(OUTx) - normal| there, normal being
    the reference's value in normal mode."""
    a, b = window[1] - span, window[1]
    err = measure.window(t, v_s - v_out, a, b)
    out = measure.window(t, v_out, a, b)
    return {"refread_err_mv": float(np.max(np.abs(err))) * 1e3, "read_mv": float(err.mean()) * 1e3,
            "refread_dist_uv": float(np.max(np.abs(out - normal))) * 1e6, "dist_uv": float(out.mean() - normal) * 1e6}


def post_atest(d, args):
    names = ["time", "atest_s", "atest_f", "outh", "inh", "outm", "inm", "outl", "inl", "tck", *ATEST_LINES]
    v = waveform.read(d / "atest.wav", names, min_rows=1000)
    t = v["time"]
    windows = hold_windows(v)
    buffers = (("h", "outh", "inh"), ("m", "outm", "inm"), ("l", "outl", "inl"))
    # row 4, the offset test: read offset against pin offset
    for key, out, inn in buffers:
        start, end = windows[key]
        fig = measure.readout_figure(t, v["atest_s"], v["atest_f"], v[out], v[inn], start, end, span=ATEST_SPAN)
        print(f"# buffer {key}: hold {start * 1e9:.0f} to {end * 1e9:.0f} ns, read {fig['read_mv']:.4f} mV, "
              f"pin {fig['pin_mv']:.4f} mV, force error {fig['force_err_mv'] * 1e3:.2f} uV")
        emit("read_err_mv", fig["read_err_mv"])
    # the reference read, against each reference's value in normal mode (the none window, settled)
    none = windows["none"]
    normal = {out: measure.settled(t, v[out], none[1] - ATEST_SPAN, none[1], ATEST_NORMAL_PP) for _, out, _ in buffers}
    figs = {}
    for key, out, inn in buffers:
        w = windows[f"{key}_read"]
        figs[key] = atest_refread(t, v["atest_s"], v[out], w, normal[out])
        force = float(measure.window(t, v[inn] - v["atest_f"], w[1] - ATEST_SPAN, w[1]).mean())
        print(f"# buffer {key} reference read: hold {w[0] * 1e9:.0f} to {w[1] * 1e9:.0f} ns, reference "
              f"{normal[out]:.6f} V in normal mode, ATEST_S - OUT {figs[key]['read_mv']:.4f} mV, reference moved "
              f"{figs[key]['dist_uv']:.2f} uV, IN - ATEST_F {force * 1e3:.3f} mV (the force pad's offset)")
    for key, _, _ in buffers:
        emit("refread_err_mv", figs[key]["refread_err_mv"])
    for key, _, _ in buffers:
        emit("refread_dist_uv", figs[key]["refread_dist_uv"])


def checked_op(d):
    op = read_values(d / "op.txt")
    missing = [k for k in ("vrhigh", "vrmid", "vrlow", "i_vdd") if k not in op]
    if missing:
        raise WaveformError(f"op.txt lacks {missing}")
    measure.op_check(op)
    return op


def post_psrr(d, args):
    checked_op(d)
    v = waveform.read(d / "psrr.wav", ["frequency", "vre", "vim"])
    emit("psrr_db", measure.psrr_figure(v["frequency"], v["vre"], v["vim"])["psrr_db"])


def post_pm(d, args):
    checked_op(d)
    for loop in LOOPS:
        v = waveform.read(d / f"pm_{loop}.wav", ["frequency", "tre", "tim"])
        fig = measure.loop_figures(v["frequency"], v["tre"], v["tim"])
        emit(f"{loop}_dc_gain_db", fig["dc_gain_db"])
        emit(f"{loop}_ugf_mhz", fig["ugf_hz"] / 1e6)
        emit("pm_deg", fig["pm_deg"])


def post_noise(d, args):
    checked_op(d)
    n = read_values(d / "noise.txt")
    # The ladder's own units seen at MID (25 k || 25 k) must make thermal noise (known trap: rppd).
    kt4 = 4 * 1.380649e-23 * (273.15 + float(os.environ.get("SIGNOFF_TEMP", "27")))
    expect = (kt4 * n["r_mid_ohm"]) ** 0.5
    ratio = n["ladder_density"] / expect
    print(f"# ladder thermal noise at MID: {n['ladder_density'] * 1e9:.2f} nV/rtHz, "
          f"{ratio:.2f} of sqrt(4kTR)")
    if not 0.7 <= ratio <= 1.3:
        raise WaveformError(f"the rppd ladder makes {ratio:.2f} of its thermal noise: .noise can't be trusted")
    emit("noise_uvrms", n["onoise_total"] * 1e6)


def post_headroom(d, args):
    """Headroom bench (DR4): the least Vds - Vdsat of the '# op' lines of its log; every one must parse."""
    lines = [ln for ln in (d / "run.log").read_text().splitlines() if ln.startswith("# op ")]
    if not lines:
        raise WaveformError("run.log holds no '# op' line")
    values = []
    for line in lines:
        m = re.fullmatch(r"# op (.+): Vds - Vdsat ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?) V", line.strip())
        if not m:
            raise WaveformError(f"unparsed line: {line.strip()}")
        values.append(float(m.group(2)))
    emit("min_headroom_v", min(values))


def post_buffer(d, args):
    """Block bench of a reference buffer (benches/blocks/bufh.sp, bufm.sp, bufl.sp)."""
    op = read_values(d / "block.txt")
    if abs(op["offset_mv"]) > 20:
        raise WaveformError(f"operating point off: the follower's output is {op['offset_mv']:.1f} mV from its input")
    emit("offset_mv", op["offset_mv"])
    emit("iq_ua", op["iq_ua"])
    for name, load in (("loop", ""), ("loop24", "24")):
        v = waveform.read(d / f"{name}.wav", ["frequency", "tre", "tim"])
        fig = measure.loop_figures(v["frequency"], v["tre"], v["tim"])
        if load:
            emit("gbw_mhz", fig["ugf_hz"] / 1e6)
            emit("pm24_deg", fig["pm_deg"])
        else:
            emit("dc_gain_db", fig["dc_gain_db"])
            emit("ugf_mhz", fig["ugf_hz"] / 1e6)
            emit("pm_deg", fig["pm_deg"])
    v = waveform.read(d / "psrr.wav", ["frequency", "vre", "vim"])
    emit("psrr_db", measure.psrr_figure(v["frequency"], v["vre"], v["vim"])["psrr_db"])
    v = waveform.read(d / "iout.wav", ["v-sweep", "iout_ua", "dv_mv"])
    peaks = measure.output_current_figures(v["dv_mv"], v["iout_ua"])
    for name, value in peaks.items():
        emit(name, value)
    # the plan's class-AB ratio: each peak against the buffer's own quiescent current
    emit("isrc_ratio", peaks["isrc_ua"] / op["iq_ua"])
    emit("isnk_ratio", peaks["isnk_ua"] / op["iq_ua"])
    v = waveform.read(d / "kick.wav", ["time", "vout", "vck", "qin"], min_rows=1000)
    fig = measure.buffer_kick_figures(v["time"], v["vout"], v["qin"], v["vck"])
    print(f"# kick of {fig['kick_mv']:.1f} mV on the output")
    emit("qgate_fc", fig["qgate_fc"])
    emit("settle_mv", fig["settle_mv"])


def post_ota(d, args):
    """Block bench of the OTA in its ladder loop (benches/blocks/ota.sp)."""
    op = read_values(d / "block.txt")
    if abs(op["vota_v"] - 0.8) > 0.02:
        raise WaveformError(f"operating point off: VOTA = {op['vota_v']:.4f} V")
    emit("offset_mv", op["offset_mv"])
    emit("iq_ua", op["iq_ua"])
    v = waveform.read(d / "loop.wav", ["frequency", "tre", "tim"])
    fig = measure.loop_figures(v["frequency"], v["tre"], v["tim"])
    emit("a0_db", fig["dc_gain_db"] - 20 * math.log10(op["beta"]))
    emit("ugf_mhz", fig["ugf_hz"] / 1e6)
    emit("pm_deg", fig["pm_deg"])
    v = waveform.read(d / "psrr.wav", ["frequency", "vre", "vim"])
    emit("psrr_db", measure.psrr_figure(v["frequency"], v["vre"], v["vim"])["psrr_db"])


def post_ladder(d, args):
    """Block bench of the ladder (benches/blocks/ladder.sp): unit resistance, the two ratio errors
    and the noise at MID, whose density at 10 kHz must be the thermal noise of 25 kOhm || 25 kOhm."""
    op = read_values(d / "block.txt")
    ra, rb, rc, rd = (op[f"r{u}_ohm"] for u in "abcd")
    emit("ru_kohm", (ra + rb + rc + rd) / 4e3)
    emit("ratio_err_pct", ((ra + rb) / (rc + rd) - 1) * 100)
    emit("mid_ratio_err_pct", (ra / rb - 1) * 100)
    kt4 = 4 * 1.380649e-23 * (273.15 + float(os.environ.get("SIGNOFF_TEMP", "27")))
    r_mid = 1 / (1 / (ra + rb) + 1 / (rc + rd))
    v = waveform.read(d / "noise.wav", ["frequency", "onoise_spectrum"])
    ratio = float(np.interp(4.0, np.log10(v["frequency"]), v["onoise_spectrum"])) / (kt4 * r_mid) ** 0.5
    print(f"# noise density at MID at 10 kHz: {ratio:.2f} of sqrt(4kTR) of {r_mid / 1e3:.2f} kOhm")
    if not 0.7 <= ratio <= 1.3:
        raise WaveformError(f"the rppd ladder makes {ratio:.2f} of its thermal noise: .noise can't be trusted")
    emit("noise_uvrms", op["mid_noise_total"] * 1e6)


def post_bias(d, args, nominal_ua=5.0):
    """Block bench of the bias (benches/blocks/bias.sp): worst output error over the ports' range."""
    names = ["v-sweep", "iota_ua", "ibl_ua", "ibh_ua", "ibm_ua", "own_ua"]
    v = waveform.read(d / "bias.wav", names)
    worst = 0.0
    for port in names[1:5]:
        err = (v[port] / nominal_ua - 1) * 100
        print(f"# {port[:-3].upper()}: {v[port].min():.3f} to {v[port].max():.3f} uA")
        worst = max(worst, float(np.max(np.abs(err))))
    emit("iout_err_pct", worst)
    emit("own_ua", float(v["own_ua"].max()))


def post_tmux(d, args):
    """Block bench of the test mux (benches/blocks/tmux.sp): leakage into each tap and into the on
    sense path, and the worst on-resistance of the tap switches and of the sense path, each buffer, in
    the offset test (TAP off, FRC on, SNS on) and in the reference read (TAP on, FRC off, SNS on). The
    rows' leak_on_na and ron_sense_kohm are the worst of both uses; each use is printed as well."""
    op = read_values(d / "block.txt")
    for name in ("leak_mid_na", "leak_t06_na", "leak_vota_na"):
        emit(name, abs(op[name]))
    # DR18: every off middle node held at its own OUTx in normal mode (the followers' offset and load)
    holds = {f"{p}{b}": op[f"hold_{p}_{b}"] * 1e3 for b in "hml" for p in "fs"}
    print("# hold (mV): " + ", ".join(f"{k} {x:+.3f}" for k, x in holds.items()))
    emit("hold_mv", max(abs(x) for x in holds.values()))
    emit("idd_ua", op["idd_normal"] * 1e6)
    figures = {
        "leak_test_na": [abs(op[f"isense0_{b}"]) * 1e9 for b in "hml"],
        "leak_read_na": [abs(op[f"iread0_{b}"]) * 1e9 for b in "hml"],
        "ron_tap_kohm": [(op[f"dtap1_{b}"] - op[f"dtap0_{b}"]) / 1e-6 / 1e3 for b in "hml"],
        "ron_test_kohm": [0.01 / (op[f"isense1_{b}"] - op[f"isense0_{b}"]) / 1e3 for b in "hml"],
        "ron_read_kohm": [0.01 / (op[f"iread1_{b}"] - op[f"iread0_{b}"]) / 1e3 for b in "hml"],
    }
    for name, values in figures.items():
        if name.startswith("ron") and min(values) <= 0:
            raise WaveformError(f"{name}: a switch does not conduct ({values})")
        print(f"# {name}: " + ", ".join(f"{b.upper()} {x:.4g}" for b, x in zip("hml", values)))
        emit(name, max(values))
    emit("leak_on_na", max(figures["leak_test_na"] + figures["leak_read_na"]))
    emit("ron_sense_kohm", max(figures["ron_test_kohm"] + figures["ron_read_kohm"]))


PD_STARTS = (("vss", False), ("vdd", True))   # O1 started at VSS, then at VDD (benches/pd.sp)


PD_BLOCKS = ("pd", "bias", "ota", "core", "tmux")   # the blocks' own supply sources in spice/ketref.spice


def post_pd(d, args):
    """Power-down bench (benches/pd.sp, DR16, DR21): each run (O1 started at VSS, then at VDD) holds EN low,
    raises it (wake 1), drops it for 1 us and raises it (wake 2), drops it for a pulse of 0.2 us and raises
    it (wake 3). idd_off_ua: the supply's mean current over the last microsecond before EN first rises,
    worst of the runs; idd_off_<block>_ua: each block's own supply current over the same window (the 0 V
    sources on the blocks' supplies), worst of the runs, and the parts must add up to the total within
    1 nA + 0.1%; wake_us and overshoot_mv: worst of the references over wakes 1 and 2 (the long
    power-downs) and both runs; wake_pulse_us and overshoot_pulse_mv: the same for wake 3
    (measure.wake_figures). EN's edges are found in the run's own waveform; O1 must have started at its
    rail."""
    names = ["time", "vrhigh", "vrmid", "vrlow", "vota", "en", "o1", "vbn", "vbc", "idd"] + [f"idd_{b}" for b in PD_BLOCKS]
    idd_off, wake, over, wake_p, over_p = [], [], [], [], []
    blocks = {b: [] for b in PD_BLOCKS}
    for start, high in PD_STARTS:
        v = waveform.read(d / f"pd_o1_{start}.wav", names, min_rows=1000)
        t, en = v["time"], v["en"]
        vdd = float(np.max(en))
        if vdd < 0.9:
            raise WaveformError(f"O1 at {start}: EN never rises (its maximum is {vdd:.3f} V)")
        o1_0 = float(v["o1"][0])
        if (o1_0 < vdd - 0.05) if high else (o1_0 > 0.05):
            raise WaveformError(f"O1 did not start at {start}: {o1_0:.3f} V at t = 0")
        rises = waveform.rising_edges(t, en, vdd / 2)
        falls = waveform.falling_edges(t, en, vdd / 2)
        if len(rises) != 3 or len(falls) != 2 or not rises[0] < falls[0] < rises[1] < falls[1] < rises[2]:
            raise WaveformError(f"O1 at {start}: EN rises at {rises} and falls at {falls}; "
                                "expected rise, fall, rise, fall, rise")
        off = waveform.window(t, v["idd"], rises[0] - 1e-6, rises[0] - 10e-9)
        print(f"# O1 at {start}: supply current with EN low {off.mean() * 1e6:.4f} uA mean, "
              f"{off.max() * 1e6:.4f} uA at most, O1 at {float(np.interp(rises[0], t, v['o1'])):.3f} V")
        idd_off.append(float(off.mean()) * 1e6)
        parts = {b: float(waveform.window(t, v[f"idd_{b}"], rises[0] - 1e-6, rises[0] - 10e-9).mean()) * 1e6
                 for b in PD_BLOCKS}
        total = sum(parts.values())
        print(f"# O1 at {start}: with EN low by block " + ", ".join(f"{b} {x * 1e3:.2f} nA" for b, x in parts.items())
              + f"; sum {total * 1e3:.2f} nA against the supply's {off.mean() * 1e9:.2f} nA")
        if abs(total - off.mean() * 1e6) > 1e-3 + 1e-3 * abs(off.mean() * 1e6):
            raise WaveformError(f"O1 at {start}: the blocks' currents with EN low add up to {total * 1e3:.3f} nA, "
                                f"the supply's is {off.mean() * 1e9:.3f} nA")
        for b, x in parts.items():
            blocks[b].append(x)
        # each wake ends 50 ns before the next fall of EN crosses mid-supply (its edge takes 10 ns)
        spans = ((rises[0], falls[0] - 50e-9), (rises[1], falls[1] - 50e-9), (rises[2], float(t[-1])))
        for k, (a, b) in enumerate(spans, start=1):
            fig = measure.wake_figures(t, v, a, b)
            low = "a long power-down" if k < 3 else f"a pulse of {(rises[2] - falls[1]) * 1e6:.2f} us"
            print(f"# O1 at {start}, wake {k} at {a * 1e6:.2f} us after {low}: "
                  + ", ".join(f"{r} {w * 1e6:.3f} us, {o * 1e3:.2f} mV over, settled {fig['settled'][r]:.5f} V"
                              for r, (w, o) in fig["rows"].items())
                  + f"; drift {fig['drift_v'] * 1e6:.2f} uV over the last 2 us")
            (wake if k < 3 else wake_p).append(fig["wake_s"] * 1e6)
            (over if k < 3 else over_p).append(fig["overshoot_v"] * 1e3)
    emit("idd_off_ua", max(idd_off))
    for b in PD_BLOCKS:
        emit(f"idd_off_{b}_ua", max(blocks[b]))
    emit("wake_us", max(wake))
    emit("overshoot_mv", max(over))
    emit("wake_pulse_us", max(wake_p))
    emit("overshoot_pulse_mv", max(over_p))


def post_pads(d, args):
    """Pads bench (benches/pads.sp, DR18): the references' moves with each test pad held at VSS and at
    VDD through 100 Ohm against both pads unbonded, and the pad's current. The windows' t0 and tw are
    read from the deck's own '.param t0=... tw=...' line in the run's run.sp."""
    deck = d / "run.sp"
    if not deck.is_file():
        raise WaveformError(f"{deck}: missing")
    lines = [ln for ln in deck.read_text().splitlines() if re.match(r"\.param\s+t0\s*=", ln.strip(), re.I)]
    if len(lines) != 1:
        raise WaveformError(f"{deck}: {len(lines)} lines '.param t0=...', expected one")
    params = dict((k.lower(), spice_number(x)) for k, x in re.findall(r"(\w+)\s*=\s*(\S+)", lines[0]))
    if "tw" not in params:
        raise WaveformError(f"{deck}: no tw on the line {lines[0].strip()}")
    names = ["time", "vrhigh", "vrmid", "vrlow", "ipf", "ips", "i_vdd"]
    v = waveform.read(d / "pads.wav", names, min_rows=1000)
    t0, tw = params["t0"], params["tw"]
    fig = measure.pads_figures(v["time"], v, t0, tw)
    for case, row in fig["rows"].items():
        print(f"# {case}: VRHIGH {row['vrhigh']:+.3f} uV, VRMID {row['vrmid']:+.3f} uV, VRLOW {row['vrlow']:+.3f} uV, "
              f"VRHIGH - VRLOW {row['vdiff']:+.3f} uV, pad current {row['ipad_ua']:+.4g} uA")
    emit("move_uv", fig["move_uv"])
    emit("ipad_ua", fig["ipad_ua"])


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("bench", choices=["dc", "kick", "atest", "psrr", "pm", "noise", "buffer", "ota", "ladder", "bias", "tmux", "headroom", "pd", "pads"])
    p.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    p.add_argument("--seq", default="benches/atest_ctrl.inc", help="atest bench: the controller's sequence")
    args = p.parse_args(argv)
    try:
        globals()[f"post_{args.bench}"](Path(args.dir), args)
    except WaveformError as e:
        print(f"error: {args.bench}: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
