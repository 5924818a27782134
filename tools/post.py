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


# the atest sequence (benches/atest.sp): the controller's (TAP_EN, TST_EN) in each hold window, bit 2 = H
ATEST_STATES = (("h", "011", "100"), ("m", "101", "010"), ("l", "110", "001"), ("none", "111", "000"))
ATEST_LINES = ("tap_en_h", "tap_en_m", "tap_en_l", "tst_en_h", "tst_en_m", "tst_en_l")
ATEST_HOLD_MIN = 5e-6   # s: TCK low this long is a hold window (its cycles are 100 ns)


def hold_windows(v):
    """The atest hold windows, found in the run's own waveform: TCK low for ATEST_HOLD_MIN or more, the
    controller's outputs steady through each, in the states the sequence selects (H, M, L, none)."""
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
    for (i, j), (key, tap, tst) in zip(holds, ATEST_STATES):
        bits = ""
        for line in ATEST_LINES:
            high = v[line][i:j + 1] > level
            if high.any() and not high.all():
                raise WaveformError(f"{line} changes inside the {key} hold window")
            bits += "1" if high[0] else "0"
        if bits != tap + tst:
            raise WaveformError(f"in the {key} hold window TAP_EN TST_EN = {bits[:3]} {bits[3:]}, expected {tap} {tst}")
        windows[key] = (float(t[i]), float(t[j]))
    return windows


def post_atest(d, args):
    names = ["time", "atest_s", "atest_f", "outh", "inh", "outm", "inm", "outl", "inl", "tck", *ATEST_LINES]
    v = waveform.read(d / "atest.wav", names, min_rows=1000)
    windows = hold_windows(v)
    for key, out, inn in (("h", "outh", "inh"), ("m", "outm", "inm"), ("l", "outl", "inl")):
        start, end = windows[key]
        fig = measure.readout_figure(v["time"], v["atest_s"], v["atest_f"], v[out], v[inn], start, end)
        print(f"# buffer {key}: hold {start * 1e9:.0f} to {end * 1e9:.0f} ns, read {fig['read_mv']:.4f} mV, "
              f"pin {fig['pin_mv']:.4f} mV, force error {fig['force_err_mv'] * 1e3:.2f} uV")
        emit("read_err_mv", fig["read_err_mv"])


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
    for name, value in measure.output_current_figures(v["dv_mv"], v["iout_ua"]).items():
        emit(name, value)
    v = waveform.read(d / "kick.wav", ["time", "vout", "iin", "vck"], min_rows=1000)
    fig = measure.buffer_kick_figures(v["time"], v["vout"], v["iin"], v["vck"])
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
    sense path, and the worst on-resistance of the tap switches and of the sense path, each buffer."""
    op = read_values(d / "block.txt")
    for name in ("leak_mid_na", "leak_t06_na", "leak_vota_na"):
        emit(name, abs(op[name]))
    figures = {
        "leak_on_na": [abs(op[f"isense0_{b}"]) * 1e9 for b in "hml"],
        "ron_tap_kohm": [(op[f"dtap1_{b}"] - op[f"dtap0_{b}"]) / 1e-6 / 1e3 for b in "hml"],
        "ron_sense_kohm": [0.01 / (op[f"isense1_{b}"] - op[f"isense0_{b}"]) / 1e3 for b in "hml"],
    }
    for name, values in figures.items():
        if name.startswith("ron") and min(values) <= 0:
            raise WaveformError(f"{name}: a switch does not conduct ({values})")
        print(f"# {name}: " + ", ".join(f"{b.upper()} {x:.4g}" for b, x in zip("hml", values)))
        emit(name, max(values))


def post_pd(d, args):
    """Power-down bench (benches/pd.sp): not built yet."""
    raise WaveformError("the pd bench is not built yet")


def post_pads(d, args):
    """Pads bench (benches/pads.sp): not built yet."""
    raise WaveformError("the pads bench is not built yet")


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
