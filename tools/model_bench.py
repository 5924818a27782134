#!/usr/bin/env python3
"""ketref model bench: block benches give ketref_model its parameters; model and transistors take the same kick."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import model_defaults  # noqa: E402  (reads the defaults it writes into the model)
import post  # noqa: E402  (the block benches' reader of 'name value' files)
import waveform  # noqa: E402
from waveform import WaveformError  # noqa: E402

ROOT = Path.cwd()
BUFFERS = ("bufh", "bufm", "bufl")
KEY = {"bufh": "H", "bufm": "M", "bufl": "L"}
NOMINAL = {"vrhigh": 0.8, "vrmid": 0.6, "vrlow": 0.4}
GRID = np.arange(-100.0, 100.0 + 1e-9, 12.5)   # mV, the model's output current table (ketref_model NPT)
SIM_TIMEOUT = 3600                               # s, a run that hangs fails
JOBS = 2                                         # simulations at a time on the shared machine
GM_NAMES = ["frequency", "gh_re", "gh_im", "gm_re", "gm_im", "gl_re", "gl_im",
            "ch_re", "ch_im", "cm_re", "cm_im", "cl_re", "cl_im"]
KICK_NAMES = ["time", "vrhigh", "vrmid", "vrlow", "vota", "dac", "ph_h", "ph_m", "ph_l", "i_vdd"]
TWO_POLE_TOL = 0.10                              # rms relative error within which two poles stand for Gm
Z_T = 10e-9                                      # s, the time unit of the VOTA impedance's coefficients
NOTES = []                                       # '#' lines, printed after the figures or after the error


def note(text):
    NOTES.append(f"# {text}")


class BenchError(Exception):
    """A simulation or a parse failed: the bench prints no figure."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set (run through signoff)")
    return value


def figures(text):
    """The 'name = number' lines that a post script printed; an unparsed non-comment line fails."""
    out = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        m = re.fullmatch(r"(\w+) = ([-+0-9.eE]+|nan|inf)", line.strip())
        if not m:
            raise BenchError(f"unparsed line: {line.strip()}")
        out[m.group(1)] = float(m.group(2))
    return out


def hash_list(text, name):
    """A '# name: H 1.2, M 3.4, L 5.6' line of tools/post.py tmux, as {'H': 1.2, ...}."""
    m = re.search(rf"^# {name}: H ([-+0-9.eE]+), M ([-+0-9.eE]+), L ([-+0-9.eE]+)$", text, re.M)
    if not m:
        raise BenchError(f"no '# {name}' line in the mux bench's output")
    return dict(zip("HML", (float(x) for x in m.groups())))


class Corner:
    """One corner's run folder: the top's copies without the leaves, the decks, ngspice and Icarus."""

    def __init__(self):
        self.dir = Path(env("SIGNOFF_DIR")).resolve()
        self.header = Path(env("SIGNOFF_HEADER")).resolve().read_text()
        self.netlist = Path(env("SIGNOFF_NETLIST")).resolve()
        self.vdd = float(env("SIGNOFF_VDD"))
        cells = set(re.findall(r"^\s*\.subckt\s+(\S+)", self.netlist.read_text(), re.M | re.I))
        if not {"ketref_bufh", "ketref_bufm", "ketref_bufl", "ketref_ladder"} <= {c.lower() for c in cells}:
            raise BenchError(f"{self.netlist} lacks a leaf cell: {sorted(cells)}")
        self.cells = {c.lower() for c in cells}
        # spice/ketref.spice and spice/ketref_core.spice without the .include of a leaf that the
        # netlist holds (extracted), so that no schematic leaf comes in beside it (DR11)
        self.top = self.copy_without_leaves(ROOT / "spice/ketref.spice")
        self.core = self.copy_without_leaves(ROOT / "spice/ketref_core.spice")

    def copy_without_leaves(self, src):
        out = []
        for line in src.read_text().splitlines():
            m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if m:
                target = m.group(1).strip("\"'")
                if Path(target).stem.lower() in self.cells:
                    continue
                if target == "ketref_core.spice":
                    line = f".include {self.dir / 'ketref_core.spice'}"
                else:
                    raise BenchError(f"{src}: an .include the bench does not know: {target}")
            out.append(line)
        path = self.dir / src.name
        path.write_text("\n".join(out) + "\n")
        return path

    def deck(self, src, sub, edits=()):
        """src through the corner's header and netlist into sub/run.sp; edits are (old, new) that must
        each match exactly once."""
        d = self.dir / sub
        d.mkdir(parents=True, exist_ok=True)
        text = src.read_text()
        for old, new in edits:
            if text.count(old) != 1:
                raise BenchError(f"{src}: '{old}' found {text.count(old)} times, once expected")
            text = text.replace(old, new)
        body = []
        for line in text.splitlines():
            m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if m:
                target = m.group(1).strip("\"'")
                if target == "spice/ketref.spice":
                    line = f".include {self.top}"
                elif (d / target).is_file():
                    line = f".include {d / target}"
                else:
                    line = f".include {ROOT / target}"
            body.append(line)
        (d / "run.sp").write_text(f"* {sub}, corner {env('SIGNOFF_CORNER')}\n" + self.header
                                  + f".include {self.netlist}\n" + "\n".join(body) + "\n")
        return d

    def ngspice(self, d):
        """ngspice single-threaded on d/run.sp; a non-zero exit or an error line in its log fails."""
        log = d / "run.log"
        try:
            with open(log, "w") as f:
                rc = subprocess.run(["ngspice", "-D", "num_threads=1", "-b", "run.sp"], cwd=d, stdout=f,
                                    stderr=subprocess.STDOUT, timeout=SIM_TIMEOUT).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"{d.name}: ngspice timed out after {SIM_TIMEOUT} s") from None
        text = log.read_text(errors="replace")
        bad = [ln for ln in text.splitlines() if re.search(r"\berror\b|fatal|timestep too small|aborted", ln, re.I)]
        if rc != 0 or bad:
            raise BenchError(f"{d.name}: ngspice failed (exit {rc}): {bad[:2]}; see {log}")
        return d

    def post(self, kind, d):
        """tools/post.py KIND on d, as signoff runs it after a deck bench; its failure fails."""
        r = subprocess.run([sys.executable, str(ROOT / "tools/post.py"), kind, "--dir", str(d)],
                           cwd=ROOT, capture_output=True, text=True)
        (d / "post.log").write_text(r.stdout + r.stderr)
        if r.returncode != 0:
            raise BenchError(f"{d.name}: tools/post.py {kind} failed: {r.stdout.strip()} {r.stderr.strip()}")
        return r.stdout


# ---- the runs -------------------------------------------------------------------------------------------

def block(c, name, ib=None):
    """A block bench (benches/blocks/NAME.sp) at the corner and its figures; a buffer's with its IB (and its
    twin's, the held curve's) at ib (A), the current ketref_bias gives it, in place of the bench's 5 uA; the
    mux's with its IBT at ib likewise."""
    kind = "buffer" if name in BUFFERS else name
    src = ROOT / f"benches/blocks/{name}.sp"
    if ib is None:
        edits = []
    elif name == "tmux":
        edits = ibt_edits(src.read_text(), ib, src.name)
    else:
        edits = bias_edits(src.read_text(), ib, src.name)
    d = c.ngspice(c.deck(src, name, edits))
    out = c.post(kind, d)
    return name, (d, out, figures(out))


def bias_edits(text, ib, what):
    """The (old, new) lines that set a buffer block bench's two bias sources, IIB (the follower's) and IIB2
    (its twin's, which holds the curve), from the bench's 5 uA to ib (A)."""
    lines = re.findall(r"^IIB2?\s+\S+\s+\S+\s+DC\s+5u$", text, re.M)
    if sorted(ln.split()[0] for ln in lines) != ["IIB", "IIB2"]:
        raise BenchError(f"{what}: bias sources {lines}, expected 'IIB ... DC 5u' and 'IIB2 ... DC 5u'")
    return [(ln, ln[:-2] + f"{ib:.6e}") for ln in lines]


def ibt_edits(text, ib, what):
    """The (old, new) line that sets the mux block bench's IBT, its followers' bias, from 5 uA to ib (A)."""
    lines = re.findall(r"^IBT\s+\S+\s+\S+\s+DC\s+5u$", text, re.M)
    if len(lines) != 1:
        raise BenchError(f"{what}: bias sources {lines}, expected one 'IBT ... DC 5u'")
    return [(lines[0], lines[0][:-2] + f"{ib:.6e}")]


def bias_currents(c):
    """The current ketref_bias gives each follower's own diode and the test mux's follower bias (IBT) with
    5 uA into IBIAS, the followers and the mux at rest (benches/model/bias.sp): the mean of the last
    microsecond of its transient, which must be at rest. The buffer block benches, gm.sp and the mux's block
    bench then run at these currents, as the chip's blocks do."""
    d = c.ngspice(c.deck(ROOT / "benches/model/bias.sp", "bias_in"))
    if re.search(r"transient op", (d / "run.log").read_text(errors="replace"), re.I):
        raise BenchError("bias_in: the operating point fell back to a transient one")
    v = waveform.read(d / "bias.wav", ["time", "ib_h", "ib_m", "ib_l", "ib_t"], min_rows=100)
    last = v["time"] >= v["time"][-1] - 1e-6
    out = {}
    for b, col in [(b, f"ib_{KEY[b].lower()}") for b in BUFFERS] + [("tmux", "ib_t")]:
        i = v[col][last]
        if not (np.all(i > 2.5e-6) and np.all(i < 10e-6)) or np.ptp(i) > 1e-3 * abs(i.mean()):
            raise BenchError(f"bias_in: {b}'s bias is not at rest near 5 uA ({i.min():.4g} to {i.max():.4g} A)")
        out[b] = float(i.mean())
    note("bias from ketref_bias (5 uA into IBIAS), each follower at rest: "
         + ", ".join(f"{KEY[b]} {out[b] * 1e6:.4g} uA" for b in BUFFERS) + f"; the mux's IBT {out['tmux'] * 1e6:.4g} uA")
    return out


def passives(c):
    """The corner's capacitances and resistances that the model takes from the netlists
    (benches/model/passives.sp): Cdec, Cu, Cf, the DAC's cap and its node, the mux at each buffer input,
    VRHIGH's series rppd, the DAC switch and the force paths."""
    top = (ROOT / "spice/ketref.spice").read_text()
    kick = (ROOT / "benches/kick.sp").read_text()
    lines = []
    for inst, key, text in (("XCdh", "cdec_h", top), ("XCdm", "cdec_m", top), ("XCdl", "cdec_l", top),
                            ("XCu1", "cu", top), ("XCf", "cf", top), ("XCdac", "cdac", kick)):
        m = re.search(rf"^{inst}\s+\S+\s+\S+\s+(cap_cmim\b.*)$", text, re.M)
        if not m:
            raise BenchError(f"no cap_cmim instance {inst} in the netlists")
        lines.append(f"{inst} c_{key} 0 {m.group(1)}")
    m = re.search(r"^XRdh\s+\S+\s+\S+\s+\S+\s+(rppd\b.*)$", top, re.M)
    if not m:
        raise BenchError("no rppd XRdh in series with VRHIGH's Cdec in spice/ketref.spice")
    lines.append(f"XRdh r_dec 0 0 {m.group(1)}")
    nodes = {"vrhigh": "sw", "dac": "swb", "ph_h": "ph", "phb_h": "phb", "0": "0", "vdd": "vdd"}
    for inst in ("XSNH", "XSPH"):
        m = re.search(rf"^{inst}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos\b.*)$", kick, re.M)
        if not m or not all(n in nodes for n in m.groups()[:4]):
            raise BenchError(f"benches/kick.sp: the DAC switch {inst} is not as the bench expects")
        lines.append(f"{inst} " + " ".join(nodes[n] for n in m.groups()[:4]) + f" {m.group(5)}")
    # the DAC's node: its cap and the six switch devices, open, their reference ends held
    lines.append("XDCdac dacn 0 " + re.search(r"^XCdac\s+\S+\s+\S+\s+(cap_cmim\b.*)$", kick, re.M).group(1))
    open_nodes = {"vrhigh": "rh", "vrmid": "rm", "vrlow": "rl", "dac": "dacn", "0": "0", "vdd": "vdd",
                  "ph_h": "off", "ph_m": "off", "ph_l": "off", "phb_h": "vdd", "phb_m": "vdd", "phb_l": "vdd"}
    for inst in ("XSNH", "XSPH", "XSNM", "XSPM", "XSNL", "XSPL"):
        m = re.search(rf"^{inst}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos\b.*)$", kick, re.M)
        if not m or not all(n in open_nodes for n in m.groups()[:4]):
            raise BenchError(f"benches/kick.sp: the DAC switch {inst} is not as the bench expects")
        lines.append(f"XD{inst[1:]} " + " ".join(open_nodes[n] for n in m.groups()[:4]) + f" {m.group(5)}")
    d = c.dir / "passives"
    d.mkdir(parents=True, exist_ok=True)
    (d / "passives.inc").write_text("* written by tools/model_bench.py from spice/ketref.spice and benches/kick.sp\n"
                                    + "\n".join(lines) + "\n")
    c.ngspice(c.deck(ROOT / "benches/model/passives.sp", "passives"))
    try:
        v = post.read_values(d / "passives.txt")
    except WaveformError as e:
        raise BenchError(str(e)) from None
    want = ["c_cdec_h", "c_cdec_m", "c_cdec_l", "c_cu", "c_cf", "c_cdac", "c_dacnode", "c_mux_h", "c_mux_m",
            "c_mux_l", "r_dec_h", "r_sw_h", "r_sw_m", "r_sw_l", "r_force_h", "r_force_m", "r_force_l"]
    try:
        for b in "hml":
            v[f"r_force_{b}"] = (v[f"dforce1_{b}"] - v[f"dforce0_{b}"]) / 1e-6
    except KeyError as e:
        raise BenchError(f"passives.txt lacks {e}") from None
    missing = [k for k in want if k not in v]
    if missing:
        raise BenchError(f"passives.txt lacks {missing}")
    for k in want:
        if not v[k] > 0:
            raise BenchError(f"passives: {k} = {v[k]}")
    return "passives", (d, "", v)


def fit_impedance(f, z, nn=3, nd=4, band=(3e5, 3e8), iters=20):
    """Z(s) = (b0 + b1 u + ... ) / (a0 + a1 u + ... + u^nd), u = s Z_T, closest to z over the band
    (Sanathanan-Koerner iterations on the relative error); returns b, a (a monic) and the rms relative
    error. Every pole must lie in the left half plane."""
    m = (f >= band[0]) & (f <= band[1])
    u, h = 2j * math.pi * f[m] * Z_T, z[m]
    den = np.ones(len(u), complex)
    for _ in range(iters):
        cols = [u ** k / den for k in range(nn + 1)] + [-h * u ** k / den for k in range(nd)]
        a_mat = np.array(cols).T / np.abs(h)[:, None]
        rhs = h * u ** nd / den / np.abs(h)
        x = np.linalg.lstsq(np.vstack([a_mat.real, a_mat.imag]), np.concatenate([rhs.real, rhs.imag]),
                            rcond=None)[0]
        b, a = x[:nn + 1], np.concatenate([x[nn + 1:], [1.0]])
        den = np.polyval(a[::-1], u)
    err = float(np.sqrt(np.mean(np.abs(np.polyval(b[::-1], u) / den - h) ** 2 / np.abs(h) ** 2)))
    if np.any(np.roots(a[::-1]).real >= 0):
        raise BenchError("the fitted VOTA impedance has a pole in the right half plane")
    return b, a, err


def vota_impedance(c):
    """V(VOTA) for 1 A into VOTA, the OTA in its ladder loop (benches/model/zota.sp)."""
    return "zota", (c.ngspice(c.deck(ROOT / "benches/model/zota.sp", "zota")), "", None)


def gm_sweep(c, ib):
    """Each buffer's transconductance against frequency at each input error (benches/model/gm.sp), each IB
    at ib[buffer] (A)."""
    edits = [(".param ib_h=5u ib_m=5u ib_l=5u\n",
              ".param " + " ".join(f"ib_{KEY[b].lower()}={ib[b]:.6e}" for b in BUFFERS) + "\n")]
    return "gm", (c.ngspice(c.deck(ROOT / "benches/model/gm.sp", "gm", edits)), "", None)


def power_down(c):
    """benches/pd.sp on the transistors (DR16): the supply current with EN low and the wake-up time."""
    d = c.ngspice(c.deck(ROOT / "benches/pd.sp", "pd"))
    out = c.post("pd", d)
    return "pd", (d, out, figures(out))


def transistor_kick(c):
    """benches/kick.sp on the transistors, with the supply current written beside the references."""
    edits = [("v(ph_h) v(ph_m) v(ph_l)\n", "v(ph_h) v(ph_m) v(ph_l) i(vdd)\n"),
             ("wrdata kick.wav vrhigh vrmid vrlow vota dac ph_h ph_m ph_l\n",
              "let i_vdd = -i(vdd)\nwrdata kick.wav vrhigh vrmid vrlow vota dac ph_h ph_m ph_l i_vdd\n")]
    d = c.ngspice(c.deck(ROOT / "benches/kick.sp", "kick", edits))
    return "kick", (d, "", None)


# ---- the model's parameters -----------------------------------------------------------------------------

def fit_gm(f, g, band=(1e6, 40e6)):
    """Gm(s) = gm / ((1 + s/pa)(1 + s/pb)) closest to g over the band (relative complex error):
    returns gm, pa, pb (rad/s, pa <= pb) and the rms relative error."""
    m = (f >= band[0]) & (f <= band[1])
    if m.sum() < 10:
        raise BenchError(f"{m.sum()} points of the transconductance sweep in {band} Hz")
    s, g = 2j * math.pi * f[m], g[m]
    grid = 2 * math.pi * np.logspace(6.5, 9.5, 151)
    ia, ib = np.triu_indices(len(grid))
    pa, pb = grid[ia], grid[ib]
    h = 1 / ((1 + s[None, :] / pa[:, None]) * (1 + s[None, :] / pb[:, None]))
    w = 1 / np.abs(g) ** 2
    gm = np.real(np.sum(np.conj(h) * g * w, axis=1)) / np.sum(np.abs(h) ** 2 * w, axis=1)
    err = np.sqrt(np.mean(np.abs(gm[:, None] * h - g) ** 2 * w, axis=1))
    i = int(np.argmin(err))
    if not gm[i] > 0 or pb[i] >= grid[-1] * 0.99 or pa[i] <= grid[0] * 1.01:
        raise BenchError(f"no two-pole Gm fits (gm {gm[i]:.3g} A/V, poles {pa[i]:.3g} {pb[i]:.3g} rad/s)")
    return float(gm[i]), float(pa[i]), float(pb[i]), float(err[i])


def fit_gm_excess(f, g, band=(1e5, 40e6)):
    """Gm(s) = (g0 + gx (s/px) / (1 + s/px)) / ((1 + s/pa)(1 + s/pb)) closest to g over the band (relative
    complex error), g0 the sweep's DC value (its first point) and gx >= 0: the transconductance's excess
    above its DC value that rises at px. Returns gx, px, pa, pb (rad/s, pa <= pb) and the rms relative
    error; gx = 0 is the two-pole fit."""
    m = (f >= band[0]) & (f <= band[1])
    if m.sum() < 10 or f[m][0] > 1.01 * band[0]:
        raise BenchError(f"{m.sum()} points of the transconductance sweep in {band} Hz")
    s, g = 2j * math.pi * f[m], g[m]
    g0 = float(g[0].real)
    grid = 2 * math.pi * np.logspace(6.5, 9.5, 151)
    ia, ib = np.triu_indices(len(grid))
    pa, pb = grid[ia], grid[ib]
    p = (1 + s[None, :] / pa[:, None]) * (1 + s[None, :] / pb[:, None])
    w = 1 / np.abs(g) ** 2
    rest = g[None, :] - g0 / p
    best = None
    for px in 2 * math.pi * np.logspace(6, 7.6, 33):
        h = (s / px) / (1 + s / px) / p
        gx = np.maximum(np.real(np.sum(np.conj(h) * rest * w, axis=1)) / np.sum(np.abs(h) ** 2 * w, axis=1), 0)
        err = np.sqrt(np.mean(np.abs(gx[:, None] * h - rest) ** 2 * w, axis=1))
        i = int(np.argmin(err))
        if best is None or err[i] < best[4]:
            best = (float(gx[i]), float(px), float(pa[i]), float(pb[i]), float(err[i]))
    if not g0 > 0 or best[3] >= grid[-1] * 0.99 or best[2] <= grid[0] * 1.01:
        raise BenchError(f"no Gm with a fast path fits (g0 {g0:.3g} A/V, poles {best[2]:.3g} {best[3]:.3g} rad/s)")
    return best


def unity_gain(f, t):
    """Frequency (Hz) where |t| crosses 1, once, interpolated on log scales."""
    mag = np.abs(t)
    idx = np.nonzero((mag[:-1] > 1) & (mag[1:] <= 1))[0]
    if len(idx) != 1:
        raise BenchError(f"{len(idx)} unity crossings of a loop gain")
    i = idx[0]
    x0, x1, y0, y1 = np.log10(f[i]), np.log10(f[i + 1]), np.log10(mag[i]), np.log10(mag[i + 1])
    return 10 ** (x0 - y0 * (x1 - x0) / (y1 - y0))


def capacitance(f, i, what, band=(1e6, 10e6)):
    """The capacitance (F) of a current i (A) into a node for 1 V ac across it, Im(i) / (2 pi f), the
    mean over the band; it must hold within 10% over the band, or it is not a capacitance."""
    m = (f >= band[0]) & (f <= band[1])
    c = np.imag(i[m]) / (2 * math.pi * f[m])
    if m.sum() < 3 or np.max(np.abs(c - c.mean())) > 0.1 * abs(c.mean()):
        raise BenchError(f"{what}: not a capacitance from {band[0]:.3g} to {band[1]:.3g} Hz "
                         f"({c.min():.3g} to {c.max():.3g} F)")
    return float(c.mean())


def buffer_params(b, d, gm_dir, fig, c_dec, r_dec, c_dac):
    """One follower: I(e) from the block bench's output current curve with OUT held, shifted by the
    offset so that it is zero at rest; the mirror poles PA(e), PB(e) from its transconductance at each
    e (gm.sp); offset and quiescent current. The poles at rest with the block bench's load must give
    the block bench's GBW with Cdec + 4 pF (the linear part, DR12)."""
    vos_mv = fig["offset_mv"]
    v = waveform.read(d / "iout.wav", ["v-sweep", "iout_ua", "dv_mv"])
    dv, iout = v["dv_mv"], v["iout_ua"] * 1e-6
    if not np.all(np.diff(dv) > 0) or dv[0] > -100 - abs(vos_mv) + 1 or dv[-1] < 100 - abs(vos_mv) - 1:
        raise BenchError(f"{d.name}: iout.wav does not cover the model's +-100 mV")
    # the curve at input error e (from rest) is the held curve at e - offset
    curve = np.interp(GRID - vos_mv, dv, iout) - np.interp(-vos_mv, dv, iout)
    if not np.all(np.diff(curve) > 0):
        raise BenchError(f"{b}: the output current does not rise with the input error (the model reads it backwards)")
    col = {"bufh": "gh", "bufm": "gm", "bufl": "gl"}[b]
    poles, fast = [], []
    for k, e in enumerate(GRID):
        w = waveform.read(gm_dir / f"gm_{k}", GM_NAMES)
        # the current sourced out of OUT for a rise of INN is -Gm
        g = -(w[f"{col}_re"] + 1j * w[f"{col}_im"])
        gm, pa, pb, err = fit_gm(w["frequency"], g)
        # two poles only fall: where they miss Gm by more than the bench's 10% and |Gm| rises above its DC
        # value within the band by more than the fast-path fit's own rms error (a rise that the fit
        # resolves), a fast path carries the excess (px stands in, unused, where it does not)
        gx, px = 0.0, 2 * math.pi * 10e6
        band = (w["frequency"] >= 1e5) & (w["frequency"] <= 40e6)
        rise = np.max(np.abs(g[band])) / abs(g[band][0]) - 1
        if err > TWO_POLE_TOL and rise > 0:
            fit = fit_gm_excess(w["frequency"], g)
            if rise > fit[4]:
                gx, px, pa, pb, err = fit
                fast.append(f"{e:+.1f} mV {gx * 1e3:.3g} mS at {px / 2e6 / math.pi:.3g} MHz (rise {rise:.1%}, "
                            f"fit {err:.1%})")
        poles.append((pa, pb, gx, px))
        if k == len(GRID) // 2:
            f, s = w["frequency"], 2j * math.pi * w["frequency"]
            # the block bench's load: the DAC's cap on OUT, Cdec behind its series resistor
            z = 1 / (s * c_dac + 1 / (r_dec + 1 / (s * c_dec)))
            fu = unity_gain(f, (gm + gx * (s / px) / (1 + s / px)) / ((1 + s / pa) * (1 + s / pb)) * z)
            rest = (gm, pa, pb, err, fu)
            # the pair's coupling of INN (OUT) onto INP: the charge INP's source takes, per volt
            c_cpl = capacitance(f, w[f"c{col[1]}_re"] + 1j * w[f"c{col[1]}_im"], f"{b}'s coupling INN to INP")
    gm, pa, pb, err, fu = rest
    slope = (np.interp(2.0 - vos_mv, dv, iout) - np.interp(-2.0 - vos_mv, dv, iout)) / 4e-3
    note(f"{b}: at rest gm {gm * 1e3:.4g} mS (curve's slope {slope * 1e3:.4g} mS), poles {pa / 2e6 / math.pi:.4g} "
         f"and {pb / 2e6 / math.pi:.4g} MHz, fit error {err:.2%}; GBW with Cdec + 4 pF {fu / 1e6:.4g} MHz, "
         f"block bench {fig['gbw_mhz']:.4g} MHz")
    if abs(fu / 1e6 / fig["gbw_mhz"] - 1) > 0.1:
        raise BenchError(f"{b}: the model's GBW with Cdec + 4 pF, {fu / 1e6:.4g} MHz, is not the block bench's "
                         f"{fig['gbw_mhz']:.4g} MHz")
    note(f"{b}: fast path at " + ("; ".join(fast) if fast else "no error (|Gm| never rises above its DC value)"))
    w = waveform.read(gm_dir / "gm_in", ["frequency", "ch_re", "ch_im", "cm_re", "cm_im", "cl_re", "cl_im"])
    c_inp = -capacitance(w["frequency"], w[f"c{col[1]}_re"] + 1j * w[f"c{col[1]}_im"], f"{b}'s INP")
    note(f"{b}: INP's own capacitance {c_inp * 1e15:.4g} fF, coupling from INN {c_cpl * 1e15:.4g} fF")
    # the fast path's current X(e): its excess transconductance integrated from rest (trapezoids)
    gx = np.array([q[2] for q in poles])
    steps = 0.5 * (gx[1:] + gx[:-1]) * np.diff(GRID) * 1e-3
    x = np.concatenate([[0.0], np.cumsum(steps)])
    x = x - x[len(GRID) // 2]
    return {"VOS": vos_mv * 1e-3, "IQ": fig["iq_ua"] * 1e-6, "CDEC": c_dec, "RDEC": r_dec, "C_CPL": c_cpl,
            "C_INP": c_inp}, \
        np.column_stack([curve, [q[0] for q in poles], [q[1] for q in poles], x, [q[3] for q in poles]])


def model_params(runs):
    """Every parameter of ketref_model at the corner, and each follower's tables."""
    pas = runs["passives"][2]
    p, curves = {}, {}
    for b in BUFFERS:
        k = KEY[b]
        r_dec = pas["r_dec_h"] if b == "bufh" else 0.0
        bp, curves[b] = buffer_params(b, runs[b][0], runs["gm"][0], runs[b][2], pas[f"c_cdec_{k.lower()}"], r_dec,
                                      pas["c_cdac"])
        for name, value in bp.items():
            p[f"{name}_{k}"] = value
    r = post.read_values(runs["ladder"][0] / "block.txt")
    ra, rb, rc, rd = (r[f"r{u}_ohm"] for u in "abcd")
    total = ra + rb + rc + rd
    p["RU"], p["BETA"], p["K06"] = total / 4, (rc + rd) / total, (rb + rc + rd) / total
    ota = runs["ota"][2]
    a0 = 10 ** (ota["a0_db"] / 20)
    vbg = 0.4  # the OTA block bench's VBGS
    # the bench's MID - VBG holds the finite-gain error: VBG + VOS_OTA = MID (1 + 1 / (A0 beta))
    p["A0_OTA"] = a0
    p["VOS_OTA"] = (vbg + ota["offset_mv"] * 1e-3) * (1 + 1 / (a0 * p["BETA"])) - vbg
    p["IQ_OTA"] = ota["iq_ua"] * 1e-6
    # the bias block's own supply current: its master branch and the mirrors, less what its ports source
    # into the followers' and the mux's diodes (IBH, IBM, IBT), which their benches count
    p["IQ_BIAS"] = runs["bias"][2]["own_ua"] * 1e-6
    # the mux in normal mode at the IBT ketref_bias gives it: IBT into its follower bias diode, the off
    # middle nodes' followers and the load swap's sinks, which draw from the references (their followers
    # source it from VDD)
    mux_op = post.read_values(runs["tmux"][0] / "block.txt")
    p["IQ_TMUX"] = mux_op["idd_normal"] + mux_op["iref_normal"]
    note(f"mux in normal mode: {mux_op['idd_normal'] * 1e6:.4g} uA from VDD (IBT included), "
         f"{mux_op['iref_normal'] * 1e6:.4g} uA from the references")
    # the mux: tap switches; the sense path (T-switch and pad rppd) in the offset test, which the model
    # also takes for the reference read: the same devices at the same level (OUTx), the read's own value
    # printed beside it
    mux = runs["tmux"][1]
    read = hash_list(mux, "ron_read_kohm")
    for name, table in (("R_TAP", hash_list(mux, "ron_tap_kohm")), ("R_SENSE", hash_list(mux, "ron_test_kohm"))):
        for k, value in table.items():
            p[f"{name}_{k}"] = value * 1e3
    note("sense path (kOhm), offset test against reference read: "
         + ", ".join(f"{k} {p[f'R_SENSE_{k}'] / 1e3:.4g} / {read[k]:.4g}" for k in "HML"))
    top = (ROOT / "spice/ketref.spice").read_text()
    for k in "HML":
        p[f"R_FORCE_{k}"] = pas[f"r_force_{k.lower()}"]
        # the input node: INP's own capacitance, the mux's there and the wire estimate of ketref.spice
        m = re.search(rf"^CWin{k.lower()}\s+\S+\s+\S+\s+(\S+)", top, re.M)
        if not m:
            raise BenchError(f"no wire estimate CWin{k.lower()} in spice/ketref.spice")
        p[f"C_IN_{k}"] = p.pop(f"C_INP_{k}") + pas[f"c_mux_{k.lower()}"] + post.spice_number(m.group(1))
    v = waveform.read(runs["zota"][0] / "zota.wav", ["frequency", "zre", "zim"])
    zb, za, zerr = fit_impedance(v["frequency"], v["zre"] + 1j * v["zim"])
    if zerr > 0.05:
        raise BenchError(f"the VOTA impedance fits only within {zerr:.1%}")
    poles = np.roots(za[::-1]) / Z_T / (2 * math.pi * 1e6)
    note(f"VOTA impedance: fit error {zerr:.2%}, poles "
         + ", ".join(f"{q.real:.3g}{q.imag:+.3g}j" for q in poles) + " MHz")
    p["Z_T"] = Z_T
    # power-down: ketref's supply current with EN low and its wake-up time, the pd bench's worst
    pd = runs["pd"][2]
    p["IDD_PD"], p["T_WAKE"] = pd["idd_off_ua"] * 1e-6, pd["wake_us"] * 1e-6
    for k in range(4):
        p[f"Z_B{k}"] = zb[k]
        p[f"Z_A{k}"] = za[k]
    for name, value in p.items():
        if not math.isfinite(value):
            raise BenchError(f"model parameter {name} = {value}")
    return p, curves


def model_kick(c, p, curves, pas):
    """ketref_model with the corner's parameters through benches/model/kick_tb.sv in Icarus."""
    d = c.dir / "model"
    d.mkdir(parents=True, exist_ok=True)
    # e; I(e), PA(e), PB(e), X(e), PX(e), each of H, M, L (ketref_model's CURVE_FILE)
    rows = [f"{e * 1e-3:.6e} " + " ".join(f"{curves[b][i, col]:.6e}" for col in range(5) for b in BUFFERS)
            for i, e in enumerate(GRID)]
    (d / "curves.txt").write_text("\n".join(rows) + "\n")
    items = [f".{name}({value:.9e})" for name, value in sorted(p.items())] + [f'.CURVE_FILE("{d / "curves.txt"}")']
    (d / "model_params.svh").write_text(",\n".join(items) + "\n")
    tb = [f"-Pkick_tb.VDD_V={c.vdd}", f"-Pkick_tb.C_DAC={pas['c_dacnode']:.9e}",
          f"-Pkick_tb.R_SW_H={pas['r_sw_h']:.6e}", f"-Pkick_tb.R_SW_M={pas['r_sw_m']:.6e}",
          f"-Pkick_tb.R_SW_L={pas['r_sw_l']:.6e}"]
    icarus(d, "kick", tb)
    return d


def icarus(d, name, params):
    """benches/model/NAME_tb.sv around rtl/ketref_model.sv in Icarus, in d with d/model_params.svh; a
    compile or run that fails or warns fails."""
    for cmd in (["iverilog", "-g2012", "-I", str(d), *params, "-o", str(d / f"{name}.vvp"),
                 str(ROOT / "rtl/ketref_model.sv"), str(ROOT / f"benches/model/{name}_tb.sv")],
                ["vvp", "-n", str(d / f"{name}.vvp")]):
        r = subprocess.run(cmd, cwd=d, capture_output=True, text=True, timeout=SIM_TIMEOUT)
        (d / f"{name}.{Path(cmd[0]).name}.log").write_text(r.stdout + r.stderr)
        if r.returncode != 0 or re.search(r"error|fatal|warning", r.stdout + r.stderr, re.I):
            raise BenchError(f"{name}: {cmd[0]} failed (exit {r.returncode}): {(r.stdout + r.stderr).strip()[:300]}")


def model_power_down(c, d, p):
    """ketref_model with the corner's parameters through benches/model/pd_tb.sv: EN low for 2 us, then
    high for 1.5 T_WAKE + 3 us (the wake window must hold its settling and the drift check's 2 us)."""
    t_en = 2e-6
    t_stop = t_en + 1.5 * p["T_WAKE"] + 3e-6
    icarus(d, "pd", [f"-Ppd_tb.VDD_V={c.vdd}", f"-Ppd_tb.T_EN={t_en:.6e}", f"-Ppd_tb.T_STOP={t_stop:.6e}"])
    return d / "pd.wav", t_en


def defaults_error(p, curves, shipped):
    """The model's shipped defaults (shipped: model_defaults.shipped() of rtl/ketref_model.sv, the parameters
    and tables that tools/model_defaults.py writes) against this run's parameters and tables, in %: each
    parameter's |default - run| / |run|, and each table's largest |default - run| over its follower's largest
    |run| (a table that is zero in the run and in the defaults: 0; a zero run value against a non-zero
    default: 100)."""
    params, tables = shipped
    err = {}
    for name, run in sorted(p.items()):
        if name not in params:
            raise BenchError(f"rtl/ketref_model.sv has no default for the parameter {name}")
        err[name] = (100.0 * abs(params[name] - run) / abs(run) if run != 0
                     else (0.0 if params[name] == 0 else 100.0))
    n = len(GRID)
    for t, name in enumerate(model_defaults.TABLES):
        if len(tables[name]) != 3 * n:
            raise BenchError(f"rtl/ketref_model.sv: table {name} holds {len(tables[name])} values, {3 * n} expected")
        for k, b in enumerate(BUFFERS):
            run = curves[b][:, t]
            diff = np.max(np.abs(np.array(tables[name][k * n:(k + 1) * n]) - run))
            scale = np.max(np.abs(run))
            err[f"{name}_{KEY[b]}"] = float(100.0 * diff / scale if scale > 0 else (0.0 if diff == 0 else 100.0))
    return err


# ---- the one measurement of both ------------------------------------------------------------------------

def measure_kick(path):
    """The one measurement of both kicks: settling times, idle values, the kick bench's settle_mv and the
    idle supply current."""
    v = waveform.read(path, KICK_NAMES, min_rows=1000)
    phases, level = measure.kick_phases(v)
    fig = measure.kick_figures(v["time"], v, phases, level)
    rows = measure.settling_times(v["time"], v, phases, level)
    t0 = rows[0]["t_kick"]
    idd = measure.settled(v["time"], v["i_vdd"], t0 - 1e-6, t0 - 3e-9, max_pp=float("inf"))
    return {"rows": rows, "idle": fig["idle"], "settle_mv": fig["worst_mv"][250e-9], "idd": idd}


def measure_power_down(path, t_en):
    """The model's power-down as the pd bench measures the transistors': the mean supply current over the
    last microsecond before EN rises (from 10 ns before it), the wake-up time and overshoot after it."""
    v = waveform.read(path, ["time", "vrhigh", "vrmid", "vrlow", "en", "idd"], min_rows=1000)
    t = v["time"]
    rises = waveform.rising_edges(t, v["en"], float(np.max(v["en"])) / 2)
    if len(rises) != 1 or abs(rises[0] - t_en) > 2e-9:
        raise BenchError(f"the model's EN rises at {rises}, once at {t_en:.4g} s expected")
    off = waveform.window(t, v["idd"], rises[0] - 1e-6, rises[0] - 10e-9)
    fig = measure.wake_figures(t, v, rises[0], float(t[-1]))
    return {"idd_off": float(off.mean()), "wake": fig["wake_s"], "overshoot": fig["overshoot_v"]}


def main():
    try:
        c = Corner()
        ib = bias_currents(c)
        jobs = [lambda: transistor_kick(c)] + [lambda n=n: block(c, n, ib[n]) for n in BUFFERS]
        jobs += [lambda n=n: block(c, n) for n in ("ota", "ladder", "bias")] + [lambda: block(c, "tmux", ib["tmux"])]
        jobs += [lambda: passives(c), lambda: gm_sweep(c, ib), lambda: vota_impedance(c), lambda: power_down(c)]
        pool = ThreadPoolExecutor(max_workers=JOBS)
        try:
            runs = dict(f.result() for f in [pool.submit(j) for j in jobs])
        finally:
            pool.shutdown(wait=True, cancel_futures=True)
        p, curves = model_params(runs)
        dm = model_kick(c, p, curves, runs["passives"][2])
        tr = measure_kick(runs["kick"][0] / "kick.wav")
        mo = measure_kick(dm / "kick.wav")
        worst, errs = measure.settle_error_pct(mo["rows"], tr["rows"])
        pd_tr, pd_mo = runs["pd"][2], measure_power_down(*model_power_down(c, dm, p))
        # the shipped defaults are the typ run's (the model's comment, the datasheet): at typ, nominal, each
        # default against this run, T_WAKE and IDD_PD against the pd bench's wake_us and idd_off_ua
        at_typ = (env("SIGNOFF_CORNER"), env("SIGNOFF_PROCESS"), c.vdd, float(env("SIGNOFF_TEMP"))) \
            == ("typ", "tt", 1.2, 27.0)
        if at_typ:
            try:
                shipped = model_defaults.shipped((ROOT / "rtl/ketref_model.sv").read_text())
            except ValueError as e:
                raise BenchError(f"rtl/ketref_model.sv: {e}") from None
            de = defaults_error(p, curves, shipped)
    except (BenchError, WaveformError, OSError, KeyError, subprocess.SubprocessError) as e:
        print(f"error: model: {type(e).__name__}: {e}")
        print("\n".join(NOTES))
        return 1
    print("\n".join(NOTES))
    for name, value in sorted(p.items()):
        print(f"# parameter {name} = {value:.6g}")
    for k in ("c_cdec_h", "c_cdec_m", "c_cdec_l", "c_cdac", "c_dacnode", "c_cu", "r_dec_h", "r_sw_h", "r_sw_m",
              "r_sw_l"):
        print(f"# {k} = {runs['passives'][2][k]:.6g}")
    for m, t, e in zip(mo["rows"], tr["rows"], errs):
        print(f"# kick {t['t_kick'] * 1e9:8.1f} ns {t['from']:>6} -> {t['ref']:<6} transistors "
              f"{t['settle_s'] * 1e9:6.1f} ns, model {m['settle_s'] * 1e9:6.1f} ns, {e:5.1f} %")
    print(f"# settle_mv 250 ns after a kick: transistors {tr['settle_mv']:.4f}, model {mo['settle_mv']:.4f}")
    for r in measure.REFS:
        print(f"{r}_err_tr_mv = {(tr['idle'][r] - NOMINAL[r]) * 1e3:.6g}")
        print(f"{r}_err_model_mv = {(mo['idle'][r] - NOMINAL[r]) * 1e3:.6g}")
    print(f"idd_tr_ua = {tr['idd'] * 1e6:.6g}")
    print(f"idd_model_ua = {mo['idd'] * 1e6:.6g}")
    # power-down: the model's IDD_PD and T_WAKE come from the pd bench; the model's own run, measured as the
    # bench measures the transistors, stands beside it (its wake is VOTA's exponential: no overshoot)
    print(f"# power-down: transistors (benches/pd.sp) {pd_tr['idd_off_ua']:.4g} uA with EN low, wake "
          f"{pd_tr['wake_us']:.4g} us, overshoot {pd_tr['overshoot_mv']:.4g} mV; model {pd_mo['idd_off'] * 1e6:.4g} "
          f"uA, wake {pd_mo['wake'] * 1e6:.4g} us, overshoot {pd_mo['overshoot'] * 1e3:.4g} mV")
    print(f"idd_pd_tr_ua = {pd_tr['idd_off_ua']:.6g}")
    print(f"idd_pd_model_ua = {pd_mo['idd_off'] * 1e6:.6g}")
    print(f"wake_tr_us = {pd_tr['wake_us']:.6g}")
    print(f"wake_model_us = {pd_mo['wake'] * 1e6:.6g}")
    print(f"settle_err_pct = {worst:.6g}")
    if at_typ:
        off = sorted((v, k) for k, v in de.items() if v > 0.1)[::-1]
        print(f"# defaults against this run: T_WAKE {shipped[0]['T_WAKE'] * 1e6:.5g} us against wake_us "
              f"{pd_tr['wake_us']:.5g}, IDD_PD {shipped[0]['IDD_PD'] * 1e6:.5g} uA against idd_off_ua "
              f"{pd_tr['idd_off_ua']:.5g}; above 0.1 %: " + (", ".join(f"{k} {v:.3g}" for v, k in off) or "none"))
        print(f"defaults_t_wake_err_pct = {de['T_WAKE']:.6g}")
        print(f"defaults_idd_pd_err_pct = {de['IDD_PD']:.6g}")
        print(f"defaults_err_pct = {max(de.values()):.6g}")
    else:
        print("# defaults: compared at typ (tt, 1.2 V, 27 C) only, the corner they are written from")
    return 0


if __name__ == "__main__":
    sys.exit(main())
