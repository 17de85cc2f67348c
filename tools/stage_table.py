#!/usr/bin/env python3
"""Writes doc/stage_transfer.md from the points of the stage bench's runs under build/."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit("git could not name the commit the runs were made on")
    return done.stdout.strip()


def main(folders):
    runs = sorted(path for folder in folders for path in Path(folder).glob("spec/stage/*/stage_points.txt"))
    if not runs:
        raise SystemExit(f"no stage_points.txt under {folders}; run the stage bench first")
    text = ["<!-- written by tools/stage_table.py from the stage bench's runs; do not edit by hand -->", "",
            "# Stage transfer", "",
            "Position x of stage 1's edge when its window closes, its decision bits, and the next stage's "
            "position when its own window closes, in cells, from the stage bench of signoff/tdc.toml "
            f"(schematic, trim code 16) at commit {commit()}. "
            "The ideal next position is 2 (p - x) with p = 4, 6 or 8 chosen by the bits.", ""]
    for path in runs:
        corner, _, coarse = path.parent.name.partition("_coarse_")
        rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
        text += [f"## {corner}, {'coarse' if float(coarse) else 'fine'} range", "",
                 "| x | T3 | T5 | next x | ideal |", "|---|---|---|---|---|"]
        for x, t3, t5, x_next in rows:
            p = 8 if t5 == "1" else 6 if t3 == "1" else 4
            text.append(f"| {float(x):.3f} | {t3} | {t5} | {float(x_next):.3f} | {2 * (p - float(x)):.3f} |")
        text.append("")
    (ROOT / "doc" / "stage_transfer.md").write_text("\n".join(text))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or [str(ROOT / "build" / "signoff" / "tdc.sim.stage")]))
