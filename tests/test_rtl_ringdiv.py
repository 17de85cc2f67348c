import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

def find_kit():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for candidate in (root / "ihp-sg13g2", root, Path("/opt/pdk/ihp-sg13g2")):
        if (candidate / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file():
            return candidate
    return None


KIT = find_kit()

PERIOD = 1 / 1.5e9
FIRST_RISE = 0.2e-9
# GATE edges fall in the middle of an RO low phase, so the expected edge count is exact.
WINDOWS = [(3, 33), (40, 47), (52, 53)]

DECK = """ring divider at 1.5 GHz
.lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib {corner}
.include {pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {root}/spice/tdc_ringdiv.sp
.param vdd={vdd}
.temp {temp}
.option method=gear reltol=1e-4
vdd vdd 0 {{vdd}}
vro ro_source 0 pulse(0 {{vdd}} {first} 40p 40p {high} {period})
vgate gate_source 0 pwl({gate})
xrobuf ro ro_source vdd 0 sg13g2_buf_1
xgatebuf gate gate_source vdd 0 sg13g2_buf_1
xdivider vdd 0 ro gate q0 q1 tdc_ringdiv
cq0 q0 0 5f
cq1 q1 0 5f
.control
set num_threads=1
tran 20p {stop}
wrdata ringdiv.txt v(ro) v(gate) v(q0) v(q1) v(xdivider.gclk)
.endc
.end
"""

CORNERS = {
    "ss": ("mos_ss", 1.08, -20),
    "tt": ("mos_tt", 1.20, 27),
    "ff": ("mos_ff", 1.32, 85),
}


def gate_pwl():
    points = ["0 0"]
    for start, stop in WINDOWS:
        for index, level in ((start, "{vdd}"), (stop, "0")):
            time = FIRST_RISE + (index + 0.78) * PERIOD
            before = "0" if level != "0" else "{vdd}"
            points += [f"{time * 1e9:.4f}n {before}", f"{time * 1e9 + 0.02:.4f}n {level}"]
    return " ".join(points)


def edges(times, values, threshold, rising):
    found = []
    for i in range(1, len(values)):
        low_before = values[i - 1] < threshold
        low_after = values[i] < threshold
        if rising and low_before and not low_after:
            found.append(times[i])
        if not rising and not low_before and low_after:
            found.append(times[i])
    return found


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_ringdiv(tmp_path, corner):
    if shutil.which("ngspice") is None or KIT is None:
        pytest.skip("ngspice or the SG13G2 kit is missing")
    library, vdd, temp = CORNERS[corner]
    stop = FIRST_RISE + (WINDOWS[-1][1] + 4) * PERIOD
    (tmp_path / ".spiceinit").write_text(
        "".join(f"osdi {KIT}/libs.tech/ngspice/osdi/{name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))
    (tmp_path / "ringdiv.sp").write_text(DECK.format(
        pdk=KIT, root=ROOT, corner=library, vdd=vdd, temp=temp, first=f"{FIRST_RISE * 1e9}n",
        high=f"{(PERIOD / 2 - 40e-12) * 1e12:.1f}p", period=f"{PERIOD * 1e12:.1f}p",
        gate=gate_pwl(), stop=f"{stop * 1e9:.2f}n"))
    result = subprocess.run(["ngspice", "-b", "ringdiv.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:]

    rows = [[float(x) for x in line.split()] for line in (tmp_path / "ringdiv.txt").read_text().splitlines()
            if line.strip()]
    time = [row[0] for row in rows]
    ro, gate, q0, q1, gclk = ([row[k] for row in rows] for k in (1, 3, 5, 7, 9))
    half = vdd / 2

    expected = sum(stop_index - start_index for start_index, stop_index in WINDOWS)
    gclk_rises = edges(time, gclk, half, True)
    gclk_falls = edges(time, gclk, half, False)
    assert len(gclk_rises) == expected

    # No runt pulses out of the clock gate
    widths = [fall - rise for rise, fall in zip(gclk_rises, gclk_falls)]
    assert min(widths) > 0.6 * PERIOD / 2

    q0_toggles = len(edges(time, q0, half, True)) + len(edges(time, q0, half, False))
    q0_falls = len(edges(time, q0, half, False))
    q1_toggles = len(edges(time, q1, half, True)) + len(edges(time, q1, half, False))
    q1_falls = len(edges(time, q1, half, False))
    assert q0_toggles == expected
    assert q1_toggles == q0_falls

    start = 2 * (q1[0] > half) + (q0[0] > half)
    end = 2 * (q1[-1] > half) + (q0[-1] > half)
    assert end == (start + expected) % 4
    assert q1_falls == (start + expected) // 4
    assert 4 * q1_falls + end - start == expected
