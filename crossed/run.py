"""Run each block's shortest bench at the crossed corners and write doc/crossed_corners.md."""

import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossed" / "crossed.toml"
TABLE = ROOT / "doc" / "crossed_corners.md"
OUT = ROOT / "build" / "crossed"
BENCHES = {
    "int1_loop": "first integrator and its op-amp",
    "int2_loop": "second integrator and its op-amp",
    "noise": "first integrator, bias and DAC1 noise",
    "comparator": "quantizer and clock buffer",
    "rc_trim": "replica oscillator, capacitor arrays and trim",
    "modulator": "whole modulator, retimer, bias start-up and DWA co-simulation",
}


def corner_names():
    with open(CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def run(bench, corners, jobs, rerun=False):
    out = OUT / (f"{bench}-rerun-{'-'.join(corners)}" if rerun else bench)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
    log = OUT / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    (OUT / f"{out.name}.exit").write_text(f"{result.returncode}\n")
    return result.returncode


def results(bench):
    """Exit code and figures of the bench's last run, or None where it never ran."""
    exit_file = OUT / f"{bench}.exit"
    if not exit_file.is_file():
        return None, []
    values = OUT / bench / "spec" / "values.csv"
    rows = list(csv.DictReader(open(values))) if values.is_file() else []

    # A rerun at some corners replaces those corners' figures
    for folder in sorted(OUT.glob(f"{bench}-rerun-*")):
        rerun = folder / "spec" / "values.csv"
        if rerun.is_file():
            fresh = list(csv.DictReader(open(rerun)))
            places = {row["where"].split(" ")[0] for row in fresh}
            rows = [row for row in rows if row["where"].split(" ")[0] not in places] + fresh
    return int(exit_file.read_text()), rows


PRINTED = {"modulator": ["tone_dbfs", "power_mw", "startup_ns", "dwa_errors", "dout_errors", "int1_swing_v",
                         "int2_swing_v", "trim1_code", "replica_idle_na", "transient_cpu_s"]}


def printed(bench, corner):
    """Figures that a command bench printed at a corner, the latest run first."""
    for folder in sorted(OUT.glob(f"{bench}-rerun-*"), reverse=True) + [OUT / bench]:
        log = folder / "spec" / bench / corner / "command.log"
        if log.is_file():
            figures = {}
            for line in log.read_text().splitlines():
                name, _, value = line.partition(" = ")
                if value:
                    figures[name.strip()] = value.strip()
            if figures:
                return figures
    return {}


def status_of(rows_text):
    statuses = {}
    for line in rows_text.splitlines():
        if line.startswith("|") and not line.startswith("|---") and "Status" not in line:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            statuses[cells[0]] = cells[-1]
    return statuses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--table", action="store_true", help="rewrite the table from the last runs only")
    parser.add_argument("--corner", action="append", help="rerun these corners alone, keeping the others")
    arguments = parser.parse_args()
    corners = corner_names()

    sections = []
    failed = []
    for bench in [] if arguments.table else arguments.benches:
        if arguments.corner:
            print(f"{bench} at {', '.join(arguments.corner)}: exit "
                  f"{run(bench, arguments.corner, arguments.jobs, rerun=True)}", flush=True)
        else:
            print(f"{bench}: exit {run(bench, corners, arguments.jobs)}", flush=True)

    for bench in BENCHES:
        code, rows = results(bench)
        log = OUT / f"{bench}.log"
        table = OUT / bench / "spec" / "table.md"
        statuses = status_of(table.read_text()) if table.is_file() else {}
        lines = [f"## {bench} ({BENCHES.get(bench, bench)})", ""]
        if code is None:
            failed.append(bench)
            lines.append("Not run.")
            lines.append("")
        elif code != 0 or not rows:
            lines.append(f"The run exited {code}; its log was {log.relative_to(ROOT)}. signoff gives a row no value where any corner of the run failed.")
            lines.append("")
        reruns = sorted(OUT.glob(f"{bench}-rerun-*.exit"))
        for rerun in reruns:
            corner_list = rerun.stem[len(bench) + len("-rerun-"):]
            table = OUT / rerun.stem / "spec" / "table.md"
            states = status_of(table.read_text()) if table.is_file() else {}
            lines.append(f"Rerun at {corner_list} after the fix: exit {rerun.read_text().strip()}, "
                         + "; ".join(f"{name} {state}" for name, state in states.items()) + ".")
            lines.append("")
        if code is not None and code != 0 and not any(rerun.read_text().strip() == "0" for rerun in reruns):
            failed.append(bench)
        if bench in PRINTED:
            lines.append("Figures as the bench printed them at each corner (the rows below need every corner):")
            lines.append("")
            lines.append("| Figure | " + " | ".join(corners) + " |")
            lines.append("|---|" + "---|" * len(corners))
            figures = {corner: printed(bench, corner) for corner in corners}
            for name in PRINTED[bench]:
                lines.append(f"| {name} | " + " | ".join(figures[corner].get(name, "no figure") for corner in corners) + " |")
            lines.append("")
        if rows:
            # "where" is the corner, then any fixed setting of the row such as temp=85
            for row in rows:
                corner, _, setting = row["where"].partition(" ")
                row["corner"] = corner
                row["label"] = f"{row['row']} ({setting})" if setting else row["row"]
            labels = list(dict.fromkeys(row["label"] for row in rows))
            lines.append("| Row | Unit | " + " | ".join(corners) + " |")
            lines.append("|---|---|" + "---|" * len(corners))
            for label in labels:
                cells = []
                for corner in corners:
                    value = [row["value"] for row in rows if row["label"] == label and row["corner"] == corner]
                    cells.append(f"{float(value[0]):.4g}" if value else "no value")
                unit = next(row["unit"] for row in rows if row["label"] == label)
                lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
            lines.append("")
            lines.append("Status by row, from signoff's own table: " + "; ".join(
                f"{name} {state}" for name, state in statuses.items()) + ".")
            lines.append("")
        sections.append("\n".join(lines))

    header = f"""# Crossed corners

Generated by `make crossed` (crossed/run.py), which runs `signoff sim crossed/crossed.toml BENCH`
at the crossings below and copies each run's spec/values.csv. Edit the generator, not this file.
signoff simulates the configuration's own netlists: the first integrator extracted from its
layout (`make layout` first) and every other block as schematic.

| Corner | Process | Supply | Temperature | rppd, cap_cmim |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 85 C | best case |
| ss_cold_high | ss | 1.32 V | -40 C | worst case |
| tt_cold_low | tt | 1.08 V | -40 C | typical |
| tt_hot_high | tt | 1.32 V | 85 C | typical |
| ss_passives_best | ss | 1.08 V | 85 C | best case |
| ff_passives_worst | ff | 1.32 V | -40 C | worst case |

Rows with a fixed temperature (noise at 85 C, rc_trim at -40, 27 and 85 C) keep it at every
crossing, as they do at the locked corners.

"""
    missed = []
    for bench in BENCHES:
        table = OUT / bench / "spec" / "table.md"
        states = status_of(table.read_text()) if table.is_file() else {}
        mended = {}
        for folder in OUT.glob(f"{bench}-rerun-*"):
            if (folder / "spec" / "table.md").is_file():
                mended.update(status_of((folder / "spec" / "table.md").read_text()))
        missed += [f"{bench}: {name} {state}" for name, state in states.items()
                   if not state.startswith("met") and not mended.get(name, "").startswith("met")]
    summary = "## Rows not met\n\n" + ("\n".join(f"- {line}" for line in missed) if missed else "None.") + "\n"
    TABLE.write_text(header + "\n".join(sections) + "\n" + summary)
    if failed:
        print("benches that failed or did not run: " + ", ".join(failed))
        sys.exit(1)


if __name__ == "__main__":
    main()
