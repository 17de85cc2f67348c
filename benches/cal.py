#!/usr/bin/env python3

import sys

import numpy as np

from tdc.bench import BenchError, corner_from_env, cpu_seconds, deck, entry, measured, run, waveform
from tdc.converter import COSIM, logic
from tdc.search import (best_code, code_pwl, controller_model, held_code, held_periods, print_figures,
                        range_trials)
from tdc.trim import RING_STAGES, bits
from tdc.waveform import crossings

WAIT = 8
WINDOW = {0: 8, 1: 32}
NOMINAL_COUNT = 111
SEARCH_STEPS = 5
LOOP_INPUTS = ["a_rst_n", "a_coarse"] + ["a_zero"] * 6 + ["q1", "q0"] + ["a_zero"] * 15 + ["clk"]
MODES = ("model", "loop")

# Sweep
RING_START = 0.35e-9
PROBE_LAPS = 4         # nominal laps in code 0's first run, doubled while too few edges
PROBE_TRIES = 3
GROUP = 16             # codes a simulation
COLD_LAPS = 11         # coarse ring from its start, until VBP recovers from the ring's kick
HOLD_LAPS = 2          # coarse ring at a code one bit away from the one before
CARRY_LAPS = 0.5       # more for every further bit that changes, as the DAC overshoots
HOLD_SETTLE = 0.2      # laps from a code step to the timed lap
LAP_MARGIN = 1.1       # the probe's last lap is still short of the settled lap


def time_step(corner):
    return corner.td_nominal / 4


def sweep_step(corner):
    # The ring's own edges set the step; a shorter maximum moved its period by 0.01 % only.
    return corner.td_nominal / 2


# FULL SWEEP

def ring_netlist(corner, trims):
    sources = "\n".join(f"vb{bit} tr{bit} 0 {value}" for bit, value in enumerate(trims))
    return f"""
vdd vdd 0 {corner.vdd}
iref vdd iref dc 20u
rsrc vdd iref 10meg
vrange range 0 {corner.coarse * corner.vdd}
{sources}
xbias vdd 0 iref range tr0 tr1 tr2 tr3 tr4 vbn vbp vbt tdc_bias
vph ph 0 0
vring ringp 0 pwl(0 0 0.3n 0 {RING_START:.4e} {corner.vdd})
xdut vdd 0 0 ph ringp vbn vbp vbt out t3 t5 ro tdc_stage
xload ro2 ro vdd 0 sg13g2_buf_1
"""


def waveform_deck(corner, name, trims, stop):
    return ring_netlist(corner, trims) + f"""
.control
set wr_singlescale
set wr_vecnames
save ro
tran {sweep_step(corner):.4e} {stop:.5e}
wrdata {name}.txt v(ro)
.endc
"""


def ring_rises(corner, name, text):
    run(corner, name, deck("Stage 1 ring", corner, text))
    wave = waveform(corner, name, ["v(ro)"])
    return [t for t in crossings(wave, "v(ro)", corner.vdd / 2, "rise") if t > RING_START]


def probe(corner):
    """Code 0, the slowest, from the ring's start: its first four rising edges at least."""
    lap = 2 * RING_STAGES * corner.td_nominal
    for attempt in range(PROBE_TRIES):
        stop = RING_START + PROBE_LAPS * 2 ** attempt * lap
        rises = ring_rises(corner, "probe", waveform_deck(corner, "probe", ["0"] * 5, stop))
        if len(rises) >= 4:
            return rises
    raise BenchError(f"code 0 gave {len(rises)} ring edges in {stop * 1e9:.1f} ns")


def restart_deck(corner, codes, stop):
    """One run a code from its operating point, timing its second lap. Each run ends a third
    of a lap after the code before reached its third edge, since a higher code is faster."""
    level = corner.vdd / 2
    trials = []
    for code in codes:
        setting = "\n".join(f"alterparam b{bit} = {value}" for bit, value in enumerate(bits(code)))
        trials.append(f"""
{setting}
reset
tran {sweep_step(corner):.4e} $stop
meas tran r2_{code} when v(ro)={level} rise=2 td={RING_START:.4e}
meas tran r3_{code} when v(ro)={level} rise=3 td={RING_START:.4e}
let period = r3_{code} - r2_{code}
echo "period_{code} = $&period"
let stop = r3_{code} + 0.3*period
set stop = "$&stop"
""")
    trims = [f"{{b{bit}*{corner.vdd}}}" for bit in range(5)]
    return f"""
.param b0=0 b1=0 b2=0 b3=0 b4=0
{ring_netlist(corner, trims)}
.control
save ro
set stop = "{stop:.5e}"
{''.join(trials)}
.endc
"""


def sweep_restarts(corner, rises):
    """Fine range: a cold ring is steady from its second lap."""
    periods = {0: rises[2] - rises[1]}
    stop = rises[2] + 0.3 * periods[0]
    for first in range(1, 32, GROUP):
        codes = list(range(first, min(first + GROUP, 32)))
        name = f"sweep_{first}"
        log = run(corner, name, deck("Ring periods by code", corner, restart_deck(corner, codes, stop)))
        for code in codes:
            periods[code] = measured(log, f"period_{code}")
        stop = measured(log, f"r3_{codes[-1]}") + 0.3 * periods[codes[-1]]
    return periods


def sweep_steps(corner, rises):
    """Coarse range: a cold ring runs fast until VBP recovers from its kick, over several
    laps, so each group starts the ring once and steps the code while it runs."""
    lap = LAP_MARGIN * (rises[-1] - rises[-2])
    periods = {}
    for first in range(0, 32, GROUP):
        codes = list(range(first, min(first + GROUP, 32)))
        laps = [HOLD_LAPS + CARRY_LAPS * (bin(code ^ (code - 1)).count("1") - 1) for code in codes[1:]]
        starts = [0.0, RING_START + COLD_LAPS * lap]
        for count in laps[:-1]:
            starts.append(starts[-1] + count * lap)
        stop = starts[-1] + laps[-1] * lap
        name = f"sweep_{first}"
        trims = [f"pwl({points})" for points in code_pwl(codes, starts, corner.vdd)]
        text = waveform_deck(corner, name, trims, stop)
        found = ring_rises(corner, name, text)
        holds = list(zip([RING_START] + starts[1:], starts[1:] + [stop]))
        periods.update(zip(codes, held_periods(found, holds, HOLD_SETTLE)))
    return periods


def sweep(corner):
    rises = probe(corner)
    periods = sweep_steps(corner, rises) if corner.coarse else sweep_restarts(corner, rises)
    target = WINDOW[corner.coarse] * corner.period / NOMINAL_COUNT
    return periods, best_code(periods, target)


# CLOSED LOOP ON TRANSISTORS

def loop_deck(corner):
    vdd = corner.vdd
    window = WINDOW[corner.coarse]
    cycles = 3 + SEARCH_STEPS * (WAIT + window + 2) + 6
    stop = cycles * corner.period
    return f"""
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
iref vdd iref dc 20u
rsrc vdd iref 10meg
vclk clks 0 pulse(0 {vdd} 0 50p 50p {corner.period / 2 - 50e-12:.4e} {corner.period:.4e})
rclk clks clkr 50
xclk clk clkr vddd 0 sg13g2_buf_4
vrst a_rst_n 0 pwl(0 0 15n 0 15.05n {vdd})
vcoarse a_coarse 0 {corner.coarse * vdd}
vzero a_zero 0 0

xbias vdd 0 iref range trim0 trim1 trim2 trim3 trim4 vbn vbp vbt tdc_bias
xdut vdd 0 0 clk ring vbn vbp vbt out t3 t5 ro tdc_stage
xdiv vdd 0 ro gate q0 q1 tdc_ringdiv

{logic(corner, LOOP_INPUTS)}
.control
set wr_singlescale
set wr_vecnames
save range gate trim4 trim3 trim2 trim1 trim0 vbn vbp
tran {time_step(corner):.4e} {stop:.5e} uic
wrdata loop.txt v(range) v(gate) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vbn) v(vbp)
.endc
"""


def closed_loop(corner):
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing; run make cosim first")
    log = run(corner, "loop", deck("Calibration loop", corner, loop_deck(corner)), timeout=21600)
    names = ["v(range)", "v(gate)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)", "v(vbn)", "v(vbp)"]
    wave = waveform(corner, "loop", names)
    level = corner.vdd / 2

    # The selected range is held when RANGE leaves it for the other range's search.
    first_open = crossings(wave, "v(gate)", level, "rise")
    if not first_open:
        raise BenchError("no count window opened")
    switch = [t for t in crossings(wave, "v(range)", level, "either") if t > first_open[0]]
    if not switch:
        raise BenchError("the selected range was never held: RANGE did not switch")
    held_at = switch[0] - 1e-9
    opens = [t for t in crossings(wave, "v(gate)", level, "rise") if t < held_at]
    closes = [t for t in crossings(wave, "v(gate)", level, "fall") if t < held_at]
    if not opens or len(opens) != len(closes):
        raise BenchError(f"{len(opens)} count windows opened and {len(closes)} closed before the range was held")

    # TRIM still shows the last trial when the range switches, so the held code comes from
    # the controller's own report of its trials; the pins must agree on the upper bits.
    trials = range_trials(log, corner.coarse)
    if len(trials) != len(opens):
        raise BenchError(f"the controller reported {len(trials)} trials for {len(opens)} count windows")
    code = held_code(trials)
    pins = 0
    for bit, name in zip(range(4, -1, -1), names[2:7]):
        if float(np.interp(held_at, wave.time, wave.signal(name))) > level:
            pins += 1 << bit
    if pins != trials[-1][0]:
        raise BenchError(f"TRIM reads {pins} at the range switch, the last trial was {trials[-1][0]}")

    # Bias at each window's start against its value at the window's end
    settling = []
    for start, end in zip(opens, closes):
        for name in ("v(vbn)", "v(vbp)"):
            at_open = float(np.interp(start, wave.time, wave.signal(name)))
            at_close = float(np.interp(end, wave.time, wave.signal(name)))
            settling.append(abs(at_open - at_close) / abs(at_close) * 100)
    return code, len(opens), max(settling)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        raise BenchError(f"usage: cal.py {' | '.join(MODES)}")
    mode = sys.argv[1]
    corner = corner_from_env()
    periods, best = sweep(corner)
    figures = {"best_code": best}

    if mode == "model":
        print("cal: model, the controller's RTL in Verilator against the ring periods swept above")
        code, steps, trials = controller_model(periods, corner.coarse, corner.folder, corner.period)
        for trial, count, kept in trials:
            print(f"cal: trial {trial:2d} count {count} {'kept' if kept else 'cleared'}")
        figures["cal_model"] = 1
    else:
        code, steps, settling = closed_loop(corner)
        figures["bias_settling_pct"] = settling

    for code_swept in range(32):
        print(f"cal: code {code_swept:2d} period {periods[code_swept] * 1e12:.2f} ps")
    figures.update({"cal_code": code, "cal_code_error": abs(code - best), "cal_steps": steps,
                    "cpu_s": cpu_seconds()})
    print_figures(figures)


if __name__ == "__main__":
    entry("cal", main)
