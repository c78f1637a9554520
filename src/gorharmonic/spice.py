# ngspice runs on the kit

import os
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
TIMEOUT = 600


class SpiceError(Exception):
    pass


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")

    # Refuse a path in place of a name, so the kit stays under PDK_ROOT
    if not isinstance(kit, str) or kit in ("", ".", "..") or Path(kit).name != kit:
        raise SpiceError(f"{kit!r} is not a kit name under {root}")
    folder = Path(root) / kit
    if not folder.is_dir():
        raise SpiceError(f"{kit} is not under {root}")
    return folder


def corner_header(process="tt", res="typ", cap="typ", temp=27.0, vdd=1.2, params=None, kit=KIT):
    """Model lines for one corner, in the form that signoff writes."""
    models = kit_root(kit) / "libs.tech" / "ngspice" / "models"
    lines = [
        f"* {process} {res} {cap} {temp} C",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def check_tools():
    """Refuse to start when ngspice is missing, before any run is prepared."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")


def run(deck, folder, timeout=TIMEOUT, kit=KIT):
    """Run one deck in batch mode with one thread; return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    check_tools()
    env = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", Path(deck).name], cwd=folder, env=env,
            capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice ran past {timeout} s on {deck}") from error
    output = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".out")).write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {deck}:\n{output[-2000:]}")
    for marker in ("Error:", "error:", "fatal", "could not find", "singular matrix", "Timestep too small"):
        if marker in output:
            raise SpiceError(f"ngspice reported '{marker}' on {deck}:\n{output[-2000:]}")
    return output
