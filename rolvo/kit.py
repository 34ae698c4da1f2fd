"""Corner headers and ngspice runs for the project's own scripts."""

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

MODEL_DIR = Path("ihp-sg13g2/libs.tech/ngspice/models")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "rolvo.limits.toml"
CORNER_KEYS = ("name", "process", "vdd", "temp")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


class CornerError(ValueError):
    """The limits file gives no usable corner."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str  # typ, wcs or bcs


# CORNERS FROM THE LIMITS FILE


def load_corners(path: Path = LIMITS) -> dict[str, Corner]:
    path = Path(path)
    try:
        with path.open("rb") as file:
            data = tomllib.load(file)
    except OSError as error:
        raise CornerError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not valid TOML ({error})") from None

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] table")
    corners = {}
    for number, entry in enumerate(entries, 1):
        corner = read_corner(entry, f"{path}: corner {number}")
        if corner.name in corners:
            raise CornerError(f"{path}: corner {corner.name} is given twice")
        corners[corner.name] = corner
    return corners


def read_corner(entry: dict, where: str) -> Corner:
    if not isinstance(entry, dict):
        raise CornerError(f"{where} is not a table")
    missing = [key for key in CORNER_KEYS if key not in entry]
    if missing:
        raise CornerError(f"{where} has no {', '.join(missing)}")
    name, process, vdd, temp = (entry[key] for key in CORNER_KEYS)
    if not isinstance(name, str) or not name:
        raise CornerError(f"{where}: name is not a string")
    where = f"{where} ({name})"
    if process not in PROCESSES:
        raise CornerError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
    for key, value in (("vdd", vdd), ("temp", temp)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CornerError(f"{where}: {key} {value!r} is not a number")

    # A header takes one passives section for both resistors and capacitors.
    res = entry.get("res", "typ")
    cap = entry.get("cap", "typ")
    if res != cap:
        raise CornerError(f"{where}: res {res!r} and cap {cap!r} differ")
    if res not in PASSIVES:
        raise CornerError(f"{where}: res {res!r} is not one of {', '.join(PASSIVES)}")
    return Corner(name, process, vdd, temp, res)


CORNERS = load_corners()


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


def signoff_paths() -> tuple[Path, Path, Path]:
    """Run folder, corner header and netlist that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set")
    return tuple(Path(os.environ[name]) for name in names)


def print_figures(figures: dict) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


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
