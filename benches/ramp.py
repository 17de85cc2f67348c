#!/usr/bin/env python3
import os

from tdc.bench import BenchError, corner_from_env, cpu_seconds, entry
from tdc.converter import START_AT, convert_side_by_side, valid_codes
from tdc.ramp import end_case_errors, ramp_figures
from tdc.search import print_figures
from tdc.trim import search

# A whole-converter cycle takes about 3 CPU-minutes, so the 16 intervals run in two parts beside
# the end cases. make run converts a few intervals, each in a part of its own, without the end cases.
STEPS = int(os.environ.get("TDC_RAMP_STEPS") or 16)
RAMP_PARTS = int(os.environ.get("TDC_RAMP_PARTS") or 2)
END_RUN = os.environ.get("TDC_RAMP_ENDS", "1") != "0"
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
    size = -(-len(ramp) // RAMP_PARTS)
    done = convert_side_by_side(corner, code, [ramp[start:start + size] for start in range(0, len(ramp), size)]
                                + ([ends] if END_RUN else []))
    ramp_runs, end_run = (done[:-1], done[-1]) if END_RUN else (done, None)

    # The count of invalid samples and the bias levels are printed before the codes are
    # judged, so a run that fails on VALID still shows why.
    invalid = sum(flag != 1 for run in done for flag in run.valids)
    levels = {key: value for key, value in ramp_runs[0].levels.items() if "_first" in key}
    levels.update({key: value for key, value in ramp_runs[-1].levels.items() if "_last" in key})
    print_figures({"invalid_samples": invalid, **levels})
    codes = [value for run in ramp_runs for value in valid_codes(run)]
    end_codes = valid_codes(end_run) if END_RUN else []
    supply = sum(run.supply * len(run.codes) for run in ramp_runs) / len(codes)

    figures = {"trim_code": code, **ramp_figures(intervals, codes, corner.lsb)}
    if END_RUN:
        figures["end_errors"] = end_case_errors(end_codes, END_EXPECTED)
    figures["power_mw"] = supply * corner.vdd * 1e3
    figures.update({f"code_{k}": value for k, value in enumerate(codes)})
    figures.update({f"end_{name}": value for name, value in zip(END_CASES, end_codes)})
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    entry("ramp", main)
