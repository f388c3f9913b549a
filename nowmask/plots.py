"""Datasheet plot of the detection sweep, from the detect logs of a signoff run folder."""

import re
import sys
from pathlib import Path

LINE = re.compile(r"^(sweep_([\d.]+)|double) period ([\d.]+) ns: reads (\d+), timing_faults (\d+), detected (\d+), "
                  r"missed_detections (\d+), false_errors (\d+)")


def sweep(log):
    """(share of the fault-free period, timing faults, detected, missed, false errors) for each run of a detect log."""
    rows = []
    for line in Path(log).read_text().split("\n"):
        match = LINE.match(line)
        if match:
            share = 2.0 if match[1] == "double" else float(match[2])
            rows.append((share, *(int(match[k]) for k in (5, 6, 7, 8))))
    if not rows:
        raise ValueError(f"{log}: no sweep lines")
    return sorted(rows)


def main(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    logs = sorted(Path(folder, "spec", "detect").glob("*/detect.log"))
    if not logs:
        raise SystemExit(f"no detect logs under {folder}")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for log in logs:
        rows = [row for row in sweep(log) if row[0] <= 1.0]
        shares = [row[0] for row in rows]
        axes[0].plot(shares, [row[2] for row in rows], marker="o", label=log.parent.name)
        axes[1].plot(shares, [row[3] for row in rows], marker="o", label=log.parent.name)
    axes[0].set_title("timing faults caught by ERR")
    axes[1].set_title("missed detections")
    for axis in axes:
        axis.set_xlabel("period / fault-free period")
        axis.invert_xaxis()
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("reads per sequence")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m nowmask.plots SIGNOFF_RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
