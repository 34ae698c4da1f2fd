"""Trimmed yield over a population of model dies.

    python3 -m rolvo.population                 (as the command bench yield)
    python3 -m rolvo.population fit RUNS...     (writes model/spreads.toml)

A model die is the DC output of the trimmed regulator,

    VOUT(code, T, VIN) = (VREF + Vos) (1 + (0.152 + 0.006 code)(1 + e)) + d(T, VIN)

with the amplifier's offset Vos, the divider's ratio error e and the die's own
drift d over temperature and supply (zero at 27 C and 1.8 V). Vos, e, the
replica and d are drawn together from the mean and covariance of the
30-sample trim runs at the same corner, so their correlations stay. The die
then goes through the tester's code and is held to 1 % over supply and
temperature.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from rolvo import tester
from rolvo.measure import MeasureError, pick, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
SPREADS = ROOT / "model" / "spreads.toml"

VREF = 1.0
RATIO_BASE = 0.152      # Rtop/Rbottom at code 0
RATIO_STEP = 0.006      # a code
VT_MID = tester.VT_MID
LIMIT = 0.01            # of 1.200 V
DIES = 1000
SEED = 1
POINTS = [(temp, vin) for temp in tester.CHECK_TEMPS for vin in tester.CHECK_VINS]
NAMES = ["offset_v", "ratio_error", "replica_ohm"] + [f"drift_{temp:g}c_{vin:g}v" for temp, vin in POINTS]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class PopulationError(RuntimeError):
    pass


# MODEL DIE


def ratio(code: int, error: float) -> float:
    return 1 + (RATIO_BASE + RATIO_STEP * code) * (1 + error)


def vout(code: int, offset: float, error: float, drift: float = 0.0) -> float:
    return (VREF + offset) * ratio(code, error) + drift


def ratio_error(measured: float) -> float:
    """The divider's ratio error from VOUT/fb read at mid code."""
    return (measured - 1) / (RATIO_BASE + RATIO_STEP * VT_MID) - 1


def trim_die(parameters: np.ndarray) -> dict[str, float]:
    offset, error, replica = parameters[:3]
    drifts = parameters[3:]
    trim = tester.search_vt(lambda code: vout(code, offset, error))
    outputs = [vout(trim.code, offset, error, drift) for drift in drifts]
    lowest, highest = tester.span(outputs)
    rz = tester.rz_code(replica)
    rz_error = (tester.RZ_FIXED + rz) * replica / tester.RZ_REPLICA_UNITS / tester.REPLICA_NOMINAL - 1
    passed = not trim.flagged and abs(lowest - tester.TARGET) <= LIMIT * tester.TARGET \
        and abs(highest - tester.TARGET) <= LIMIT * tester.TARGET
    return {"low": lowest, "high": highest, "vt": trim.code, "rz": rz, "rz_error": rz_error,
            "flagged": trim.flagged, "passed": passed}


def population(mean: np.ndarray, covariance: np.ndarray, dies: int = DIES, seed: int = SEED) -> dict[str, float]:
    if dies < 1:
        raise PopulationError("a population needs at least one die")
    mean = np.asarray(mean, dtype=float)
    covariance = np.asarray(covariance, dtype=float)
    if mean.shape != (len(NAMES),) or covariance.shape != (len(NAMES), len(NAMES)):
        raise PopulationError(f"spreads must give {len(NAMES)} means and a {len(NAMES)}-square covariance")
    if not (np.all(np.isfinite(mean)) and np.all(np.isfinite(covariance))):
        raise PopulationError("spreads hold a value that is not finite")

    # Thirty samples give a covariance of rank 29 at most, so draw through its
    # eigenvectors rather than a Cholesky factor.
    values, vectors = np.linalg.eigh((covariance + covariance.T) / 2)
    if values.min() < -1e-9 * max(values.max(), 1e-30):
        raise PopulationError("the covariance is not positive semi-definite")
    scale = vectors * np.sqrt(np.clip(values, 0, None))
    draws = mean + np.random.default_rng(seed).standard_normal((dies, len(NAMES))) @ scale.T

    results = [trim_die(die) for die in draws]
    low = min(results, key=lambda result: result["low"])
    high = max(results, key=lambda result: result["high"])
    return {
        "yield_pct": 100.0 * sum(result["passed"] for result in results) / dies,
        "dies": dies,
        "worst_low_v": low["low"],
        "worst_high_v": high["high"],
        "flagged_dies": sum(result["flagged"] for result in results),
        "rz_worst_pct": 100.0 * max(abs(result["rz_error"]) for result in results),
    }


# SPREADS FROM THE TRIM RUNS


def figures(text: str, where: str) -> dict[str, float]:
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise PopulationError(f"{where}: {name} = {value} is not a number") from None
    return found


def die_vector(folder: Path) -> np.ndarray:
    """A trimmed die's parameters from its trim run folder."""
    log = folder / "command.log"
    try:
        printed = figures(log.read_text(), str(log))
    except OSError:
        raise PopulationError(f"{log}: no such file") from None
    missing = [name for name in ("offset_mv", "ratio", "replica_ohm") if name not in printed]
    if missing:
        raise PopulationError(f"{log}: no {', '.join(missing)}")

    points = {}
    for temp in tester.CHECK_TEMPS:
        vin, out = [], []
        for part in ("down", "up"):
            path = folder / f"check_{temp:g}_{part}.dat"
            try:
                supplies, outputs = pick(read_wrdata(path), ("v-sweep", "vout"))
            except MeasureError as error:
                raise PopulationError(f"{path}: {error}") from None
            vin += list(supplies)
            out += list(outputs)
        try:
            points.update({(temp, supply): value for supply, value in tester.supply_points(vin, out, str(folder)).items()})
        except tester.TesterError as error:
            raise PopulationError(str(error)) from None
    reference = points[(tester.TRIM_TEMP, tester.TRIM_VIN)]
    drifts = [points[point] - reference for point in POINTS]
    return np.array([printed["offset_mv"] * 1e-3, ratio_error(printed["ratio"]), printed["replica_ohm"]] + drifts)


def fit(folders: list[Path]) -> tuple[np.ndarray, np.ndarray]:
    if len(folders) < 2:
        raise PopulationError(f"{len(folders)} trimmed dies, at least 2 needed for a spread")
    vectors = np.array([die_vector(folder) for folder in folders])
    return vectors.mean(axis=0), np.cov(vectors, rowvar=False)


def write_spreads(runs: list[Path]) -> str:
    """model/spreads.toml from the trim bench's sample folders, grouped by corner."""
    corners: dict[str, list[Path]] = {}
    for run in runs:
        for folder in sorted(run.glob("*_sample_*")):
            corners.setdefault(folder.name.rsplit("_sample_", 1)[0], []).append(folder)
    if not corners:
        raise PopulationError("no trim sample folders in " + ", ".join(map(str, runs)))
    lines = [
        "# Generated by python3 -m rolvo.population fit from the trim bench's mismatch",
        "# samples (extracted core) in " + ", ".join(str(run) for run in runs) + "; do not edit.",
        f"names = [{', '.join(repr(name).replace(chr(39), chr(34)) for name in NAMES)}]",
    ]
    for corner, folders in sorted(corners.items()):
        mean, covariance = fit(folders)
        lines += ["", f"[{corner}]", f"samples = {len(folders)}",
                  f"mean = [{', '.join(f'{value:.9g}' for value in mean)}]", "covariance = ["]
        lines += [f"  [{', '.join(f'{value:.9g}' for value in row)}]," for row in covariance]
        lines.append("]")
    return "\n".join(lines) + "\n"


def read_spreads(path: Path, corner: str) -> tuple[np.ndarray, np.ndarray, int]:
    import tomllib

    try:
        data = tomllib.loads(path.read_text())
    except OSError:
        raise PopulationError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise PopulationError(f"{path}: not valid TOML ({error})") from None
    if data.get("names") != NAMES:
        raise PopulationError(f"{path}: its parameters are not those of the model die")
    if corner not in data:
        raise PopulationError(f"{path}: no spreads for corner {corner}")
    entry = data[corner]
    try:
        return np.array(entry["mean"], dtype=float), np.array(entry["covariance"], dtype=float), int(entry["samples"])
    except (KeyError, TypeError, ValueError) as error:
        raise PopulationError(f"{path}: corner {corner} is incomplete ({error})") from None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="trimmed yield over model dies")
    parser.add_argument("action", nargs="?", choices=["yield", "fit"], default="yield")
    parser.add_argument("runs", nargs="*", type=Path, help="trim bench folders, for fit")
    parser.add_argument("--spreads", type=Path, default=SPREADS)
    args = parser.parse_args(argv)
    try:
        if args.action == "fit":
            args.spreads.write_text(write_spreads(args.runs))
            print(f"{args.spreads}: written")
            return 0
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise PopulationError("SIGNOFF_CORNER is not set")
        mean, covariance, samples = read_spreads(args.spreads, corner)
        result = population(mean, covariance)
    except PopulationError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    print(f"spread_samples = {samples}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
