#!/usr/bin/env python3
"""Writes doc/crossed_corners.md (to standard output) from the runs of make crossed under
build/crossed: each block's shortest bench at the crossings of records/crossed.toml, both ranges,
with the rows that signoff sim printed as missed."""
import re
import sys
import tomllib
from pathlib import Path

from stage_table import commit

ROOT = Path(__file__).resolve().parent.parent

# The figures shown for each bench, in the order of the make target's benches
SHOWN = {
    "line": ["td_ps_code0", "td_ps_code16", "td_ps_code31", "td_memory_pct", "bias_settle_ns"],
    "front": ["front_offset_cells", "front_td_ps"],
    "ta_block": ["ta_gain", "ta_k_cells"],
    "ta": ["ta_gain", "ta_offset_cells", "ta_offset_spread_cells", "ta_dev_cells"],
    "hold": ["hold_td_ps", "hold_spread_cells"],
    "trim": ["trim_code", "td_ps", "lsb_ps", "ring_against_line_pct"],
    "cal": ["best_code", "cal_code", "cal_code_error", "cal_steps"],
}


def configuration(name):
    """A configuration file and every file it includes, in turn."""
    files = []
    while name:
        data = tomllib.loads((ROOT / name).read_text())
        files.append(data)
        name = data.get("include")
    return files


def row_figures():
    """The figure and the ranges of each [[spec]] row of the crossings' configuration, by name."""
    found = {}
    for data in configuration("records/crossed.toml"):
        for row in data.get("spec", []):
            ranges = row.get("at", {}).get("coarse", [0, 1])
            found[row["name"]] = (row["figure"], ranges if isinstance(ranges, list) else [ranges])
    return found


def missed_rows(log, corner, coarse):
    """The rows that signoff sim printed as missed in a run's log, by figure: its own lines
    "row NAME, missed on the schematic: ... at CORNER coarse=X"."""
    pattern = re.compile(rf"^row (\S+), missed on the schematic: .* at {re.escape(corner)} coarse={coarse}(\.0)?$", re.M)
    return [name for name, _ in pattern.findall(log)]


def figures(log, bench, corner, coarse):
    """The figures of a run's summary line, "BENCH CORNER coarse=X: name=value, ...", the line's
    message if the run failed, or None if there is no such line."""
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)} coarse={coarse}(\.0)?: (.*)$", re.M)
    found = pattern.findall(log)
    if not found:
        return None
    text = found[-1][1]
    if not re.match(r"\w+=", text):
        return text  # the run's failure, as signoff sim gives it
    values = {}
    for pair in text.split(", "):
        name, sep, value = pair.partition("=")
        if not sep:
            raise SystemExit(f"{bench} at {corner}, coarse {coarse}: unreadable figure {pair!r}")
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = value
    return values


def failure(log):
    lines = [line.strip() for line in log.splitlines() if re.search(r"fail|error|too small", line, re.I)]
    return lines[-1][:160] if lines else "no figures and no error in the log"


def shown(value):
    if isinstance(value, str):
        return value
    return f"{value:.0f}" if value == int(value) and abs(value) >= 1 else f"{value:.3g}"


def main(folder):
    folder = Path(folder)
    config = tomllib.loads((ROOT / "records" / "crossed.toml").read_text())
    corners = {corner["name"]: corner for corner in config["corner"]}
    runs = [path.stem.rsplit("_", 1) for path in folder.glob("*.exit")]
    if not runs:
        raise SystemExit(f"no runs under {folder}; run make crossed first")
    figure_of = row_figures()
    text = ["<!-- written by tools/crossed_table.py from the runs of make crossed; do not edit by hand -->", "",
            "# Crossed corners", "",
            f"Each block's shortest bench at the crossings of records/crossed.toml, from `make crossed` at commit "
            f"{commit()} (schematic). Each run is one fixed corner, one range and no mismatch. A figure in bold "
            "is one that `signoff sim` printed as missing a row of signoff/, named after it; at these corners "
            "it holds every row that names the figure, including rows that sign-off holds at one locked corner "
            "only (cell_slow, cell_fast, cal_error, hold_spread), and rows of the other range are left out. "
            "The benches run with the options and step caps of signoff/tdc.toml; their error against a tight "
            "reference is listed under sim_options in signoff/pending.", "",
            "| crossing | process | supply | temperature | passives |", "|---|---|---|---|---|"]
    for name, corner in corners.items():
        text.append(f"| {name} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | "
                    f"{corner.get('res', 'typical')} |")
    text.append("")
    misses = []
    for bench, names in SHOWN.items():
        # signoff sim exits non-zero when a row is missed, so a run failed only if it printed no figures
        done = {(stem[len(bench) + 1:], int(coarse)) for stem, coarse in runs if stem.startswith(bench + "_")
                and stem[len(bench) + 1:] in corners}
        if not done:
            continue
        text += [f"## {bench}", "", "| crossing | range | " + " | ".join(names) + " |",
                 "|---|---|" + "---|" * len(names)]
        for corner in corners:
            for coarse in (0, 1):
                if (corner, coarse) not in done:
                    raise SystemExit(f"{bench} at {corner}, coarse {coarse} did not run")
                log = (folder / f"{bench}_{corner}_{coarse}.log").read_text()
                values = figures(log, bench, corner, coarse)
                label = f"| {corner} | {'coarse' if coarse else 'fine'} |"
                if not isinstance(values, dict):
                    reason = (values or failure(log))[:160]
                    text.append(f"{label} failed: {reason} |" + " |" * (len(names) - 1))
                    misses.append(f"{bench} at {corner}, {'coarse' if coarse else 'fine'}: the run failed ({reason})")
                    continue
                missed = {}
                for row in missed_rows(log, corner, coarse):
                    if row not in figure_of:
                        raise SystemExit(f"{bench} at {corner}: signoff sim names a row {row!r} that signoff/ does not hold")
                    figure, ranges = figure_of[row]
                    # signoff sim prints every row of the figure; a row of the other range does not apply
                    if coarse not in ranges:
                        continue
                    name = figure.partition(".")[2]
                    missed.setdefault(name, []).append(row)
                    misses.append(f"{bench} at {corner}, {'coarse' if coarse else 'fine'}: {row} "
                                  f"({shown(values.get(name, 'none'))})")
                cells = []
                for name in names:
                    value = values.get(name)
                    if value is None:
                        cells.append("none")
                    elif name in missed:
                        cells.append(f"**{shown(value)}** {', '.join(missed[name])}")
                    else:
                        cells.append(shown(value))
                text.append(f"{label} " + " | ".join(cells) + " |")
        text.append("")
    text += ["## Rows missed", ""] + [f"- {line}" for line in misses] + [""]
    print("\n".join(text))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "build" / "crossed")))
