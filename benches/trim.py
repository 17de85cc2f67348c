#!/usr/bin/env python3

from tdc.bench import corner_from_env, cpu_seconds, entry
from tdc.search import print_figures
from tdc.trim import RING_STAGES, search, slowest_period, timing


def main():
    corner = corner_from_env()
    code, log = search(corner)
    half_period, cell, stages = timing(corner, code, slowest_period(corner, log))
    ring_cell = half_period / RING_STAGES
    print_figures({
        "cpu_s": cpu_seconds(),
        "trim_code": code,
        "td_ps": cell * 1e12,
        "lsb_ps": cell / 8 * 1e12,
        "ring_cell_ps": ring_cell * 1e12,
        "ring_against_line_pct": (ring_cell / cell - 1) * 100,
        **{f"ring_stage_ps_{k}": delay * 1e12 for k, delay in enumerate(stages)},
    })


if __name__ == "__main__":
    entry("trim", main)
