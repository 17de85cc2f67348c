#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.accuracy import CANDIDATES, REFERENCE  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "accuracy.sim.accuracy" / "spec" / "accuracy"
LIMIT_PS = 1.0


def figures(log):
    values = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
    if "reference_cpu_s" not in values:
        raise SystemExit(f"{log} holds no figures of a finished comparison")
    return values


def table(corner, values):
    lines = [f"Six converter cycles at {corner} (schematic, trim code 16, `make accuracy`). The reference is "
             f"`{REFERENCE}`, which took {float(values['reference_cpu_s']):.0f} s of analysis time "
             f"and gave {values['reference_edges']} edges in all on the front-end pulse and the three stage outputs.",
             "", "| Options | Largest edge error (ps) | Largest interval error (ps) | Analysis time (s) | Interval within 1 ps |",
             "|---|---|---|---|---|"]
    for name, options in CANDIDATES.items():
        cpu = float(values[f"{name}_cpu_s"])
        if values.get(f"{name}_edges_differ") != "0":
            lines.append(f"| `{options}` | edges differ | edges differ | {cpu:.0f} | no |")
            continue
        edge, interval = float(values[f"{name}_edge_ps"]), float(values[f"{name}_interval_ps"])
        lines.append(f"| `{options}` | {edge:.2f} | {interval:.2f} | {cpu:.0f} | {'yes' if interval <= LIMIT_PS else 'no'} |")
    return lines


def main():
    logs = sorted(RUNS.glob("*/command.log"))
    if not logs:
        raise SystemExit(f"no comparison runs under {RUNS}; run make accuracy first")
    text = ["<!-- written by tools/accuracy_table.py from the runs of make accuracy; do not edit by hand -->", "",
            "# Simulation accuracy", ""]
    for log in logs:
        corner, _, coarse = log.parent.name.partition("_coarse_")
        text += table(f"{corner}, coarse={float(coarse):g}", figures(log)) + [""]
    (ROOT / "doc" / "accuracy.md").write_text("\n".join(text))


if __name__ == "__main__":
    sys.exit(main())
