from tdc.bench import BenchError, deck, measured, run, step_cap, waveform
from tdc.waveform import crossings

RING_STAGES = 9
RING_NODES = [f"xdut.c{k}" for k in range(RING_STAGES)]

# The controller's rule: 111 ring cycles is nominal, and a bit is kept while the count is at
# most 111 in the fine range and half a low-code step above it (114) in the coarse range.
COUNT_WINDOW = {0: 80e-9, 1: 320e-9}
COUNT_LIMIT = {0: 111, 1: 114}


def bias_lines(corner):
    return f"""
vdd vdd 0 {corner.vdd}
iref vdd iref dc 20u
rsrc vdd iref 10meg
vrange range 0 {corner.coarse * corner.vdd}
vb0 tr0 0 {{b0*{corner.vdd}}}
vb1 tr1 0 {{b1*{corner.vdd}}}
vb2 tr2 0 {{b2*{corner.vdd}}}
vb3 tr3 0 {{b3*{corner.vdd}}}
vb4 tr4 0 {{b4*{corner.vdd}}}
xbias vdd 0 iref range tr0 tr1 tr2 tr3 tr4 vbn vbp vbt tdc_bias
"""


def bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def search_deck(corner):
    """Successive approximation on stage 1's ring, one short transient a trial.

    Each trial counts whole ring periods in the controller's window, from two periods timed
    after the ring has settled."""
    period = 2 * RING_STAGES * corner.td_nominal
    window = COUNT_WINDOW[corner.coarse]
    settle = 1e-9 + period
    stop = settle + 5 * period
    steps = []
    for bit in range(4, -1, -1):
        steps.append(f"""
alterparam b{bit} = 1
reset
tran {corner.td_nominal / 8:.3e} {stop:.4e} 0 {step_cap(corner.td_nominal / 8):.3e}
meas tran p{bit} trig v(ro) val={corner.vdd / 2} rise=1 td={settle:.4e} targ v(ro) val={corner.vdd / 2} rise=3 td={settle:.4e}
let count = floor({window:.4e}/(p{bit}/2))
echo "trial_{bit}_count = $&count"
if count > {COUNT_LIMIT[corner.coarse]}
  alterparam b{bit} = 0
else
  let kept = $code + {1 << bit}
  set code = "$&kept"
end""")
    return f"""
.param b0=0 b1=0 b2=0 b3=0 b4=0
{bias_lines(corner)}
* The ring closes 0.3 ns in, after the line has settled from a defined state.
vph ph 0 0
vring ringp 0 pwl(0 0 0.3n 0 0.35n {corner.vdd})
xdut vdd 0 0 ph ringp vbn vbp vbt out t3 t5 ro tdc_stage
xload ro2 ro vdd 0 sg13g2_buf_1

.control
save ro
* The code is a variable, because each trial's transient opens a plot of its own.
set code = 0
{''.join(steps)}
echo "trim_code = $code"
.endc
"""


def search(corner):
    log = run(corner, "trim_search", deck("Trim search on stage 1's ring", corner, search_deck(corner)))
    code = measured(log, "trim_code")
    if code != int(code) or not 0 <= code <= 31:
        raise BenchError(f"trim search gave code {code}")
    return int(code), log


def slowest_period(corner, log):
    """The longest ring period among the search's trials, from their counts."""
    counts = [measured(log, f"trial_{bit}_count") for bit in range(5)]
    if min(counts) < 1:
        raise BenchError(f"a trial counted {min(counts)} ring periods")
    return COUNT_WINDOW[corner.coarse] / min(counts)


def timing_deck(corner, code, slowest):
    """Ring period and line delay of stage 1 at one code.

    Both windows are sized from the slowest ring period of the search, because the line at the
    slow corner or at a low code runs far beyond the nominal cell."""
    period = max(2 * RING_STAGES * corner.td_nominal, 1.3 * slowest)
    settle = 1e-9 + period
    ring_stop = settle + 3.2 * period
    values = " ".join(f"b{bit}={value}" for bit, value in enumerate(bits(code)))
    cell = max(3 * corner.td_nominal, 1.5 * slowest / (2 * RING_STAGES))
    line_stop = 1.5e-9 + 14 * cell + 1e-9
    return f"""
.param {values} ring=1
{bias_lines(corner)}
vring ringp 0 pwl(0 0 0.3n 0 0.35n {{ring*{corner.vdd}}})
vph php 0 pwl(0 0 0.1n 0 0.15n {{(1-ring)*{corner.vdd}}})
vin inp 0 pwl(0 0 1.5n 0 1.55n {{(1-ring)*{corner.vdd}}})
rin inp in 50
xdut vdd 0 in php ringp vbn vbp vbt out t3 t5 ro tdc_stage
xload ro2 ro vdd 0 sg13g2_buf_1

.control
save ro {" ".join(RING_NODES)}
tran {corner.td_nominal / 8:.3e} {ring_stop:.4e} 0 {step_cap(corner.td_nominal / 8):.3e}
set wr_singlescale
set wr_vecnames
wrdata trim_ring.txt {" ".join(f"v({node})" for node in RING_NODES)}
meas tran ringp trig v(ro) val={corner.vdd / 2} rise=1 td={settle:.4e} targ v(ro) val={corner.vdd / 2} rise=3 td={settle:.4e}
let half = ringp/4
echo "ring_half_period = $&half"
alterparam ring = 0
reset
tran {corner.td_nominal / 8:.3e} {line_stop:.4e} 0 {step_cap(corner.td_nominal / 8):.3e}
meas tran c2 when v(xdut.c2)={corner.vdd / 2} cross=1 td=1.5n
meas tran c8 when v(xdut.c8)={corner.vdd / 2} cross=1 td=1.5n
let cell = (c8 - c2)/6
echo "line_cell_delay = $&cell"
.endc
"""


def ring_stage_delays(wave, names, level, after):
    """Mean delay of each ring stage over the whole laps after a time, from the mid-rail
    crossing of the stage before it; the first stage's input is the last stage's output."""
    times = [crossings(wave, name, level, "either") for name in names]
    starts = [t for t in times[0] if t > after]
    delays = [[] for _ in names]
    for start in starts:
        previous = [t for t in times[-1] if t < start]
        lap = [start]
        for stage in times[1:]:
            later = [t for t in stage if t > lap[-1]]
            if not later:
                break
            lap.append(later[0])
        if not previous or len(lap) < len(names):
            continue
        for k, (t0, t1) in enumerate(zip([previous[-1]] + lap[:-1], lap)):
            delays[k].append(t1 - t0)
    if not delays[0]:
        raise BenchError(f"no whole ring lap after {after:.4g} s")
    return [sum(values) / len(values) for values in delays]


def timing(corner, code, slowest):
    log = run(corner, "trim_timing", deck("Ring and line of stage 1", corner, timing_deck(corner, code, slowest)))
    wave = waveform(corner, "trim_ring", [f"v({node})" for node in RING_NODES])
    settle = 1e-9 + max(2 * RING_STAGES * corner.td_nominal, 1.3 * slowest)
    stages = ring_stage_delays(wave, [f"v({node})" for node in RING_NODES], corner.vdd / 2, settle)
    return measured(log, "ring_half_period"), measured(log, "line_cell_delay"), stages


# DELAY STEP AT THE CODE

def step_deck(corner, code, slowest):
    """Stage 1's line at the code and its two neighbours, from the operating point of each."""
    codes = [value for value in (code - 1, code, code + 1) if 0 <= value <= 31]
    cell = max(3 * corner.td_nominal, 1.5 * slowest / (2 * RING_STAGES))
    stop = 1.5e-9 + 14 * cell + 1e-9
    step = corner.td_nominal / 8
    runs = []
    for value in codes:
        settings = "\n".join(f"alterparam b{bit} = {level}" for bit, level in enumerate(bits(value)))
        runs.append(f"""
{settings}
reset
tran {step:.3e} {stop:.4e} 0 {step_cap(step):.3e}
meas tran c2 when v(xdut.c2)={corner.vdd / 2} cross=1 td=1.5n
meas tran c8 when v(xdut.c8)={corner.vdd / 2} cross=1 td=1.5n
let cell = (c8 - c2)/6
echo "line_cell_delay_code{value} = $&cell"
""")
    return f"""
.param b0=0 b1=0 b2=0 b3=0 b4=0
{bias_lines(corner)}
vring ringp 0 0
vph php 0 pwl(0 0 0.1n 0 0.15n {corner.vdd})
vin inp 0 pwl(0 0 1.5n 0 1.55n {corner.vdd})
rin inp in 50
xdut vdd 0 in php ringp vbn vbp vbt out t3 t5 ro tdc_stage
xload ro2 ro vdd 0 sg13g2_buf_1

.control
save xdut.c2 xdut.c8
{''.join(runs)}
.endc
"""


def delay_step(corner, code, slowest):
    """The larger relative delay step from the code to either neighbour, from the line."""
    log = run(corner, "trim_step", deck("Line of stage 1 at neighbouring codes", corner, step_deck(corner, code, slowest)))
    cells = {value: measured(log, f"line_cell_delay_code{value}")
             for value in (code - 1, code, code + 1) if 0 <= value <= 31}
    steps = [cells[value] / cells[value + 1] - 1 for value in cells if value + 1 in cells]
    if not steps or min(cells.values()) <= 0:
        raise BenchError(f"no delay step at code {code}: {cells}")
    return max(steps)
