#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.accuracy import CANDIDATES, REFERENCE  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "accuracy.sim.accuracy" / "spec" / "accuracy"
LIMIT_PS = 1.0
GAIN_LIMIT = 0.002
BLOCKS = ["ta", "trim", "stage"]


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


def block_table(bench):
    """The bench with its own options and step cap against the same bench at the reference."""
    chosen = sorted((ROOT / "build" / "signoff" / f"blocks.sim.{bench}" / "spec" / bench).glob("*/command.log"))
    if not chosen:
        return []
    lines = []
    for log in chosen:
        reference = ROOT / "build" / "signoff" / f"reference.sim.{bench}" / "spec" / bench / log.parent.name / "command.log"
        if not reference.is_file():
            raise SystemExit(f"{log} has no reference run at {reference}")
        ours, tight = numbers(log), numbers(reference)
        corner, _, coarse = log.parent.name.partition("_coarse_")
        where = f"{corner}, coarse={float(coarse):g}"
        td = tight.get("td_ps")
        for name in sorted(set(ours) & set(tight) - {"cpu_s"}, key=natural):
            error, unit, within = difference(name, ours[name], tight[name], td)
            if error is None:
                continue
            lines.append(f"| {bench} | {where} | {name} | {ours[name]:.6g} | {tight[name]:.6g} | {error:.3g} {unit} | "
                         f"{'yes' if within else 'no'} |")
        lines.append(f"| {bench} | {where} | CPU (s) | {ours.get('cpu_s', float('nan')):.0f} | "
                     f"{tight.get('cpu_s', float('nan')):.0f} | | |")
    return lines


def numbers(log):
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M)}
    if not values:
        raise SystemExit(f"{log} holds no figures")
    return values


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def difference(name, ours, tight, td_ps):
    """Error of one figure in its own terms: gains relative, times in ps, positions in ps of the
    reference cell; None for figures that are not compared."""
    if name.endswith("gain"):
        error = abs(ours / tight - 1)
        return error * 100, "%", error <= GAIN_LIMIT
    if name.endswith("_ps"):
        error = abs(ours - tight)
        return error, "ps", error <= LIMIT_PS
    if (name.startswith("x_") or name.endswith("_cells") or name.startswith("residue_td")
            or name.startswith("output_td")) and td_ps:
        error = abs(ours - tight) * td_ps
        return error, "ps", error <= LIMIT_PS
    if name == "trim_code":
        return abs(ours - tight), "codes", ours == tight
    return None, None, None


def replace_section(text, name, lines):
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    block = "\n".join([begin] + lines + [end])
    if begin in text and end in text:
        return text[:text.index(begin)] + block + text[text.index(end) + len(end):]
    return text.rstrip("\n") + "\n\n" + block + "\n"


def main():
    """Rewrites the sections of doc/accuracy.md whose runs are in build/; the others stay."""
    logs = sorted(RUNS.glob("*/command.log"))
    blocks = [line for bench in BLOCKS for line in block_table(bench)]
    if not logs and not blocks:
        raise SystemExit(f"no comparison runs under {RUNS} or of the block benches; run make accuracy first")
    path = ROOT / "doc" / "accuracy.md"
    text = path.read_text() if path.is_file() else ""
    if not text.startswith("<!-- written by"):
        text = ("<!-- written by tools/accuracy_table.py from the runs of make accuracy; do not edit by hand -->\n\n"
                "# Simulation accuracy\n")
    if blocks:
        text = replace_section(text, "blocks", [
            "", "## Block benches", "",
            "Each block bench with the options and step cap it runs with in signoff/tdc.toml, against the same "
            "bench at `method=trap reltol=1e-5` with a 1 ps step cap (records/reference.toml, schematic). "
            f"Gains must agree within {GAIN_LIMIT:.1%} and times within {LIMIT_PS:g} ps; positions in cells are "
            "compared in ps of the reference's cell delay. The stage bench runs its first part only.", "",
            "| Bench | Corner | Figure | Chosen | Reference | Error | Within |", "|---|---|---|---|---|---|---|"]
            + blocks + [""])
    if logs:
        converter = ["", "## Converter", ""]
        for log in logs:
            corner, _, coarse = log.parent.name.partition("_coarse_")
            converter += table(f"{corner}, coarse={float(coarse):g}", figures(log)) + [""]
        text = replace_section(text, "converter", converter)
    path.write_text(text)


if __name__ == "__main__":
    sys.exit(main())
