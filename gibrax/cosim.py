"""The controller's RTL built for ngspice's d_cosim, inside a bench's own folder."""

import shutil
import subprocess
from pathlib import Path

from gibrax.bench import ROOT, BenchError

WRAPPER = ROOT / "cosim" / "gibrax_cosim.v"


def vlnggen():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on the path")
    script = Path(ngspice).resolve().parents[1] / "share" / "ngspice" / "scripts" / "vlnggen"
    if not script.is_file():
        raise BenchError(f"ngspice has no vlnggen script at {script}")
    return script


def build_controller(folder):
    """Builds the d_cosim library of the wrapper and rtl/*.sv in folder and returns its path.

    vlnggen works in the current folder and names the library after the first source file,
    and it can exit 0 on a failed build, so the library itself is looked for.
    """
    folder.mkdir(parents=True, exist_ok=True)
    sources = [WRAPPER] + sorted((ROOT / "rtl").glob("*.sv"))
    command = ["ngspice", str(vlnggen()), "--", "-j", "1", "--top-module", "gibrax_cosim"]
    result = subprocess.run(command + [str(path) for path in sources], cwd=folder, capture_output=True, text=True)
    (folder / "vlnggen.log").write_text(result.stdout + result.stderr)
    library = folder / f"{WRAPPER.stem}.so"
    if result.returncode != 0 or not library.is_file():
        raise BenchError(f"the controller did not build for d_cosim; see {folder / 'vlnggen.log'}")
    return library
