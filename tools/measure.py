"""The project's measurements of settling, readout offset, loop gain, supply rejection and noise."""

import numpy as np

from waveform import WaveformError, falling_edges, rising_edges, window

REFS = ("vrhigh", "vrmid", "vrlow")
NOMINAL = {"vrhigh": 0.8, "vrmid": 0.6, "vrlow": 0.4}   # V, each reference's nominal value


def settled(t, y, start, end, max_pp):
    """Refuse a window in which y moves more than max_pp peak-to-peak (DR9: no average over a swing)."""
    w = window(t, y, start, end)
    swing = float(w.max() - w.min())
    if swing > max_pp:
        raise WaveformError(f"not settled: {swing * 1e6:.1f} uV peak-to-peak in {start:.4g}..{end:.4g} s")
    return float(w.mean())


def dc_figures(t, v, avg_span=2e-6, max_pp=50e-6):
    """Row 1 and 2 figures from the last avg_span of a power-up transient (dc bench).

    v holds vrhigh, vrmid, vrlow and i_vdd (the current the supply delivers, positive out of it).
    """
    end = t[-1]
    start = end - avg_span
    ref = {r: settled(t, v[r], start, end, max_pp) for r in REFS}
    idd = float(window(t, v["i_vdd"], start, end).mean())
    return {
        "vdiff_mv": (ref["vrhigh"] - ref["vrlow"]) * 1e3,
        "vmid_err_mv": (ref["vrmid"] - 0.5 * (ref["vrhigh"] + ref["vrlow"])) * 1e3,
        "idd_ua": idd * 1e6,
        **{f"{r}_v": ref[r] for r in REFS},
    }


def kick_phases(v):
    """The kick bench's switch drives by reference, from its waveform columns ph_h, ph_m, ph_l, and the
    logic threshold between their levels."""
    phases = {"vrhigh": v["ph_h"], "vrmid": v["ph_m"], "vrlow": v["ph_l"]}
    return phases, 0.5 * max(float(p.max()) for p in phases.values())


def kicks_from_phases(t, phases, level):
    """The DAC's kicks: (time, reference, end of connection), and the pre-charge reference.

    phases maps each reference to its switch drive; a kick is a rising edge. Two drives high at once
    short two references (DR6): refused.
    """
    high = np.vstack([phases[r] > level for r in REFS])
    if np.any(high.sum(axis=0) > 1):
        raise WaveformError("overlapping bench phases: two references shorted through the DAC cap")
    start = [r for r in REFS if phases[r][0] > level]
    if len(start) != 1:
        raise WaveformError("the DAC cap is not pre-charged on one reference at the start")
    kicks = []
    for r in REFS:
        falls = falling_edges(t, phases[r], level)
        for tk in rising_edges(t, phases[r], level):
            end = next((f for f in falls if f > tk), t[-1])
            kicks.append((tk, r, end))
    kicks.sort()
    return kicks, start[0]


def kick_figures(t, v, phases, level, settle_times=(250e-9, 150e-9), win=10e-9, idle_span=1e-6,
                 idle_pp=50e-6, charge_span=20e-9, min_delivered=0.9, min_kicks=12, switch_margin=1e-9):
    """Settling after every kick, for every reference, against its idle value (kick bench, DR6).

    For each kick at tk and each settling time T, the error of a reference is its largest absolute
    deviation from idle in the last win before T, ending switch_margin before the DAC switch starts to
    open if that comes first (the next kick's own charge injection is the next kick's).
    v["dac"] is the DAC cap's top plate: within charge_span of its kick it must have covered
    min_delivered of the way from where it stood to the reference it is switched onto, or the run fails
    (a weak bench switch smears the kick into a pass).
    Returns the worst error for each settling time, the worst on V(VOTA) if given, and per-kick rows.
    """
    kicks, first_ref = kicks_from_phases(t, phases, level)
    if len(kicks) < min_kicks:
        raise WaveformError(f"{len(kicks)} kicks, at least {min_kicks} needed")
    seen = set()
    prev = first_ref
    for _, r, _ in kicks:
        seen.add((prev, r))
        prev = r
    missing = [(a, b) for a in REFS for b in REFS if a != b and (a, b) not in seen]
    if missing:
        raise WaveformError(f"transitions never kicked: {missing}")
    # idle ends before the pre-charge switch opens (its own charge injection is part of the first kick)
    t0 = min([kicks[0][0]] + falling_edges(t, phases[first_ref], level)[:1]) - 1e-9
    nodes = list(REFS) + (["vota"] if "vota" in v else [])
    idle = {n: settled(t, v[n], t0 - idle_span, t0, idle_pp) for n in nodes}
    worst = {T: 0.0 for T in settle_times}
    worst_vota = {T: 0.0 for T in settle_times}
    rows = []
    prev = first_ref
    for tk, r, end_conn in kicks:
        before = float(np.interp(tk, t, v["dac"]))
        after = tk + charge_span
        step = float(np.interp(after, t, v[r])) - before
        delivered = (float(np.interp(after, t, v["dac"])) - before) / step if abs(step) > 1e-3 else 0.0
        if delivered < min_delivered:
            raise WaveformError(f"kick at {tk * 1e9:.1f} ns onto {r} delivered {delivered:.0%} of its step "
                                f"of {step * 1e3:.1f} mV within {charge_span * 1e9:.0f} ns")
        row = {"t_ns": tk * 1e9, "ref": r, "from": prev, "delivered": delivered}
        # the kick's own peak on the kicked reference, within charge_span of the kick (DR23's dip)
        row["peak_mv"] = float(np.max(np.abs(window(t, v[r], tk, tk + charge_span) - idle[r]))) * 1e3
        for T in settle_times:
            end = min(tk + T, end_conn - switch_margin)
            for n in nodes:
                err = float(np.max(np.abs(window(t, v[n], end - win, end) - idle[n]))) * 1e3
                row[f"{n}_{T * 1e9:.0f}ns_mv"] = err
                if n == "vota":
                    worst_vota[T] = max(worst_vota[T], err)
                else:
                    worst[T] = max(worst[T], err)
        rows.append(row)
        prev = r
    return {"worst_mv": worst, "vota_mv": worst_vota if "vota" in v else None, "rows": rows, "idle": idle}


def readout_figure(t, v_s, v_f, v_out, v_in, start, end, span=1e-6, max_force_err=0.05e-3):
    """Row 4 for one buffer in its hold window (atest bench).

    read offset = V(ATEST_S) - V(ATEST_F), pin offset = V(OUTx) - V(INx); read_err_mv is the largest
    |read - pin| over the last span of the window, so a reading still on its way (an open or slow sense
    path) counts at its worst and can't pass by crossing the right value. The force path must conduct:
    |V(INx) - V(ATEST_F)| below max_force_err, or the run fails (the tester forces the tap + 20 mV, DR8).
    """
    a, b = end - span, end
    read = window(t, v_s - v_f, a, b)
    pin = window(t, v_out - v_in, a, b)
    force = float(np.max(np.abs(window(t, v_in - v_f, a, b))))
    if force >= max_force_err:
        raise WaveformError(f"force path does not conduct: |V(IN) - V(ATEST_F)| = {force * 1e3:.3f} mV")
    return {"read_err_mv": float(np.max(np.abs(read - pin))) * 1e3, "read_mv": float(read.mean()) * 1e3,
            "pin_mv": float(pin.mean()) * 1e3, "force_err_mv": force * 1e3}


def loop_figures(f, re, im, f_max_dc=10.0):
    """Phase margin and DC gain of a loop gain T = re + j im (pm bench, DR3, DR9).

    T must be positive at DC (negative feedback); exactly one crossing of |T| = 1, or no figure.
    """
    T = re + 1j * im
    mag = np.abs(T)
    if f[0] > f_max_dc:
        raise WaveformError(f"sweep starts at {f[0]:.3g} Hz, above {f_max_dc} Hz")
    if T[0].real <= 0:
        raise WaveformError("loop gain is not positive at DC: the loop is not negative feedback")
    above = mag > 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) != 1:
        raise WaveformError(f"{len(crossings)} unity crossings of the loop gain, exactly one needed")
    i = crossings[0]
    # interpolate on log |T| against log f
    x0, x1 = np.log10(f[i]), np.log10(f[i + 1])
    y0, y1 = np.log10(mag[i]), np.log10(mag[i + 1])
    xc = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    phase = np.unwrap(np.angle(T))
    ph = np.interp(xc, np.log10(f), np.degrees(phase))
    return {"pm_deg": 180.0 + ph, "ugf_hz": 10 ** xc, "dc_gain_db": 20 * np.log10(mag[0])}


def psrr_figure(f, re, im, f_max=1e5):
    """Worst supply rejection of VRHIGH - VRLOW from the sweep's start to f_max (VDD driven by 1 V ac)."""
    if f[-1] < f_max:
        raise WaveformError(f"sweep ends at {f[-1]:.3g} Hz, below {f_max:.3g} Hz")
    gain = np.abs(re + 1j * im)[f <= f_max]
    if not gain.max() > 0:
        raise WaveformError("no response to the supply at all: the ac source does not reach the circuit")
    return {"psrr_db": float(-20 * np.log10(gain.max()))}


def op_check(op, vdd_lo=10e-6, vdd_hi=1e-3, tol=0.02):
    """DR9: an .ac or .noise figure stands only on a live operating point (each reference within tol of
    nominal and a plausible supply current). op maps vrhigh, vrmid, vrlow and i_vdd to values."""
    bad = [f"{r} = {op[r]:.4f} V" for r in REFS if abs(op[r] - NOMINAL[r]) > tol]
    if not vdd_lo <= op["i_vdd"] <= vdd_hi:
        bad.append(f"supply current {op['i_vdd'] * 1e6:.1f} uA")
    if bad:
        raise WaveformError("operating point off: " + ", ".join(bad))


def output_current_figures(dv_mv, iout_ua, span_mv=100.0):
    """Peak source and sink current of a buffer with OUT held, its input error swept over +-span_mv
    (buffer block benches). iout is positive when sourced out of OUT; a positive input error must
    source and a negative one sink, or the stage is not a follower."""
    if dv_mv[0] > -span_mv + 1e-6 or dv_mv[-1] < span_mv - 1e-6:
        raise WaveformError(f"sweep {dv_mv[0]:.1f}..{dv_mv[-1]:.1f} mV does not cover +-{span_mv:.0f} mV")
    isrc, isnk = float(iout_ua.max()), float(-iout_ua.min())
    if not (iout_ua[-1] > 0 > iout_ua[0]):
        raise WaveformError(f"output current {iout_ua[0]:.1f} uA at {dv_mv[0]:.0f} mV and {iout_ua[-1]:.1f} uA at "
                            f"{dv_mv[-1]:.0f} mV: not a follower")
    return {"isrc_ua": isrc, "isnk_ua": isnk}


def buffer_kick_figures(t, vout, qin, vck, settle_time=250e-9, win=10e-9, idle_span=1e-6, idle_pp=50e-6,
                        charge_span=20e-9, min_delivered=0.9):
    """One DAC kick on a buffer alone (buffer block benches): the charge the input draws from its
    source, the largest |change of qin| (the integral of the input current, taken by the simulator on
    its own time points) over settle_time after the kick, and the output's error in the last win
    before settle_time against its idle value. The kick is where the DAC cap's top plate vck leaves
    its pre-charge; it must cover min_delivered of its way to OUT within charge_span."""
    pre = float(vck[0])
    moved = np.nonzero(np.abs(vck - pre) > 0.01 * abs(float(vout[0]) - pre))[0]
    if abs(float(vout[0]) - pre) < 10e-3 or len(moved) == 0:
        raise WaveformError("the DAC cap never kicked the output")
    tk = float(t[moved[0]])
    idle = settled(t, vout, tk - idle_span, tk - 2e-9, idle_pp)
    step = float(np.interp(tk + charge_span, t, vout)) - pre
    delivered = (float(np.interp(tk + charge_span, t, vck)) - pre) / step
    if delivered < min_delivered:
        raise WaveformError(f"the kick delivered {delivered:.0%} of its step within {charge_span * 1e9:.0f} ns")
    mask = (t >= tk) & (t <= tk + settle_time)
    charge = qin[mask] - float(np.interp(tk, t, qin))
    err = window(t, vout, tk + settle_time - win, tk + settle_time) - idle
    return {"qgate_fc": float(np.max(np.abs(charge))) * 1e15, "settle_mv": float(np.max(np.abs(err))) * 1e3,
            "kick_mv": float(np.min(vout[mask] - idle) if pre < idle else np.max(vout[mask] - idle)) * 1e3}


def settling_times(t, v, phases, level, band=0.2e-3, idle_span=1e-6, idle_pp=50e-6, switch_margin=1e-9,
                   min_kicks=12):
    """The kicked reference's settling time after each kick of a burst (model bench).

    For a kick onto reference r at tk, the time from tk until r last leaves idle +- band before its
    switch opens (switch_margin before the phase's falling edge), interpolated between samples; it must
    then stay within band to that end. The idle value is the reference's own before the burst, as the
    kick bench takes it. Refused (WaveformError): a time axis that does not rise or is not finite, a
    kick whose slot the waveform cuts short, a kick that never leaves the band or never settles into it.
    Returns one row per kick: {"t_kick", "ref", "from", "settle_s"}.
    """
    t = np.asarray(t, dtype=float)
    if len(t) < 2 or not np.all(np.isfinite(t)) or not np.all(np.diff(t) > 0):
        raise WaveformError("the time axis does not rise on every sample")
    kicks, first_ref = kicks_from_phases(t, phases, level)
    if len(kicks) < min_kicks:
        raise WaveformError(f"{len(kicks)} kicks, at least {min_kicks} needed")
    t0 = min([kicks[0][0]] + falling_edges(t, phases[first_ref], level)[:1]) - 1e-9
    idle = {r: settled(t, v[r], t0 - idle_span, t0, idle_pp) for r in REFS}
    rows = []
    prev = first_ref
    for tk, r, end_conn in kicks:
        if not any(f > tk for f in falling_edges(t, phases[r], level)):
            raise WaveformError(f"kick at {tk * 1e9:.1f} ns onto {r}: the waveform ends before its switch opens")
        end = end_conn - switch_margin
        mask = (t >= tk) & (t <= end)
        if mask.sum() < 3:
            raise WaveformError(f"kick at {tk * 1e9:.1f} ns: {mask.sum()} samples in its slot")
        ts, dev = t[mask], np.abs(v[r][mask] - idle[r])
        if not np.all(np.isfinite(dev)):
            raise WaveformError(f"kick at {tk * 1e9:.1f} ns onto {r}: not a number in the waveform")
        out = np.nonzero(dev > band)[0]
        if len(out) == 0:
            raise WaveformError(f"kick at {tk * 1e9:.1f} ns onto {r} never left idle +- {band * 1e3:.2g} mV")
        i = out[-1]
        if i == len(ts) - 1:
            raise WaveformError(f"kick at {tk * 1e9:.1f} ns onto {r} is not within {band * 1e3:.2g} mV of idle "
                                f"when its switch opens")
        # the crossing of the band between the last sample outside and the next one
        t_cross = ts[i] + (dev[i] - band) / (dev[i] - dev[i + 1]) * (ts[i + 1] - ts[i])
        rows.append({"t_kick": tk, "ref": r, "from": prev, "settle_s": t_cross - tk})
        prev = r
    return rows


def settle_error_pct(model_rows, ref_rows, max_skew=1e-9):
    """The worst over the kicks of |t_model - t_ref| / t_ref x 100 (model bench), kick by kick.

    Both lists come from settling_times on the same burst: the same number of kicks, onto the same
    references, at the same times within max_skew, or no figure. Returns (worst, per-kick list).
    """
    if not ref_rows or len(model_rows) != len(ref_rows):
        raise WaveformError(f"{len(model_rows)} model kicks against {len(ref_rows)} reference kicks")
    errs = []
    for m, r in zip(model_rows, ref_rows):
        if m["ref"] != r["ref"] or abs(m["t_kick"] - r["t_kick"]) > max_skew:
            raise WaveformError(f"kick at {r['t_kick'] * 1e9:.1f} ns onto {r['ref']} has no match in the model "
                                f"({m['ref']} at {m['t_kick'] * 1e9:.1f} ns)")
        if not r["settle_s"] > 0:
            raise WaveformError(f"kick at {r['t_kick'] * 1e9:.1f} ns: reference settling time {r['settle_s']}")
        errs.append(abs(m["settle_s"] - r["settle_s"]) / r["settle_s"] * 100)
    return max(errs), errs



# the pads bench's windows, in order: each case between two baselines (both pads unbonded)
PAD_WINDOWS = ("base", "f_vss", "base", "f_vdd", "base", "s_vss", "base", "s_vdd", "base")


def pads_figures(t, v, t0, tw, avg=1e-6, max_pp=20e-6, tol=0.02):
    """Test pads parked at a rail (pads bench, DR18). The run steps through PAD_WINDOWS, each tw long
    from t0; each window's value is its last avg, which must be settled within max_pp. A case's move is
    its value minus the mean of the base windows either side of it, for each reference and for VRHIGH -
    VRLOW; its pad current is the mean of ipf (F cases) or ips (S cases), out of the pad. The first
    base must be a live operating point (each reference within tol of nominal).

    Returns move_uv (the worst |move| over the cases), ipad_ua (the worst |pad current|) and the rows."""
    mean = {}
    for k in range(len(PAD_WINDOWS)):
        start, end = t0 + (k + 1) * tw - avg, t0 + (k + 1) * tw
        mean[k] = {r: settled(t, v[r], start, end, max_pp) for r in REFS}
        mean[k]["ipf"] = float(window(t, v["ipf"], start, end).mean())
        mean[k]["ips"] = float(window(t, v["ips"], start, end).mean())
    dead = [f"{r} = {mean[0][r]:.4f} V" for r in REFS if abs(mean[0][r] - NOMINAL[r]) > tol]
    if dead:
        raise WaveformError("pads: baseline off: " + ", ".join(dead))
    rows = {}
    for k, case in enumerate(PAD_WINDOWS):
        if case == "base":
            continue
        mv = {r: (mean[k][r] - 0.5 * (mean[k - 1][r] + mean[k + 1][r])) * 1e6 for r in REFS}
        mv["vdiff"] = mv["vrhigh"] - mv["vrlow"]
        mv["ipad_ua"] = mean[k]["ipf" if case.startswith("f") else "ips"] * 1e6
        rows[case] = mv
    return {
        "move_uv": max(abs(row[k]) for row in rows.values() for k in (*REFS, "vdiff")),
        "ipad_ua": max(abs(row["ipad_ua"]) for row in rows.values()),
        "rows": rows,
    }


def wake_figures(t, v, t_rise, t_end, band=0.2e-3, drift_span=2e-6, max_drift=0.1e-3, refs=REFS):
    """Wake-up of the references after EN rises at t_rise, up to t_end (pd bench, DR16).

    Each reference's settled value is its value at t_end; it must have moved by no more than max_drift
    over the last drift_span, or the run is too short to call it settled and yields no figure. wake is
    the time from t_rise after which every reference stays within band of its settled value; overshoot
    the largest excursion beyond the settled value in the direction of the reference's travel from
    t_rise. A reference that never leaves the band (it did not start from elsewhere) gives no figure.
    Returns {"wake_s", "overshoot_v", "drift_v", "settled": {ref: V}, "rows": {ref: (wake, overshoot)}}.
    """
    t = np.asarray(t, dtype=float)
    if len(t) < 2 or not np.all(np.isfinite(t)) or not np.all(np.diff(t) > 0):
        raise WaveformError("the time axis does not rise on every sample")
    if not t_rise + drift_span < t_end:
        raise WaveformError(f"wake window {t_rise:.4g}..{t_end:.4g} s shorter than the drift span")
    window(t, t, t_rise, t_end)  # refuses a window that the waveform does not cover
    mask = (t >= t_rise) & (t <= t_end)
    ts = t[mask]
    wake, over, drift, settled_v, rows = 0.0, 0.0, 0.0, {}, {}
    for r in refs:
        y = np.asarray(v[r], dtype=float)[mask]
        if not np.all(np.isfinite(y)):
            raise WaveformError(f"{r}: not a number in the wake window")
        final = float(np.interp(t_end, t, v[r]))
        moved = abs(final - float(np.interp(t_end - drift_span, t, v[r])))
        if moved > max_drift:
            raise WaveformError(f"{r} not settled: it moved {moved * 1e3:.3f} mV in the last "
                                f"{drift_span * 1e6:.2g} us of the wake window")
        dev = y - final
        out = np.nonzero(np.abs(dev) > band)[0]
        if len(out) == 0:
            raise WaveformError(f"{r} never left {band * 1e3:.2g} mV of its settled value after EN rose")
        i = out[-1]
        if i == len(ts) - 1:
            raise WaveformError(f"{r} is outside the band at the end of the wake window")
        # the crossing of the band between the last sample outside and the next one
        d0, d1 = abs(dev[i]), abs(dev[i + 1])
        t_in = ts[i] + (d0 - band) / (d0 - d1) * (ts[i + 1] - ts[i])
        sign = 1.0 if final >= y[0] else -1.0
        o = max(0.0, float(np.max(sign * dev)))
        rows[r] = (t_in - t_rise, o)
        settled_v[r] = final
        wake, over, drift = max(wake, t_in - t_rise), max(over, o), max(drift, moved)
    return {"wake_s": wake, "overshoot_v": over, "drift_v": drift, "settled": settled_v, "rows": rows}
