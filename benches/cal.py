#!/usr/bin/env python3

import numpy as np

from tdc.bench import BenchError, corner_from_env, cpu_seconds, deck, entry, measured, run, waveform
from tdc.converter import COSIM, logic
from tdc.search import best_code, print_figures
from tdc.trim import RING_RATIO, RING_STAGES, bias_lines, bits
from tdc.waveform import crossings

WAIT = 8
WINDOW = {0: 8, 1: 32}
TARGET = {0: 104, 1: 122}   # the controller's count targets (rtl/tdc_cosim.v)
SEARCH_STEPS = 5
LOOP_INPUTS = ["a_rst_n", "a_coarse"] + ["a_zero"] * 6 + ["q1", "q0"] + ["a_zero"] * 15 + ["clk"]


def sweep_deck(corner):
    period = 2 * RING_STAGES * corner.td_nominal * RING_RATIO[corner.coarse]
    settle = 0.5e-9 + 0.6 * period
    stop = settle + 1.2 * period
    trials = []
    for code in range(32):
        setting = "\n".join(f"alterparam b{bit} = {value}" for bit, value in enumerate(bits(code)))
        trials.append(f"""
{setting}
reset
tran 10p {stop:.4e}
meas tran p{code} trig v(ro) val={corner.vdd / 2} rise=1 td={settle:.4e} targ v(ro) val={corner.vdd / 2} fall=1 td={settle:.4e}
echo "half_period_{code} = $&p{code}"
""")
    return f"""
.param b0=0 b1=0 b2=0 b3=0 b4=0
{bias_lines(corner)}
vph ph 0 0
vring ringp 0 pwl(0 0 0.3n 0 0.35n {corner.vdd})
xdut vdd 0 0 ph ringp vbn vbp vbt out t3 t5 ro tdc_stage
xdiv vdd 0 ro 0 q0 q1 tdc_ringdiv

.control
save ro
{''.join(trials)}
.endc
"""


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
tran 10p {stop:.5e} uic
wrdata loop.txt v(range) v(gate) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vbn) v(vbp)
.endc
"""


def main():
    corner = corner_from_env()
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing; run make cosim first")

    # FULL SWEEP
    log = run(corner, "sweep", deck("Ring periods at every trim code", corner, sweep_deck(corner)))
    halves = {code: measured(log, f"half_period_{code}") for code in range(32)}
    window = WINDOW[corner.coarse] * corner.period
    target_half = window / TARGET[corner.coarse] / 2
    best = best_code(halves, target_half)

    # CLOSED LOOP FROM RESET
    run(corner, "loop", deck("Calibration loop", corner, loop_deck(corner)), timeout=7000)
    names = ["v(range)", "v(gate)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)", "v(vbn)", "v(vbp)"]
    wave = waveform(corner, "loop", names)
    level = corner.vdd / 2
    switch = [t for t in crossings(wave, "v(range)", level, "either") if t > 20e-9]
    if not switch:
        raise BenchError("the selected range was never held: RANGE did not switch")
    held_at = switch[0] - 1e-9
    opens = [t for t in crossings(wave, "v(gate)", level, "rise") if t < held_at]
    closes = [t for t in crossings(wave, "v(gate)", level, "fall") if t < held_at]
    code = 0
    for bit, name in zip(range(4, -1, -1), names[2:7]):
        if float(np.interp(held_at, wave.time, wave.signal(name))) > level:
            code += 1 << bit

    # BIAS SETTLING AT EACH COUNT WINDOW
    settling = []
    for start, end in zip(opens, closes):
        for name in ("v(vbn)", "v(vbp)"):
            at_open = float(np.interp(start, wave.time, wave.signal(name)))
            at_close = float(np.interp(end, wave.time, wave.signal(name)))
            settling.append(abs(at_open - at_close) / abs(at_close) * 100)

    if not settling:
        raise BenchError("no count window opened before the range was held")
    print_figures({
        "cpu_s": cpu_seconds(),
        "cal_code": code,
        "best_code": best,
        "cal_code_error": abs(code - best),
        "cal_steps": len(opens),
        "bias_settling_pct": max(settling),
    })


if __name__ == "__main__":
    entry("cal", main)
