#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# plot_pa.py: drain and gate waveforms of one pa run
# ----------------------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pa_measure as measure  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description="drain and gate waveforms of one pa run")
    ap.add_argument("run_dir")
    ap.add_argument("out")
    ap.add_argument("--cycles", type=int, default=3)
    ap.add_argument("--label", default="")
    args = ap.parse_args()
    run = Path(args.run_dir)
    wave = measure.read_wave(run / "pa_wave.txt")
    sc = measure.read_scalars(run / "pa_scalars.txt")
    t, d, g = wave["time"], wave["d"], wave["g"]
    period = 1.0 / sc["f0_hz"]
    t1 = sc["t_stop_s"]
    t0 = t1 - args.cycles * period
    m = (t >= t0) & (t <= t1)
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.plot((t[m] - t0) * 1e9, d[m], label="drain v_DS")
    ax.plot((t[m] - t0) * 1e9, g[m], label="gate v_GS")
    ax.axhline(sc["vth_v"], color="gray", lw=0.8, ls=":", label=f"switch threshold {sc['vth_v']:.2f} V")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(args.label or "pa bench", fontsize=9)
    ax.grid(alpha=0.3)
    ax.set_ylim(top=1.3 * max(d[m].max(), g[m].max()))
    ax.legend(fontsize=8, loc="upper center", ncol=3)
    fig.tight_layout()
    fig.savefig(args.out)


if __name__ == "__main__":
    main()
