#!/usr/bin/env python3
"""Each buffer's output current against its input error, OUT held, at each corner (the buffer block benches'
iout.wav): python3 tools/plot_classab.py SPEC_DIR OUT_PNG, SPEC_DIR a sign-off run's spec folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import waveform  # noqa: E402

BUFFERS = (("bufh", "VRHIGH (bufh)"), ("bufm", "VRMID (bufm)"), ("bufl", "VRLOW (bufl)"))
CORNERS = ("typ", "slow", "fast")
PEAK_UA = 200.0   # the plan's peak source and sink current at 100 mV of input error


def main(spec, out):
    """Draws the curves; returns {buffer: {corner: (isrc_ua, isnk_ua)}}. A missing curve fails."""
    spec = Path(spec)
    peaks = {}
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    for ax, (b, title) in zip(axes, BUFFERS):
        peaks[b] = {}
        for c in CORNERS:
            v = waveform.read(spec / b / c / "iout.wav", ["v-sweep", "iout_ua", "dv_mv"])
            p = measure.output_current_figures(v["dv_mv"], v["iout_ua"])
            peaks[b][c] = (p["isrc_ua"], p["isnk_ua"])
            ax.plot(v["dv_mv"], v["iout_ua"], lw=1.2,
                    label=f"{c}: +{p['isrc_ua']:.0f} / -{p['isnk_ua']:.0f} uA")
        for y in (PEAK_UA, -PEAK_UA):
            ax.axhline(y, color="k", lw=0.7, ls="--")
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("input error INP - OUT (mV)")
        ax.grid(True, lw=0.3)
        ax.legend(loc="upper left", fontsize=7)
    axes[0].set_ylabel("output current, sourced > 0 (uA)")
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    return peaks


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
