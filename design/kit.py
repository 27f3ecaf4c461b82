# =============================================================================
# kit.py  SG13G2 model lines and corners for design scripts
# =============================================================================

import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gumtank.limits.toml"


def corners():
    """The locked corners, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def model_lines(corner):
    """The .lib lines for one corner, in the order the sign-off header uses."""
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    sections = {
        "MOSlv": f"mos_{process}",
        "RES": f"res_{corner.get('res', 'typ')}",
        "CAP": f"cap_{corner.get('cap', 'typ')}",
    }
    return [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]


def header(corner):
    lines = model_lines(corner)
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_text, folder, name):
    """Run one deck in batch mode in its own folder; raise if ngspice fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=900)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}: see {folder / (name + '.log')}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line:
            raise RuntimeError(f"ngspice failed on {deck}: {line}")
    return result.stdout
