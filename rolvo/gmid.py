"""gm/ID tables of the sg13_hv devices, swept from the kit in ngspice.

    python3 -m rolvo.gmid build/gmid          write the tables
    python3 -m rolvo.gmid build/gmid --query nmos ss_m40 1.0 24
                                              ID/W at gm/ID = 24 /V, L = 1 um
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rolvo import kit

LENGTHS_UM = [0.5, 0.6, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VDS = 0.6
# corner name: (process corner, temperature)
POINTS = {
    "tt_27": ("tt", 27),
    "ss_m40": ("slow_cold", -40),
    "ss_105": ("slow_cold", 105),
    "ff_105": ("fast_hot", 105),
}
COLUMNS = ["vgs", "id_per_um", "gm_id", "gm_gds", "cgg_per_um", "vth"]


def deck(device: str, point: str) -> str:
    corner_name, temp = POINTS[point]
    header = kit.header(kit.CORNERS[corner_name], temp=temp)
    sign = 1 if device == "nmos" else -1
    model = f"sg13_hv_{device}"
    inner = f"n{model}"
    lines = [f"gm/ID sweep {device} {point}", header]
    lines.append(f"Vd d 0 {sign * VDS}")
    lines.append("Vg g 0 0")
    saves = ["i(Vd)"]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"Vd{index} d{index} 0 {sign * VDS}")
        lines.append(f"XM{index} d{index} g 0 0 {model} w={WIDTH_UM}u l={length}u")
        for quantity in ("gm", "gds", "cgg", "vth"):
            saves.append(f"@n.xm{index}.{inner}[{quantity}]")
        saves.append(f"i(Vd{index})")
    lines.append(".control")
    lines.append("save " + " ".join(saves))
    lines.append(f"dc Vg 0 {sign * 1.6} {sign * 0.01}")
    for index in range(len(LENGTHS_UM)):
        vectors = [f"abs(i(Vd{index}))"] + [
            f"abs(@n.xm{index}.{inner}[{q}])" for q in ("gm", "gds", "cgg", "vth")
        ]
        lines.append(f"wrdata sweep{index}.txt " + " ".join(vectors))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def parse_wrdata(path: Path, columns: int) -> np.ndarray:
    """wrdata writes (sweep, value) pairs; keep the sweep once."""
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 2 * columns:
        raise ValueError(f"{path}: expected {2 * columns} columns, got {raw.shape}")
    return np.column_stack([raw[:, 0]] + [raw[:, 2 * k + 1] for k in range(columns)])


def sweep(device: str, point: str, out: Path) -> list[Path]:
    folder = out / "runs" / f"{device}_{point}"
    kit.run_deck(deck(device, point), folder)
    written = []
    for index, length in enumerate(LENGTHS_UM):
        data = parse_wrdata(folder / f"sweep{index}.txt", 5)
        vgs = np.abs(data[:, 0])
        current, gm, gds, cgg, vth = data[:, 1:].T
        usable = current > 1e-12
        table = np.column_stack(
            [
                vgs[usable],
                current[usable] / WIDTH_UM,
                gm[usable] / current[usable],
                gm[usable] / np.maximum(gds[usable], 1e-18),
                cgg[usable] / WIDTH_UM,
                vth[usable],
            ]
        )
        path = out / f"{device}_{point}_L{length:g}.csv"
        np.savetxt(path, table, delimiter=",", header=",".join(COLUMNS), comments="")
        written.append(path)
    return written


def load(out: Path, device: str, point: str, length: float) -> np.ndarray:
    path = out / f"{device}_{point}_L{length:g}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path}: run make gmid first")
    return np.loadtxt(path, delimiter=",", skiprows=1)


def at_gm_id(table: np.ndarray, gm_id: float) -> dict:
    """Table row interpolated at one gm/ID, on the falling side of the curve."""
    gm_over_id = table[:, 2]
    peak = int(np.argmax(gm_over_id))
    falling = table[peak:]
    if not falling[-1, 2] <= gm_id <= falling[0, 2]:
        raise ValueError(f"gm/ID {gm_id} outside {falling[-1, 2]:.1f}..{falling[0, 2]:.1f}")
    order = np.argsort(falling[:, 2])
    row = {}
    for column, name in enumerate(COLUMNS):
        row[name] = float(np.interp(gm_id, falling[order, 2], falling[order, column]))
    return row


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", type=Path)
    parser.add_argument("--query", nargs=4, metavar=("DEVICE", "POINT", "L_UM", "GM_ID"))
    args = parser.parse_args(argv)

    if args.query:
        device, point, length, gm_id = args.query
        row = at_gm_id(load(args.out, device, point, float(length)), float(gm_id))
        print(" ".join(f"{k}={v:.4g}" for k, v in row.items()))
        return 0

    args.out.mkdir(parents=True, exist_ok=True)
    jobs = [(device, point) for device in ("nmos", "pmos") for point in POINTS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        for paths in pool.map(lambda job: sweep(*job, args.out), jobs):
            print("\n".join(str(p) for p in paths))
    return 0


if __name__ == "__main__":
    sys.exit(main())
