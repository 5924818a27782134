#!/usr/bin/env python3
"""make crossings: the block benches, dc, kick, pm, psrr, headroom and the modes' benches at every crossing, into doc/crossings.md."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MAIN, OWN = "signoff/ketref.toml", "signoff/ketref_crossings.toml"
# name, configuration, corner, extra arguments, what it is
CROSSINGS = [
    ("typ", MAIN, "typ", [], "tt, 1.20 V, 27 C"),
    ("slow", MAIN, "slow", [], "ss, 1.08 V, -40 C, wcs"),
    ("fast", MAIN, "fast", [], "ff, 1.32 V, 95 C, bcs"),
    ("fast_low", MAIN, "fast", ["--at", "vdd=1.08"], "ff, 1.08 V, 95 C, bcs"),
    ("slow_hot", MAIN, "slow", ["--at", "temp=95"], "ss, 1.08 V, 95 C, wcs"),
    ("fast_cold", MAIN, "fast", ["--at", "temp=-40"], "ff, 1.32 V, -40 C, bcs"),
    ("sf_low", OWN, "sf_low", [], "sf, 1.08 V, -40 C"),
    ("fs_low", OWN, "fs_low", [], "fs, 1.08 V, -40 C"),
    ("slow_bcs", OWN, "slow_bcs", [], "ss, 1.08 V, -40 C, bcs"),
    ("fast_wcs", OWN, "fast_wcs", [], "ff, 1.32 V, 95 C, wcs"),
]
BENCHES = ["bias", "ota", "ladder", "bufh", "bufm", "bufl", "tmux", "dc", "kick", "pm", "psrr", "headroom",
           "pd", "pads", "atest"]
SCHEMATIC_ONLY = {"headroom"}
NO_SUPPLY = {"ladder"}          # passive: a crossing that moves only the supply is its locked corner
# figure -> (least, greatest, source): the specification's rows and the plan's block figures
LIMITS = {
    "dc.vdiff_mv": (398, 402, "row 1, nominal share: systematic <= 2 mV"),
    "dc.vmid_err_mv": (-1, 1, "row 2, nominal share: systematic <= 1 mV"),
    "kick.settle_mv": (None, 0.2, "row 3"),
    "kick.settle150_mv": (None, 0.2, "stretch row"),
    "kick.unkicked_mv": (None, 0.03, "plan, DR2: a reference the kick did not touch"),
    "kick.vota_err_mv": (None, 0.03, "plan, DR2: VOTA after a kick"),
    "psrr.psrr_db": (40, None, "row 5"),
    "pm.pm_deg": (50, None, "row 6"),
    "pm.bufh_dc_gain_db": (56, None, "plan"), "pm.bufm_dc_gain_db": (56, None, "plan"),
    "pm.bufl_dc_gain_db": (56, None, "plan"),
    "ota.a0_db": (70, None, "plan"), "ota.pm_deg": (60, None, "plan"),
    "bufh.gbw_mhz": (4.9, None, "specification: GBW with Cdec + 4 pF"),
    "bufm.gbw_mhz": (4.9, None, "specification: GBW with Cdec + 4 pF"),
    "bufl.gbw_mhz": (4.9, None, "specification: GBW with Cdec + 4 pF"),
    "bufh.pm_deg": (50, None, "row 6"), "bufm.pm_deg": (50, None, "row 6"), "bufl.pm_deg": (50, None, "row 6"),
    **{f"{b}.{k}_ua": (200, None, "plan, class-AB: peak with 100 mV of error") for b in ("bufh", "bufm", "bufl")
       for k in ("isrc", "isnk")},
    **{f"{b}.{k}_ratio": (3, None, "plan, class-AB: peak against the buffer's quiescent current")
       for b in ("bufh", "bufm", "bufl") for k in ("isrc", "isnk")},
    "bufm.qgate_fc": (None, 5, "plan, DR2: gate charge per kick"), "bufl.qgate_fc": (None, 5, "plan, DR2"),
    "kick.dip_ratio": (None, 2, "plan, DR23: VRHIGH's dip against VRLOW's kick"),
    "tmux.leak_mid_na": (None, 4, "plan"), "tmux.leak_t06_na": (None, 8, "plan"),
    "tmux.leak_on_na": (None, 30, "plan"), "tmux.ron_sense_kohm": (None, 1.5, "plan"),
    "headroom.min_headroom_v": (0, None, "plan: every tight device saturated"),
    "pd.wake_us": (None, 10, "plan, power-down: wake-up"), "pd.overshoot_mv": (None, 50, "plan, power-down"),
    "pd.wake_pulse_us": (None, 10, "plan, power-down: wake after a 0.2 us pulse (DR21)"),
    "pd.overshoot_pulse_mv": (None, 50, "plan, power-down: after a 0.2 us pulse (DR21)"),
    "pads.move_uv": (None, 50, "plan, DR18: a pad held at a rail"),
    "atest.read_err_mv": (None, 0.2, "row 4"), "atest.refread_err_mv": (None, 0.2, "plan, reference read"),
    "atest.refread_dist_uv": (None, 50, "plan, reference read"),
}


def run(bench):
    """One bench at every crossing, one after the other (a bench's runs share its folder)."""
    out = {}
    for name, config, corner, at, _ in CROSSINGS:
        if bench in NO_SUPPLY and any(a.startswith("vdd=") for a in at):
            out[name] = ({}, f"no supply: as at {corner}")
            continue
        cmd = ["signoff", "sim", config, bench, "--corner", corner, *at, "--samples", "0"]
        if bench in SCHEMATIC_ONLY:
            cmd.append("--schematic")
        proc = subprocess.run(cmd, capture_output=True, text=True)
        first = (proc.stdout.strip().splitlines() or ["(no output)"])[0]
        m = re.match(r"^\S+ [^:]+: (.*)$", first)
        pairs = re.findall(r"(\w+)=([-+0-9.e]+(?:\.\.[-+0-9.e]+)?)(?:,|$)", m.group(1)) if m else []
        out[name] = ({k: v for k, v in pairs}, None) if pairs else ({}, first)
    return bench, out


def misses(bench, figs):
    found = []
    for key, text in figs.items():
        lim = LIMITS.get(f"{bench}.{key}")
        if not lim:
            continue
        lo, hi, src = lim
        values = [float(x) for x in text.split("..")]
        if (lo is not None and min(values) < lo) or (hi is not None and max(values) > hi):
            bound = " to ".join(str(b) for b in (lo, hi) if b is not None) if lo is not None and hi is not None \
                else (f">= {lo}" if lo is not None else f"<= {hi}")
            found.append(f"{bench}.{key} = {text} ({src}: {bound})")
    return found


def main():
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--jobs", type=int, default=4)
    p.add_argument("--out", default="doc/crossings.md")
    args = p.parse_args()
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(run, BENCHES))
    lines = ["# ketref at the crossings", "",
             f"Generated by `python3 tools/crossings.py` (`make crossings`) on commit {commit}. Each figure is",
             "the first line of `signoff sim CONFIG BENCH --corner CORNER [--at ...] --samples 0` (nominal, no",
             "mismatch; the cells as each configuration lists them, extracted where drawn; the headroom",
             "print on the schematic). Crossings:", ""]
    lines += [f"- {n}: {what}; `{cfg} --corner {c} {' '.join(at)}`".replace(" `", " `").replace("  ", " ")
              for n, cfg, c, at, what in CROSSINGS]
    all_misses = []
    for bench in BENCHES:
        keys = []
        for name, _, _, _, _ in CROSSINGS:
            for k in results[bench][name][0]:
                if k not in keys:
                    keys.append(k)
        lines += ["", f"## {bench}", "", "| crossing | " + " | ".join(keys) + " |", "|---" * (len(keys) + 1) + "|"]
        for name, _, _, _, _ in CROSSINGS:
            figs, error = results[bench][name]
            if error and error.startswith("no supply"):
                lines.append(f"| {name} | {error} |" + " |" * (len(keys) - 1))
                continue
            if error:
                lines.append(f"| {name} | no figure: {error.replace('|', '/')} |" + " |" * (len(keys) - 1))
                all_misses.append(f"{name}: {bench} gave no figure")
                continue
            lines.append(f"| {name} | " + " | ".join(figs.get(k, "") for k in keys) + " |")
            all_misses += [f"{name}: {m}" for m in misses(bench, figs)]
    lines += ["", "## Figures that miss a limit", ""] + ([f"- {m}" for m in all_misses] or ["None."])
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}; {len(all_misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
