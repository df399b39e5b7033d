"""Corner and ngspice set-up shared by the command benches."""

import os
from dataclasses import dataclass
from pathlib import Path


class BenchError(Exception):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float


def corner():
    try:
        return Corner(os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_HEADER"]),
                      Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                      float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff")
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")


def spiceinit(folder, extra=()):
    """One thread a run and the kit's BSIM-CMG, with any extra lines after them."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise BenchError(f"no BSIM-CMG model at {osdi}")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", f"osdi {osdi}", *extra]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
