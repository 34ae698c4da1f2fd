"""Corner headers and ngspice runs for the project's own scripts."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

MODEL_DIR = Path("ihp-sg13g2/libs.tech/ngspice/models")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str  # typ, wcs or bcs


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27, "typ"),
    "slow_cold": Corner("slow_cold", "ss", 1.6, -40, "wcs"),
    "fast_hot": Corner("fast_hot", "ff", 3.3, 105, "bcs"),
}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root)
    if not (path / MODEL_DIR).is_dir():
        raise RuntimeError(f"no ihp-sg13g2 models under {path}")
    return path


def header(corner: Corner, temp: float | None = None) -> str:
    """Model and temperature lines of a deck at one corner."""
    models = pdk_root() / MODEL_DIR
    lines = [
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.passives}",
        f".lib {models}/cornerCAP.lib cap_{corner.passives}",
        f".temp {corner.temp if temp is None else temp}",
        f".param vdd={corner.vdd}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit() -> str:
    osdi = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def run_deck(deck: str, folder: Path, name: str = "run") -> str:
    """Run one deck in batch mode in its own folder and return its log."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = re.search(r"^\s*(error|fatal)|simulation\(s\) aborted", log, re.I | re.M)
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return log
