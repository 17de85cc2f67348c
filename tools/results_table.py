#!/usr/bin/env python3
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["tdc", "tdc_stage"]
BEGIN, END = "<!-- results begin -->", "<!-- results end -->"


def bench_cpu(folder):
    """Largest and total CPU seconds of each bench, read from its runs' logs."""
    cpu = {}
    for log in folder.glob("spec/*/*/command.log"):
        bench = log.parent.parent.name
        found = re.findall(r"^cpu_s = (\S+)", log.read_text(), re.M)
        if found:
            seconds = float(found[-1])
            worst, total = cpu.get(bench, (0.0, 0.0))
            cpu[bench] = (max(worst, seconds), total + seconds)
    return cpu


# A sentence under a configuration's table for a row whose figure counts less than its words say.
NOTES = {
    "tdc": "The supply power row counts VDD and IREF of the transistor circuit. The logic (controller, "
    "correction, VALID) runs as RTL, and its own power is not in the figure.",
}


def table(name):
    folder = ROOT / "build" / "signoff" / name
    path = folder / "spec" / "table.md"
    if not path.is_file():
        raise SystemExit(f"no table from a whole run of {name}: {path} is missing; run make signoff first")
    lines = [f"### {name}", "", f"From `signoff run signoff/{name}.toml` (schematic unless a status says otherwise).", ""]
    lines += path.read_text().strip().splitlines()
    if name in NOTES:
        lines += ["", NOTES[name]]
    cpu = bench_cpu(folder)
    if cpu:
        lines += ["", "| Bench | CPU of its longest run (s) | CPU of all its runs (s) |", "|---|---|---|"]
        lines += [f"| {bench} | {worst:.0f} | {total:.0f} |" for bench, (worst, total) in sorted(cpu.items())]
    return "\n".join(lines)


def main():
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("README.md has no results markers")
    body = "\n\n".join(table(name) for name in CONFIGS)
    note = "<!-- written by tools/results_table.py; do not edit by hand -->"
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(f"{head}{BEGIN}\n{note}\n\n{body}\n\n{END}{tail}")


if __name__ == "__main__":
    sys.exit(main())
