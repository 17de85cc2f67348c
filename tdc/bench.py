import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from tdc import MeasureError
from tdc.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FAILURE = re.compile(r"^(Error|.*simulation interrupted|.*doAnalyses: .*too small|.*Timestep too small)", re.I | re.M)


class BenchError(MeasureError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    coarse: int
    msps: float
    seed: str
    header: Path
    netlist: Path
    folder: Path

    @property
    def td_nominal(self):
        return 160e-12 if self.coarse else 40e-12

    @property
    def lsb(self):
        return self.td_nominal / 8

    @property
    def period(self):
        return 1e-6 / self.msps


def corner_from_env():
    def need(key):
        value = os.environ.get(key)
        if value is None or value == "":
            raise BenchError(f"{key} is not set; run this bench through signoff")
        return value

    return Corner(
        name=need("SIGNOFF_CORNER"),
        vdd=float(need("SIGNOFF_VDD")),
        coarse=int(float(need("SIGNOFF_COARSE"))),
        msps=float(os.environ.get("SIGNOFF_MSPS") or 100),
        seed=os.environ.get("SIGNOFF_SEED", ""),
        header=Path(need("SIGNOFF_HEADER")),
        netlist=Path(need("SIGNOFF_NETLIST")),
        folder=Path(need("SIGNOFF_DIR")),
    )


# DECKS

def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    missing = [name for name in OSDI if not (kit / name).is_file()]
    if missing:
        raise BenchError(f"compiled device models missing in {kit}: {missing}")
    # wrdata prints nine digits by default, which at 180 ns cannot tell femtosecond steps apart,
    # so a waveform read back would show time standing still; fifteen digits keep it increasing.
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=15"] + [f"osdi {kit / name}" for name in OSDI]
    write_atomic(folder / ".spiceinit", "\n".join(lines) + "\n")


def write_atomic(path, text):
    """Write through a temporary file and a rename, so an ngspice starting in another thread
    reads either the old file or the new one, never half of it."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def kit_cells():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise BenchError(f"kit standard cells missing: {path}")
    return path


def step_cap(chosen):
    """The tran step cap of a bench: its chosen value, or TDC_STEP_CAP (seconds) for the runs
    that compare it against a tight reference."""
    value = os.environ.get("TDC_STEP_CAP")
    if not value:
        return chosen
    try:
        cap = float(value)
    except ValueError as error:
        raise BenchError(f"TDC_STEP_CAP = {value!r} is not a time in seconds") from error
    if not 0 < cap < 1e-9:
        raise BenchError(f"TDC_STEP_CAP = {value!r} is outside 0 to 1 ns")
    return cap


def deck(title, corner, body, include=()):
    # The bench's own drivers are kit cells; the netlist holds only those the blocks use.
    lines = [title, f".include {corner.header}", f".include {corner.netlist}", f".include {kit_cells()}"]
    lines += [f".include {ROOT / path}" for path in include]
    return "\n".join(lines + [body, ".end", ""])


def run(corner, name, text, timeout=1800):
    """Run one deck in the corner's folder and return its log; any ngspice error is fatal."""
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{path}: ngspice ran past {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        found = FAILURE.search(log)
        raise BenchError(f"{path}: ngspice failed ({found.group(0) if found else 'exit ' + str(done.returncode)}); see {name}.log")
    return log


def waveform(corner, name, names):
    return read_wrdata(corner.folder / f"{name}.txt", names)


def measured(log, name):
    """A value printed by a .meas or echo line as 'name = value'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
    if not found:
        raise BenchError(f"the log has no value for {name}")
    try:
        return float(found[-1])
    except ValueError as error:
        raise BenchError(f"{name} = {found[-1]} is not a number") from error


def cpu_seconds():
    """CPU time of the simulations this bench has run so far."""
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def entry(name, main):
    """Run a bench's main and turn any failure into a message and a non-zero exit."""
    try:
        main()
    except Exception as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
