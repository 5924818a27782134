#!/usr/bin/env python3
"""Each reference's deviation from idle through the kick bench's burst, with row 3's band: python3 tools/plot_kick.py KICK_WAV OUT_PNG"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import waveform  # noqa: E402

NAMES = ["time", "vrhigh", "vrmid", "vrlow", "vota", "dac", "ph_h", "ph_m", "ph_l"]


def main(src, out):
    v = waveform.read(src, NAMES, min_rows=1000)
    t = v["time"]
    phases, level = measure.kick_phases(v)
    first = measure.kicks_from_phases(t, phases, level)[0][0][0]
    idle = (t > first - 1e-6) & (t < first - 5e-9)
    fig, axes = plt.subplots(2, 1, figsize=(8, 5.5), sharex=True)
    for n in ("vrhigh", "vrmid", "vrlow", "vota"):
        dev = (v[n] - v[n][idle].mean()) * 1e3
        axes[0].plot((t - first) * 1e9, dev, lw=0.8, label=n.upper())
        axes[1].plot((t - first) * 1e9, dev, lw=0.8)
    axes[0].set_ylabel("deviation from idle (mV)")
    axes[0].legend(loc="lower right", fontsize=8, ncol=4)
    axes[1].set_ylim(-0.5, 0.5)
    for y in (-0.2, 0.2):
        axes[1].axhline(y, color="k", lw=0.5, ls="--")
    axes[1].set_ylabel("zoom, row 3 band (mV)")
    axes[1].set_xlabel("time from the first kick (ns)")
    axes[1].set_xlim(-200, (t[-1] - first) * 1e9)
    fig.suptitle("ketref kick bench at typ: back-to-back 4 pF DAC kicks, 250 ns apart")
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
