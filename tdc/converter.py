from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from tdc.bench import ROOT, BenchError, deck, measured, run, waveform
from tdc.waveform import Waveform, sample_bus

COSIM = ROOT / "build" / "cosim" / "tdc_cosim.so"
QUIET = 60e-9     # the clock starts here, once the bias has settled on the preloaded code
WARMUP = 1        # cycles after the clock starts: the reset synchroniser's second edge ends it
LATENCY = 3       # CODE is registered three cycles after the START cycle
RESET_END = QUIET - 10e-9
START_AT = 1.5e-9
EDGE = 30e-12

CODE_BITS = ["v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]


PINS = ["range", "ring", "gate", "trim4", "trim3", "trim2", "trim1", "trim0"]
FLAGS = ["valid", "code5", "code4", "code3", "code2", "code1", "code0"]


def logic(corner, inputs):
    """The controller in d_cosim with its bridges, and kit buffers on the pins it drives.

    The input vector's nodes come most significant first: RST_N, COARSE, CAL_BYPASS,
    TRIM_IN[4:0], Q1, Q0, S1_T3, S1_T5, S2_T3, S2_T5, S3_T3, S3_T5, B[9:1], CLK."""
    if len(inputs) != 26:
        raise BenchError(f"the logic takes 26 inputs, not {len(inputs)}")
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing; run make cosim first")
    vdd = corner.vdd
    digital_in = " ".join(f"d_in{index}" for index in range(len(inputs)))
    digital_out = " ".join(f"d_{node}" for node in PINS + FLAGS)
    bridged = " ".join([f"l_{pin}" for pin in PINS] + FLAGS)
    buffers = "\n".join(f"xb{pin} {pin} l_{pin} vddd 0 sg13g2_buf_1" for pin in PINS)
    return f"""
ainputs [{' '.join(inputs)}] [{digital_in}] to_digital
alogic [{digital_in}] [{digital_out}] tdc_logic
aout [{digital_out}] [{bridged}] to_analog
{buffers}
.option xtrtol=7
.model tdc_logic d_cosim simulation="{COSIM}" delay=10p
.model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=20p t_fall=20p)
"""


CONVERTER_INPUTS = ["a_rst_n", "a_coarse", "a_bypass", "a_t4", "a_t3", "a_t2", "a_t1", "a_t0", "q1", "q0", "s1t3", "s1t5", "s2t3", "s2t5", "s3t3", "s3t5", "b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "clk"]


def edges(corner, cycles):
    """PWL points of START and STOP; each cycle is (start, stop) in seconds after CLK rises, or None."""
    def pulse(points, at, high):
        points += [f"{at:.5e} 0", f"{at + EDGE:.5e} {high}",
                   f"{at + 2.5e-9:.5e} {high}", f"{at + 2.5e-9 + EDGE:.5e} 0"]

    start, stop = ["0 0"], ["0 0"]
    for k, (begin, end) in enumerate(cycles):
        base = QUIET + (WARMUP + k) * corner.period
        if begin is not None:
            pulse(start, base + begin, corner.vdd)
        if end is not None:
            pulse(stop, base + end, corner.vdd)
    return " ".join(start), " ".join(stop)


def length(corner, cycles):
    """Long enough to sample the last cycle's code 2 ns after the clock edge that registers it."""
    return QUIET + (WARMUP + len(cycles) + LATENCY) * corner.period + 3e-9


def circuit(corner, code, cycles):
    """The converter with its logic, sources and pins, without an analysis."""
    vdd = corner.vdd
    start, stop = edges(corner, cycles)
    trim = [(code >> bit) & 1 for bit in range(5)]
    return f"""
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
iref vdd iref dc 20u
rsrc vdd iref 10meg

* CLOCK, EDGES AND PINS
vclk clks 0 pulse(0 {vdd} {QUIET:.4e} 50p 50p {corner.period / 2 - 50e-12:.4e} {corner.period:.4e})
rclk clks clkr 50
xclk clk clkr vddd 0 sg13g2_buf_4
vstart starts 0 pwl({start})
rstart starts startr 50
xstart startb startr vddd 0 sg13g2_buf_2
vstop stops 0 pwl({stop})
rstop stops stopr 50
xstop stopb stopr vddd 0 sg13g2_buf_2
vrst a_rst_n 0 pwl(0 0 {RESET_END:.4e} 0 {RESET_END + 50e-12:.4e} {vdd})
vcoarse a_coarse 0 {corner.coarse * vdd}
vbypass a_bypass 0 {vdd}
vt4 a_t4 0 {trim[4] * vdd}
vt3 a_t3 0 {trim[3] * vdd}
vt2 a_t2 0 {trim[2] * vdd}
vt1 a_t1 0 {trim[1] * vdd}
vt0 a_t0 0 {trim[0] * vdd}

* CONVERTER
xcore vdd 0 clk startb stopb iref range trim0 trim1 trim2 trim3 trim4 ring gate
+ s1t3 s1t5 s2t3 s2t5 s3t3 s3t5 b1 b2 b3 b4 b5 b6 b7 b8 b9 q0 q1 tdc_core

* LOGIC
{logic(corner, CONVERTER_INPUTS)}
"""


BIAS = ["vbn", "vbp", "vbt"]


def body(corner, code, cycles, name="converter"):
    # The transient starts from the operating point. Started from zero volts (uic), the
    # amplifiers' level dividers and switch biases on their MIM capacitors were still settling
    # 80 ns in (tt, fine): no amplifier output rose and the later stages returned nothing.
    # d_cosim does not run the logic at the operating point, whose outputs are all low there,
    # so the preloaded code reaches the trim pins just after the start. The clock waits until
    # the bias has settled on it, because nothing switches meanwhile and the wait costs far
    # less than clocked cycles. Each bias level is printed at the first and the last conversion.
    first = QUIET + WARMUP * corner.period
    last = QUIET + (WARMUP + len(cycles) - 1) * corner.period
    levels = "\n".join(f"meas tran {node}_first find v(xcore.{node}) at={first:.5e}\n"
                        f"meas tran {node}_last find v(xcore.{node}) at={last:.5e}" for node in BIAS)
    return circuit(corner, code, cycles) + f"""
.control
set wr_singlescale
set wr_vecnames
save clk valid code5 code4 code3 code2 code1 code0 i(vdd) s1t3 s1t5 s2t3 s2t5 s3t3 s3t5 b1 b5 b9 {" ".join(f"xcore.{node}" for node in BIAS)}
tran 50p {length(corner, cycles):.5e} 0 50p
wrdata {name}.txt v(clk) v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdd)
meas tran supply avg i(vdd) from={first:.5e} to={QUIET + (WARMUP + len(cycles)) * corner.period:.5e}
{levels}
print supply
.endc
"""


def convert(corner, code, cycles, name="converter"):
    """Codes and VALID bits for each cycle, the average analog supply current, and the bias
    levels at the first and the last conversion."""
    log = run(corner, name, deck("Whole converter", corner, body(corner, code, cycles, name), ["spice/tdc_core.sp"]), timeout=10000)
    names = ["v(clk)", "v(valid)"] + CODE_BITS + ["i(vdd)"]
    wave = waveform(corner, name, names)

    # Sample only the edges that carry the converted cycles; before reset the logic's outputs
    # are unknown and the bridges hold them at mid-rail.
    first = QUIET + (WARMUP + LATENCY) * corner.period
    last = first + (len(cycles) - 0.5) * corner.period
    inside = (wave.time >= first - 1e-9) & (wave.time <= last + 3e-9)
    part = Waveform(wave.source, wave.time[inside], {name: values[inside] for name, values in wave.signals.items()})
    swing = (0.0, corner.vdd)
    picked = sample_bus(part, CODE_BITS, "v(clk)", corner.vdd / 2, "rise", 2e-9, swing)
    flags = sample_bus(part, ["v(valid)"], "v(clk)", corner.vdd / 2, "rise", 2e-9, swing)
    if len(picked) != len(cycles):
        raise BenchError(f"{len(picked)} codes for {len(cycles)} cycles")
    levels = {f"{node}_{when}_v": measured(log, f"{node}_{when}") for node in BIAS for when in ("first", "last")}
    return Conversion(list(picked), list(flags), -measured(log, "supply"), levels)


@dataclass(frozen=True)
class Conversion:
    codes: list
    valids: list
    supply: float
    levels: dict


def convert_side_by_side(corner, code, runs, convert_run=convert):
    """Each list of cycles converted by a transient of its own, all at once, each from reset."""
    if not runs or any(not cycles for cycles in runs):
        raise BenchError(f"cannot convert runs of {[len(cycles) for cycles in runs]} cycles")
    with ThreadPoolExecutor(len(runs)) as pool:
        return list(pool.map(lambda index: convert_run(corner, code, runs[index], f"converter_{index}"), range(len(runs))))


def valid_codes(conversion):
    """The codes of a run, which must all carry VALID."""
    if len(conversion.valids) != len(conversion.codes):
        raise BenchError(f"{len(conversion.valids)} VALID bits for {len(conversion.codes)} codes")
    invalid = [index for index, flag in enumerate(conversion.valids) if flag != 1]
    if invalid:
        raise BenchError(f"samples {invalid} of {len(conversion.codes)} were converted with VALID low "
                         f"(codes {conversion.codes})")
    return conversion.codes
