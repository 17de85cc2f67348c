#!/usr/bin/env python3

from tdc.bench import corner_from_env, cpu_seconds, entry
from tdc.search import print_figures
from tdc.trim import RING_STAGES, delay_step, search, slowest_period, timing


def main():
    corner = corner_from_env()
    code, log = search(corner)
    slowest = slowest_period(corner, log)
    half_period, cell, stages = timing(corner, code, slowest)
    step = delay_step(corner, code, slowest)
    ring_cell = half_period / RING_STAGES
    print_figures({
        "cpu_s": cpu_seconds(),
        "trim_code": code,
        "td_ps": cell * 1e12,
        "lsb_ps": cell / 8 * 1e12,
        "ring_cell_ps": ring_cell * 1e12,
        "ring_against_line_pct": (ring_cell / cell - 1) * 100,
        **{f"ring_stage_ps_{k}": delay * 1e12 for k, delay in enumerate(stages)},
        "trim_step_pct": step * 100,
    })


if __name__ == "__main__":
    entry("trim", main)
