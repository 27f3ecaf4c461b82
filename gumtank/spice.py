# =============================================================================
# spice.py  ngspice runs for the command benches
# =============================================================================

import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FAILURE = re.compile(r"\s*(error|fatal)", re.I)

# 10 uA DC into IREF, with 1 Mohm and 1 pF as the bias generator's AC impedance
REFERENCE = ("iref 0 iref dc 10u", "rref iref irefac 1meg", "cblk irefac 0 1u", "cref iref 0 1p")


class SpiceError(Exception):
    pass


def top_level(text=None):
    """circuits/gumtank.sp without its .include lines, which the sign-off netlist replaces."""
    if text is None:
        text = (ROOT / "circuits/gumtank.sp").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def start(folder, name, text):
    """Write name.sp in folder and start ngspice on it, its log in name.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, text=True)
    log.close()
    return name, folder, process


def finish(run):
    """Wait for a run; a non-zero exit or an error line in its log is a failure."""
    name, folder, process = run
    process.wait()
    log = (Path(folder) / f"{name}.log").read_text()
    failed = [line for line in log.splitlines() if FAILURE.match(line) or "aborted" in line]
    if process.returncode != 0 or failed:
        raise SpiceError(f"ngspice failed in {name}: {failed[0] if failed else f'exit code {process.returncode}'}")
    return log


def run(folder, name, text):
    """One ngspice run to its end; its log text."""
    return finish(start(folder, name, text))


def cpu_note():
    """Print the CPU time of the ngspice runs that this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.0f} s")
