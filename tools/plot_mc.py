#!/usr/bin/env python3
"""Mismatch spread of row 1 (VRHIGH - VRLOW) from a dc run's samples: python3 tools/plot_mc.py DC_DIR CORNER OUT_PNG"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURE = re.compile(r"^vdiff_mv = (\S+)$", re.M)


def samples(dc_dir, corner):
    """{sample number: vdiff_mv} from DC_DIR/CORNER_sample_N/post.log; a sample without the figure is an error."""
    out = {}
    for d in Path(dc_dir).glob(f"{corner}_sample_*"):
        log = d / "post.log"
        m = FIGURE.findall(log.read_text()) if log.is_file() else []
        if len(m) != 1:
            raise SystemExit(f"{log}: no single vdiff_mv line")
        out[int(d.name.rsplit("_", 1)[1])] = float(m[0])
    return dict(sorted(out.items()))


def main(dc_dir, corner, out):
    v = np.array(list(samples(dc_dir, corner).values()))
    if len(v) < 2:
        raise SystemExit(f"{dc_dir}: {len(v)} samples at {corner}")
    mean, sigma = v.mean(), v.std(ddof=1)
    fig, ax = plt.subplots(figsize=(7, 3.4))
    ax.hist(v, bins=12, color="C0", alpha=0.8, label=f"{len(v)} samples at {corner}")
    ax.plot(v, np.full_like(v, -0.3), "|", color="C0", ms=12)
    for x, ls, lab in ((mean, "-", f"mean {mean:.2f} mV"), (mean - 3 * sigma, ":", f"mean -+3 sigma ({sigma:.2f} mV)"),
                       (mean + 3 * sigma, ":", None)):
        ax.axvline(x, color="C1", ls=ls, lw=1.2, label=lab)
    for x in (390, 410):
        ax.axvline(x, color="k", ls="--", lw=0.8, label="row 1: 390 to 410 mV" if x == 390 else None)
    ax.set_xlim(388, 412)
    ax.set_xlabel("VRHIGH - VRLOW (mV)")
    ax.set_ylabel("samples")
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    return len(v), mean, sigma


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
