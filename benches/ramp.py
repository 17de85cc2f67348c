#!/usr/bin/env python3
import os

from tdc.bench import BenchError, corner_from_env, cpu_seconds, entry
from tdc.converter import START_AT, convert_parts
from tdc.ramp import end_case_errors, ramp_figures
from tdc.search import print_figures
from tdc.trim import search

STEPS = 16
END_CASES = ["zero", "full_scale", "start_only", "stop_first", "no_edges"]
END_EXPECTED = [0, 63, 63, 0, 0]
PARTS = 3


def stimulus(corner):
    full_scale = 64 * corner.lsb
    intervals = [full_scale * (0.1 + 0.8 * k / (STEPS - 1)) for k in range(STEPS)]
    cycles = [(START_AT, START_AT + t) for t in intervals]
    cycles += [(START_AT, START_AT), (START_AT, START_AT + full_scale), (START_AT, None),
               (START_AT, START_AT - 0.3e-9), (None, None)]
    return intervals, cycles


def main():
    corner = corner_from_env()

    # A whole-converter run takes over an hour of CPU, so CI runs the typical corner at
    # 100 MS/s only, in three parts side by side. make ramp-corners sets TDC_RAMP_ALL and
    # records the others.
    if (corner.name != "tt" or corner.msps != 100) and not os.environ.get("TDC_RAMP_ALL"):
        raise BenchError(f"not run in CI at {corner.name}, {corner.msps:g} MS/s: "
                         "whole-converter runs are limited to the typical corner (make ramp-corners)")
    code, _ = search(corner)
    intervals, cycles = stimulus(corner)
    codes, valids, supply = convert_parts(corner, code, cycles, PARTS)

    ramp = ramp_figures(intervals, codes[:STEPS], corner.lsb)
    ends = codes[STEPS:]
    figures = {
        "trim_code": code,
        "ramp_gain": ramp["ramp_gain"],
        "ramp_dev_lsb": ramp["ramp_dev_lsb"],
        "ramp_steps_down": ramp["ramp_steps_down"],
        "end_errors": end_case_errors(ends, END_EXPECTED),
        "invalid_samples": len(valids) - sum(valids),
        "power_mw": supply * corner.vdd * 1e3,
    }
    figures.update({f"code_{k}": value for k, value in enumerate(codes[:STEPS])})
    figures.update({f"end_{name}": value for name, value in zip(END_CASES, ends)})
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    entry("ramp", main)
