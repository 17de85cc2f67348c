#!/usr/bin/env python3
import os

from tdc.bench import BenchError, corner_from_env, cpu_seconds, entry
from tdc.converter import START_AT, convert_side_by_side, valid_codes
from tdc.ramp import end_case_errors, ramp_figures
from tdc.search import print_figures
from tdc.trim import search

STEPS = 16
END_CASES = ["zero", "full_scale", "start_only", "stop_first", "no_edges"]
END_EXPECTED = [0, 63, 63, 0, 0]


def stimulus(corner):
    full_scale = 64 * corner.lsb
    intervals = [full_scale * (0.1 + 0.8 * k / (STEPS - 1)) for k in range(STEPS)]
    ramp = [(START_AT, START_AT + t) for t in intervals]
    ends = [(START_AT, START_AT), (START_AT, START_AT + full_scale), (START_AT, None),
            (START_AT, START_AT - 0.3e-9), (None, None)]
    return intervals, ramp, ends


def main():
    corner = corner_from_env()

    # Whole-converter runs are limited to the typical corner at 100 MS/s in CI; make
    # ramp-corners sets TDC_RAMP_ALL and records the others.
    if (corner.name != "tt" or corner.msps != 100) and not os.environ.get("TDC_RAMP_ALL"):
        raise BenchError(f"not run in CI at {corner.name}, {corner.msps:g} MS/s: "
                         "whole-converter runs are limited to the typical corner (make ramp-corners)")
    code, _ = search(corner)
    intervals, ramp, ends = stimulus(corner)
    ramp_run, end_run = convert_side_by_side(corner, code, [ramp, ends])

    # The count of invalid samples and the bias levels are printed before the codes are
    # judged, so a run that fails on VALID still shows why.
    invalid = sum(flag != 1 for run in (ramp_run, end_run) for flag in run.valids)
    print_figures({"invalid_samples": invalid, **ramp_run.levels})
    codes = valid_codes(ramp_run)
    end_codes = valid_codes(end_run)

    figures = {"trim_code": code, **ramp_figures(intervals, codes, corner.lsb)}
    figures.update({
        "end_errors": end_case_errors(end_codes, END_EXPECTED),
        "power_mw": ramp_run.supply * corner.vdd * 1e3,
    })
    figures.update({f"code_{k}": value for k, value in enumerate(codes)})
    figures.update({f"end_{name}": value for name, value in zip(END_CASES, end_codes)})
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    entry("ramp", main)
