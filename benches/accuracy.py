#!/usr/bin/env python3
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from tdc.bench import BenchError, corner_from_env, deck, entry, measured, run, waveform
from tdc.converter import QUIET, START_AT, WARMUP, circuit
from tdc.search import print_figures
from tdc.waveform import crossings

# The reference is the tightest setting that still finishes; every candidate runs the same deck.
REFERENCE = "method=trap reltol=1e-5"
CANDIDATES = {
    "gear_1e4": "method=gear reltol=1e-4",
    "gear_1e4_klu": "method=gear reltol=1e-4 klu",
    "trap_1e4_klu": "method=trap reltol=1e-4 klu",
    "gear_3e5_klu": "method=gear reltol=3e-5 klu",
    "trap_3e5_klu": "method=trap reltol=3e-5 klu",
}
NODES = ["v(xcore.pulse)", "v(xcore.o1)", "v(xcore.o2)", "v(xcore.o3)"]
CYCLES = 6
CODE = 16
WORKERS = 3


def cycles(corner):
    full_scale = 64 * corner.lsb
    return [(START_AT, START_AT + full_scale * (0.1 + 0.8 * k / (CYCLES - 1))) for k in range(CYCLES)]


def body(corner, options):
    stop = QUIET + (WARMUP + CYCLES + 1) * corner.period
    return f"""
.option {options}
{circuit(corner, CODE, cycles(corner))}
.control
set wr_singlescale
set wr_vecnames
save {' '.join(node[2:-1] for node in NODES)}
tran 50p {stop:.5e} uic
wrdata {{name}}.txt {' '.join(NODES)}
rusage time
.endc
"""


def simulate(corner, name, options):
    text = deck(f"Interval accuracy, {options}", corner, body(corner, options).replace("{name}", name), ["spice/tdc_core.sp"])
    log = run(corner, name, text, timeout=10800)
    wave = waveform(corner, name, NODES)
    first = QUIET + WARMUP * corner.period
    edges = {node: np.array([t for t in crossings(wave, node, corner.vdd / 2, "either") if t > first]) for node in NODES}
    return edges, measured(log, "Total analysis time (seconds)")


def errors(edges, reference):
    """Largest edge-time and interval error in seconds, or None where the edges do not pair up."""
    worst_edge, worst_interval = 0.0, 0.0
    for node, times in reference.items():
        if len(edges[node]) != len(times):
            return None
        if len(times) == 0:
            continue
        worst_edge = max(worst_edge, float(np.max(np.abs(edges[node] - times))))
        if len(times) > 1:
            worst_interval = max(worst_interval, float(np.max(np.abs(np.diff(edges[node]) - np.diff(times)))))
    return worst_edge, worst_interval


def main():
    corner = corner_from_env()
    runs = {"reference": REFERENCE, **CANDIDATES}
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(simulate, corner, name, options) for name, options in runs.items()}
        results = {name: future.result() for name, future in futures.items()}

    reference, reference_cpu = results.pop("reference")
    if sum(len(times) for times in reference.values()) < 2 * CYCLES:
        raise BenchError("the reference run has too few edges to compare")
    figures = {"reference_cpu_s": reference_cpu,
               "reference_edges": sum(len(times) for times in reference.values())}
    for name, (edges, cpu) in results.items():
        found = errors(edges, reference)
        figures[f"{name}_cpu_s"] = cpu
        figures[f"{name}_edges_differ"] = int(found is None)
        if found is not None:
            figures[f"{name}_edge_ps"] = found[0] * 1e12
            figures[f"{name}_interval_ps"] = found[1] * 1e12
    print_figures(figures)


if __name__ == "__main__":
    entry("accuracy", main)
