#!/usr/bin/env python3
"""Supply rejection of VRHIGH - VRLOW against frequency from the psrr bench: python3 tools/plot_psrr.py PSRR_WAV OUT_PNG"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import waveform  # noqa: E402


def main(src, out):
    v = waveform.read(src, ["frequency", "vre", "vim"])
    f = v["frequency"]
    psrr = -20 * np.log10(np.abs(v["vre"] + 1j * v["vim"]))
    worst = measure.psrr_figure(f, v["vre"], v["vim"])["psrr_db"]
    fig, ax = plt.subplots(figsize=(7, 3.6))
    ax.semilogx(f, psrr, lw=1.2, label=f"VRHIGH - VRLOW (worst {worst:.1f} dB)")
    ax.axhline(40, color="k", lw=0.7, ls="--", label="row 5: at least 40 dB")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("supply rejection (dB)")
    ax.set_ylim(0, max(psrr.max() + 10, 80))
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    return worst


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
