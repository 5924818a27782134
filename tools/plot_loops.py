#!/usr/bin/env python3
"""Loop gain and phase of the OTA and the three buffers from the pm bench's run folder: python3 tools/plot_loops.py RUN_DIR OUT_PNG"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import waveform  # noqa: E402

LOOPS = [("ota", "OTA in its ladder loop"), ("bufh", "VRHIGH buffer, Cdec"), ("bufm", "VRMID buffer, Cdec"),
         ("bufl", "VRLOW buffer, Cdec")]


def main(run_dir, out):
    fig, (ag, ap) = plt.subplots(2, 1, figsize=(8, 5.5), sharex=True)
    margins = {}
    for loop, name in LOOPS:
        v = waveform.read(Path(run_dir) / f"pm_{loop}.wav", ["frequency", "tre", "tim"])
        f, t = v["frequency"], v["tre"] + 1j * v["tim"]
        m = measure.loop_figures(f, v["tre"], v["tim"])
        margins[loop] = m
        label = f"{name}: {m['dc_gain_db']:.0f} dB, {m['ugf_hz'] / 1e6:.2f} MHz, PM {m['pm_deg']:.0f} deg"
        ag.semilogx(f, 20 * np.log10(np.abs(t)), lw=1.1, label=label)
        ap.semilogx(f, np.degrees(np.unwrap(np.angle(t))), lw=1.1)
    ag.axhline(0, color="k", lw=0.5)
    ag.set_ylabel("loop gain (dB)")
    ag.set_ylim(-40, 90)
    ag.legend(loc="lower left", fontsize=7)
    ap.axhline(-130, color="k", lw=0.7, ls="--", label="-130 deg: row 6's 50 deg of margin")
    ap.set_ylabel("phase (deg)")
    ap.set_ylim(-270, 10)
    ap.set_xlabel("frequency (Hz)")
    ap.legend(loc="lower left", fontsize=7)
    for a in (ag, ap):
        a.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    return margins


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
