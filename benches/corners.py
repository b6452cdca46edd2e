# ---------------------------------------------------------------------------
# corners.py  model lines of the locked corners for review runs
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/murtrack.limits.toml"
CELLS = ["mt_gm", "mt_dac", "mt_peak", "mt_erramp", "mt_comp"]


class RunError(Exception):
    """A review run whose simulation failed."""


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def header(name):
    """Models, temperature and parameters of one corner, and the cell netlists."""
    corner = corners()[name]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
             f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
             f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    lines += [f".include {ROOT}/build/xschem/{cell}.spice" for cell in CELLS]
    lines += [f".include {ROOT}/spice/{level}.spice" for level in ("murtrack", "mt_replica", "mt_core")]
    lines.append(".option method=gear reltol=1e-4")
    return "\n".join(lines) + "\n"


def ngspice(folder, name, text):
    """Run one deck in its folder; a failed run raises RunError."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "".join(f"osdi {path}\n" for path in sorted(
            (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))))
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    bad = measure.failure_lines(output)
    if done.returncode or bad:
        raise RunError(f"{folder / name}.sp failed: {bad[:1] or done.returncode}")
    return output
