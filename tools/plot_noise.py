#!/usr/bin/env python3
"""Noise density of VRHIGH - VRLOW and its integral from the noise bench: python3 tools/plot_noise.py NOISE_DENSITY_WAV OUT_PNG"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402


def main(src, out):
    v = waveform.read(src, ["frequency", "onoise_spectrum"])
    f, d = v["frequency"], v["onoise_spectrum"]
    # running integral of the density squared from 10 Hz, trapezoids on the bench's log grid
    cum = np.concatenate([[0.0], np.cumsum(np.diff(f) * (d[1:] ** 2 + d[:-1] ** 2) / 2)]) ** 0.5
    fig, ax = plt.subplots(figsize=(7, 3.6))
    ax.loglog(f, d * 1e9, lw=1.2, color="C0", label="density (nV/rtHz, left)")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise density (nV/rtHz)")
    ax.grid(True, which="both", lw=0.3)
    ax2 = ax.twinx()
    ax2.semilogx(f, cum * 1e6, lw=1.2, color="C1", label=f"integral from 10 Hz (uVrms, right): {cum[-1] * 1e6:.1f}")
    ax2.axhline(60, color="k", lw=0.7, ls="--", label="stretch row: at most 60 uVrms")
    ax2.set_ylabel("integrated noise (uVrms)")
    ax2.set_ylim(0, max(cum[-1] * 1e6, 60) * 1.2)
    lines = ax.get_legend_handles_labels()
    lines2 = ax2.get_legend_handles_labels()
    ax.legend(lines[0] + lines2[0], lines[1] + lines2[1], loc="lower left", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    return cum[-1]


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
