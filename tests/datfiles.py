"""Synthetic ngspice wrdata files for the tests."""

from pathlib import Path

import numpy as np


def write_dat(folder: Path, bench: str, names: list[str], *columns: np.ndarray) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{bench}.dat"
    lines = [" ".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path
