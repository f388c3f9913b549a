"""make datasheet: doc/datasheet.md and its plots, from a signoff run folder, the model's parameters of that
run and the waveforms of one caught late read."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt_1p20V_27C", "ss_0p90V_m40C", "ff_1p32V_125C", "sf_0p90V_m40C", "fs_1p32V_125C"]
CRITICAL_READS = 2
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
SWEEP = re.compile(r"^(sweep_([\d.]+)|double) period ([\d.]+) ns: reads (\d+), timing_faults (\d+), detected (\d+), "
                   r"missed_detections (\d+), false_errors (\d+)")
# Every deck and command bench that simulates the port takes colcore as extracted from its layout, with the
# decoder, clock buffer and far cells as schematics; signoff's table calls such runs schematic all the same.
# power_blocks is the exception, with colcore built from its schematic blocks.
EXTRACTED = {"pattern", "access", "detect", "detect_mc", "precharge", "power", "balance"}
SCHEMATIC = {"decoder", "column", "store", "leakage", "power_blocks", "mtbf"}  # mtbf: the store alone


def source_of(figure):
    bench = figure.split(".")[0]
    if bench == "model":
        return "model"
    if bench in ("rtl", "flow"):
        return "logic"
    if bench == "cosim":  # the port as the other port benches take it, driven by the controller's RTL
        return "extracted, with the RTL"
    if bench in EXTRACTED:
        return "extracted"
    if bench in SCHEMATIC:
        return "schematic"
    raise ValueError(f"no source known for figure {figure}")


# READING A RUN
def figures(path):
    """Every 'name = number' line of a bench's log."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no log {path}")
    found = {}
    for line in path.read_text(errors="replace").split("\n"):
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def bench_figures(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    for name in ("command.log", "run.log"):
        if (folder / name).exists():
            return figures(folder / name)
    raise FileNotFoundError(f"no log of bench {bench} at {corner} under {run}")


METASTABILITY_CORNERS = ("ss_0p90V_m40C", "sf_0p90V_m40C")
DECISIONS = (("F's latch", "f"), ("ERR capture", "err"), ("DOUT capture", "dout"),
             ("controller's register (kit flop)", "register"))


def metastability(run):
    """τ, T_W and the split-decision MTBF of the mtbf bench at ss and sf, as a Markdown table."""
    found = {corner: figures(Path(run) / "spec" / "mtbf" / corner / "command.log") for corner in METASTABILITY_CORNERS}
    for corner, numbers in found.items():
        needed = [f"tau_{key}_ns" for _, key in DECISIONS] + [f"window_{key}_ps" for _, key in DECISIONS]
        missing = [name for name in needed + ["mtbf_years", "period_ns"] if name not in numbers]
        if missing:
            raise ValueError(f"the mtbf log at {corner} lacks {missing}")
    header = "| decision | " + " | ".join(f"τ at {c} (ps) | T_W at {c} (ps)" for c in METASTABILITY_CORNERS) + " |"
    lines = [header, "|---" * (1 + 2 * len(METASTABILITY_CORNERS)) + "|"]
    for label, key in DECISIONS:
        cells = []
        for corner in METASTABILITY_CORNERS:
            cells += [f"{found[corner][f'tau_{key}_ns'] * 1e3:.0f}", f"{found[corner][f'window_{key}_ps']:.3g}"]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    mtbf = " and ".join(f"{found[c]['mtbf_years']:.3g} years at {c} ({found[c]['period_ns']:.2f} ns)"
                        for c in METASTABILITY_CORNERS)
    return "\n".join(lines), mtbf


def values(run):
    """Rows of signoff's values table: {(row, corner): (value, netlist)}."""
    path = Path(run) / "spec" / "values.csv"
    if not path.exists():
        raise FileNotFoundError(f"no values table {path}: run signoff first")
    table = {}
    with open(path) as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path} lacks the columns {sorted(missing)}")
        for entry in reader:
            table[(entry["row"], entry["where"])] = (float(entry["value"]), entry["netlist"])
    if not table:
        raise ValueError(f"{path} holds no values")
    return table


def statuses(run):
    path = Path(run) / "report.json"
    if not path.exists():
        raise FileNotFoundError(f"no report {path}: run signoff first")
    report = json.loads(path.read_text())
    items = report["checks"]["spec"]["items"]
    return {item["name"]: item["status"] for item in items}, report["verdict"]


def rows():
    specs = []
    for path in (ROOT / "signoff/nowmask.limits.toml", ROOT / "signoff/nowmask.toml"):
        specs += tomllib.loads(path.read_text()).get("spec", [])
    return specs


def detect_sweep(log):
    """(period ns, reads, timing faults, missed detections, false errors) for each run of a detect log."""
    points = []
    for line in Path(log).read_text().split("\n"):
        match = SWEEP.match(line)
        if match:
            points.append((float(match[3]), *(int(match[k]) for k in (4, 5, 7, 8))))
    if not points:
        raise ValueError(f"{log}: no sweep lines")
    return sorted(points)


# TABLES
def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def results_table(specs, table, status):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | source | status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for spec in specs:
        name = spec["name"]
        cells, every = [], []
        for corner in CORNERS:
            found = [value for (row, where), (value, _) in table.items()
                     if row == name and where.split()[0] == corner]
            every += found
            if len(found) > 2:
                cells.append(f"{min(found):.4g} to {max(found):.4g} ({len(found)} samples)")
            else:
                cells.append(" / ".join(f"{value:.4g}" for value in found))
        if not any(cells):
            cells = ["not run"] + [""] * (len(CORNERS) - 1)
        source = source_of(spec["figure"])
        if spec.get("stretch"):
            # stretch rows are printed, not judged, so the run's report holds no status for them
            inside = every and all(spec.get("min", -np.inf) <= value <= spec.get("max", np.inf) for value in every)
            state = ("met" if inside else "missed" if every else "not run") + " (stretch)"
        else:
            state = {"pass": "met", "fail": "missed"}.get(status.get(name, "not run"), status.get(name, "not run"))
        lines.append(f"| {name} | {limit_text(spec)} | " + " | ".join(cells) + f" | {source} | {state} |")
    return "\n".join(lines)


# PLOTS
def plot_rates(run, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sys.path.insert(0, str(ROOT))
    from model import rates
    from model.parameters import FILE_NAME, load

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, corner in zip(axes, ("ss_0p90V_m40C", "ff_1p32V_125C")):
        parameters, _ = load(Path(run) / "spec" / "model" / corner / FILE_NAME)
        tff = bench_figures(run, "detect", corner)["tff_ns"]
        periods = np.linspace(0.4 * tff, 2.2 * tff, 200)
        i_cell, v_trip = rates.draws(parameters, rates.TRIALS, rates.SEED)
        result = rates.rates(parameters, periods, i_cell, v_trip)
        axis.plot(periods, result.timing_faults, label="timing faults (model)")
        axis.plot(periods, result.missed_detections, label="missed detections (model)")
        axis.plot(periods, result.false_errors, label="false errors (model)")
        # the detection sequence holds two critical reads, one in each of its runs
        points = np.array(detect_sweep(Path(run) / "spec" / "detect" / corner / "detect.log"), dtype=float)
        axis.plot(points[:, 0], points[:, 2] / CRITICAL_READS, "o", color="C0", label="timing faults (transistors)")
        axis.plot(points[:, 0], points[:, 3] / CRITICAL_READS, "s", color="C1", label="missed (transistors)")
        axis.plot(points[:, 0], points[:, 4] / CRITICAL_READS, "^", color="C2", label="false errors (transistors)")
        axis.set_title(corner)
        axis.set_xlabel("clock period (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("rate per critical read")
    axes[1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def plot_corners(run, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tff = [bench_figures(run, "detect", corner)["tff_ns"] for corner in CORNERS]
    model = [bench_figures(run, "model", corner) for corner in CORNERS]
    x = np.arange(len(CORNERS))
    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.bar(x - 0.27, tff, 0.27, label="fault-free period (extracted)")
    axis.bar(x, [m["access_ns"] for m in model], 0.27, label="read access, RWL to SO (extracted)")
    axis.bar(x + 0.27, [m["model_access_ns"] for m in model], 0.27, label="read access (model)")
    axis.set_xticks(x, [corner.replace("_", "\n", 1) for corner in CORNERS], fontsize=7)
    axis.set_ylabel("ns")
    axis.grid(axis="y", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)
    return dict(zip(CORNERS, tff)), dict(zip(CORNERS, model))


def plot_waves(path, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.load(path)
    time = data["time_ns"]
    shown = [("clk", "CLK"), ("rbl", "RBL"), ("so", "SO"), ("f", "F"), ("err", "ERR"), ("dout", "DOUT")]
    figure, axes = plt.subplots(len(shown), 1, figsize=(8, 5), sharex=True)
    for axis, (name, label) in zip(axes, shown):
        axis.plot(time, data[f"wave_{name}"], linewidth=1)
        axis.set_ylabel(label, rotation=0, labelpad=18, fontsize=8)
        axis.set_ylim(-0.1 * float(data["vdd"]), 1.1 * float(data["vdd"]))
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"tt_1p20V_27C at {float(data['share']):.1f} of the fault-free period "
                      f"({float(data['tff_ns']):.3f} ns): the critical read is late, ERR, replay", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)
    return float(data["tff_ns"])


# DOCUMENT
PORTS = """| port | direction | timing |
|---|---|---|
| CLK | in | 50% duty, through the port's own buffer |
| RE, A[3:0] | in | change at the earliest 0.1 ns after the falling edge of the previous read, settle a decoder setup before the rising edge |
| WWL[15:0], WBL, WBLB | in | write port |
| DOUT | out | not (SO or F) at the window's close, static for one period; settled at least 0.15 T before the next falling edge at 0.6 of the fault-free period, where the controller registers it. Every figure holds for a load of one sg13g2_inv_1 input and no wire, as the benches load it; a heavier load, such as a long wire to the controller's register, is not covered |
| ERR | out | SO and not F at the window's close, taken and held as DOUT |
| VDD, VSS | supply | 0.9 to 1.32 V |"""

CHANGES = """| change from the 45 nm original | reason |
|---|---|
| one supply of 0.9 to 1.32 V on sg13_lv devices | the target process; at 0.9 V and -40 C a latch at its balance point regenerates in nanoseconds |
| loads from the extracted column core | the original took average wire loads from another layout; the drawn core made the read 40 to 50% slower than the schematic |
| mismatch from the kit's statistics (the _mismatch model sections, fixed seeds) | the original assumed a threshold spread from a roadmap |
| the new wordline waits for CLK high | an early wordline gave false errors at long periods |
| a keeper on RBL gated by SO | RBL floats over runs of 1-reads |
| DOUT and ERR taken from SO at the window's close, with a timing record F of the main sample | no output may wait on the main sample's resolution, which can take nanoseconds at 0.9 V and -40 C |
| the main sample takes SO four gate stages late | the fault-free period grows by twice that, so a read at 0.6 of it still ends well inside the window |
| the controller acts on ERR one period later, squashes two reads and reissues in a stretched cycle | its path stays one period long at 0.6 of the fault-free period, and a replay at the same period would fail again |"""


def document(run_name, specs, table, status, verdict, tff, model, wave_tff, meta):
    tff_rows = "\n".join(f"| {corner} | {tff[corner]:.3f} | {model[corner]['access_ns']:.3f} | "
                         f"{model[corner]['model_access_ns']:.3f} |" for corner in CORNERS)
    return f"""# nowmask read port

Generated by `make datasheet` (python3 -m nowmask.datasheet) from {run_name}. Edit the generator, not this file.

nowmask is a 16-word by 16-bit register-file read port for IHP SG13G2 that flags its own late reads in the
manner of Razor. A controller core can run it near its real delay and replay a failed read instead of
guard-banding the clock. The read bitline evaluates in the high half of CLK and is sampled at the falling
edge; the low half is both the precharge phase and the detection window, and a read that completes within
one period raises ERR with the right DOUT. Only the critical column's periphery is built; colcore (two cells,
precharge, sense and store) is drawn and every transistor figure below simulates its extraction.

## Ports and timing

{PORTS}

After reset one cycle with RE low must come before the first read. The controller registers DOUT and ERR of
read n at the falling edge of cycle n+1, squashes reads n+1 and n+2 after ERR(n), reissues read n in a
stretched cycle of twice the period, then n+1 and n+2.

## Results

Every figure comes from the run named above. Source says whether a figure comes from the extracted colcore
(with the decoder, clock buffer and far cells as schematics), the schematic of a block, the model, or the
logic. The run's verdict was SIGNOFF {verdict}; rows that are missed stand in the project's pending list
with their reasons.

{results_table(specs, table, status)}

The fault-free period is the shortest at which neither the detection sequence nor the slow start has a
timing fault. The slow start is the critical 0-read as late as it can be, with RBL settled at VDD on the
keeper and the other 14 cells holding 1. The detect bench bisects on it and confirms the result on the
detection sequence, and the false-error row runs at the period found. At that period a power-up run, with
every word written through the write port, reads a 1-word and then a 0-word without raising ERR.

| corner | fault-free period (ns) | read access, transistors (ns) | read access, model (ns) |
|---|---|---|---|
{tff_rows}

![fault-free period and read access against corner](datasheet_corners.png)

The model's three rates against the period at ss and ff (per trial of the critical read), with the
transistors' counts from the detect bench over the two critical reads of the detection sequence:

![rates against the period](datasheet_rates.png)

A caught late read at tt (waveforms from the extracted colcore at 0.8 of a fault-free period of
{wave_tff:.3f} ns, found by the same run of the waves bench):

![caught late read](datasheet_late_read.png)

## Metastability of the error path

F's latch, the DOUT and ERR captures and a kit flop standing for the controller's register were stepped
towards their balance at reltol 1e-6 by the mtbf bench of the same run (schematic store). τ is the
regeneration time constant and T_W the window, counted from each element's own clock.

{meta[0]}

For one read a cycle parked on F's balance, with the read path's jitter taken as 1 ps, the mean time
between split decisions at the controller's register is {meta[1]}, against 1.5e7 years (a 15-year life
times 10^6). The chain misses it, and the figure stands as unmet: the controller's register resolves
for a whole period but regenerates with τ of a few nanoseconds at ss, so it adds almost nothing, and the
fix is one more resolving stage of the port's own latches ahead of the controller.

The drawn column core:

![colcore layout](colcore_layout.png)

## Changes from the 45 nm original

The original is the 45 nm design of "Application of a Clocking Scheme Enabling Dynamic Time Borrowing to
SRAM" (master's thesis, University of Tokyo, 2015, in Japanese; sections 4.1 and 4.2 for the gated
precharge and the half-cycle wordline latch, section 5 for its evaluation).

{CHANGES}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make datasheet")
    parser.add_argument("--run", default=str(ROOT / "build/signoff/nowmask"), help="signoff run folder")
    parser.add_argument("--waves", required=True, help="run folder of the waves bench")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args(argv)
    run, out = Path(options.run), Path(options.out)
    waves = sorted(Path(options.waves).glob("spec/waves/*/late_read_waves.npz"))
    if len(waves) != 1:
        raise SystemExit(f"make datasheet: expected one waveform file under {options.waves}, found {len(waves)}")
    table = values(run)
    status, verdict = statuses(run)
    specs = rows()
    plot_rates(run, out / "datasheet_rates.png")
    tff, model = plot_corners(run, out / "datasheet_corners.png")
    wave_tff = plot_waves(waves[0], out / "datasheet_late_read.png")
    meta = metastability(run)
    (out / "datasheet.md").write_text(document(options.name, specs, table, status, verdict, tff, model, wave_tff, meta))
    print(f"wrote {out / 'datasheet.md'}")


if __name__ == "__main__":
    main()
