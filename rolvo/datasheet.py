import argparse
import csv
import hashlib
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field, fields
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RUN = ROOT / "build" / "signoff" / "rolvo"
CORE_RUN = ROOT / "build" / "signoff" / "rolvo_core"
OUT = ROOT / "doc" / "datasheet.md"
PENDING = ROOT / "signoff" / "pending"

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout", "configured")
MODEL_BENCHES = ("model", "yield")
SIZES = ("area_um2", "width_um", "height_um")
TYPICAL = ("tt", "typ", "typ", "typ")
STATISTICS = {
    "mean": lambda mean, sigma: [mean],
    "sigma": lambda mean, sigma: [sigma],
    "sigma/mean": lambda mean, sigma: [sigma / abs(mean) if mean else math.inf],
    "3sigma": lambda mean, sigma: [mean - 3 * sigma, mean + 3 * sigma],
}

SCHEMATIC_NOTE = re.compile(r"(.+): simulated from the SPICE netlist, with no layout extracted")
STATISTIC_WHERE = re.compile(r"(.+), (\S+) of (\d+) samples")
SAMPLE_WHERE = re.compile(r"(.+) sample (\d+)")
FIGURE_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# DESIGN FACTS
VOUT = 1.2  # V
VREF = 1.0  # V
LOAD_MA = (0.2, 10.0)
CLOAD_PF = 200.0
VT_CODES, VT_MID, VT_STEP = 16, 8, 0.005  # step of 1.200 V
RZ_CODES, RZ_MID, RZ_FIXED = 8, 3, 13  # Rz = (RZ_FIXED + code) dR
DR_PER_UNIT = 4  # dR is a quarter of an rppd unit
TRIM_TEMP, TRIM_VIN, TRIM_LOAD_MA = 27, 1.8, 1.0

CORE_CELL = "rolvo_core"
LOAD_SUBCKT = "load_200p"
MIM_DEVICE = "cap_cmim"
TOP_CELL = "rolvo"
PINS = {
    "vin": ("supply", "Input supply, 1.6 to 3.3 V"),
    "vss": ("ground", "Ground"),
    "vref": ("input", "Reference, 1.0 V from outside"),
    "vout": ("output", "Regulated output, 1.200 V, with 200 pF of MIM to VSS"),
    "vt0": ("input", "Output trim, bit 0 (least significant)"),
    "vt1": ("input", "Output trim, bit 1"),
    "vt2": ("input", "Output trim, bit 2"),
    "vt3": ("input", "Output trim, bit 3 (most significant)"),
    "rz0": ("input", "Rz trim, bit 0 (least significant)"),
    "rz1": ("input", "Rz trim, bit 1"),
    "rz2": ("input", "Rz trim, bit 2 (most significant)"),
    "rrep": ("analog", "Replica rppd resistor to VSS, measured by the tester"),
}

# Curves in doc/plots, with the rows that a curve drawn from values.csv needs
CURVES = (
    ("load_step.png", "Load step of 1-10-1-0.2 mA at each corner", ()),
    ("loop_gain.png", "Loop gain at tt for 0.2, 1 and 10 mA", ()),
    ("startup.png", "Start-up after a 1 µs input ramp at tt and fast_hot", ()),
    ("startup_ramps.png", "Start-up after input ramps of 1 µs and 1 ms at each corner", ()),
    ("line_step.png", "Output through an input rise and fall between 1.6 and 3.3 V in 1 µs", ()),
    ("psrr.png", "PSRR against frequency at 1 mA at each corner", ()),
    ("dropout_temperature.png", "Dropout at 10 mA against temperature at slow_cold, with mismatch samples",
     ("dropout", "dropout_mismatch")),
    ("trimmed_output.png", "Lowest and highest output after trim, 30 dies at each corner",
     ("vout_trimmed_low", "vout_trimmed_high")),
)
LAYOUT_PICTURE = "rolvo_core_layout.png"


class DatasheetError(ValueError):
    pass


def shown(path: Path) -> str:
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def number(value: float, digits: int = 5) -> str:
    return f"{value:.{digits}g}"


def words(names) -> str:
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def listed(value) -> list:
    return value if isinstance(value, list) else [value]


def si_value(text: str) -> float:
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * SI.get(match[2] or "", 1.0)


# CONFIGURATION


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: dict = field(default_factory=dict, hash=False, compare=False)

    @property
    def typical(self) -> bool:
        return (self.process, self.res, self.cap, self.hbt) == TYPICAL


@dataclass
class Row:
    name: str
    figure: str = ""
    about: str = ""
    unit: str = ""
    min: float | None = None
    max: float | None = None
    corners: list = field(default_factory=list)
    at: dict = field(default_factory=dict)
    samples: int = 0
    statistic: str = "worst"
    stretch: bool = False
    reason: str = ""
    cell: str = ""
    out_of_reach: list = field(default_factory=list)

    @property
    def bench(self) -> str:
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self) -> str:
        return self.figure.rpartition(".")[2].lower()

    @property
    def limited(self) -> bool:
        return self.min is not None or self.max is not None

    def margin(self, value: float) -> float:
        bars = [sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]
        return min(bars, default=0.0)

    @property
    def limit(self) -> str:
        if self.min is not None and self.max is not None:
            return f"{number(self.min)} to {number(self.max)}"
        if self.min is not None:
            return f"at least {number(self.min)}"
        if self.max is not None:
            return f"at most {number(self.max)}"
        return "none"


ROW_KEYS = {item.name for item in fields(Row)}


@dataclass
class Config:
    path: Path
    name: str
    kind: str
    corners: list[Corner]
    rows: list[Row]
    benches: dict[str, dict]
    layouts: dict[str, str | None]  # cell and its layout, if it has one

    @property
    def typical(self) -> Corner:
        found = [corner for corner in self.corners if corner.typical]
        if not found:
            raise DatasheetError(f"{shown(self.path)}: no typical corner (process tt, typical passives)")
        return found[0]

    def row_corners(self, row: Row) -> list[Corner]:
        known = {corner.name: corner for corner in self.corners}
        unknown = [name for name in row.corners if name not in known]
        if unknown:
            raise DatasheetError(f"{shown(self.path)}: row {row.name} names no corner {', '.join(unknown)}")
        if row.corners:
            return [known[name] for name in dict.fromkeys(row.corners)]
        if row.samples:
            return [self.typical]
        return list(self.corners)

    def points(self, row: Row) -> list[str]:
        """Every corner and condition of the row, spelt as values.csv spells them."""
        at = [(name.lower(), listed(value)) for name, value in sorted(row.at.items())]
        return [
            " ".join([corner.name, *(f"{name}={value}" for (name, _), value in zip(at, choice))])
            for corner in self.row_corners(row)
            for choice in product(*(values for _, values in at))
        ]

    def bench_cells(self, bench: str) -> list[str]:
        entry = self.benches.get(bench)
        if entry is None:
            raise DatasheetError(f"{shown(self.path)}: there is no [[bench]] {bench}")
        if "cell" in entry:
            cells = [str(cell) for cell in entry["cell"]]
        elif "deck" in entry:
            used = deck_instances(ROOT / entry["deck"])
            cells = [cell for cell in self.layouts if cell.lower() in used]
        else:
            raise DatasheetError(f"{shown(self.path)}: bench {bench} has neither cell nor deck")
        unknown = [cell for cell in cells if cell not in self.layouts]
        if unknown:
            raise DatasheetError(f"{shown(self.path)}: bench {bench} names cells {', '.join(unknown)} of no library")
        return cells

    def own_blocks(self, bench: str) -> list[str]:
        """Blocks of circuits/ that a deck holds as schematics of its own, outside the library.

        A block that instantiates a library cell (the top level, rolvo) is not one.
        """
        entry = self.benches.get(bench, {})
        if "deck" not in entry:
            return []
        library = {cell.lower() for cell in self.layouts}
        blocks = []
        for name in sorted(deck_instances(ROOT / entry["deck"], follow=False) - library):
            path = ROOT / "circuits" / f"{name}.spice"
            if path.is_file() and not deck_instances(path, top=False) & library:
                blocks.append(name)
        return blocks


def read_toml(path: Path, chain: tuple = ()) -> dict:
    if path in chain:
        raise DatasheetError(f"{shown(path)} includes itself")
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None

    included = data.pop("include", [])
    merged: dict = {}
    for name in [included] if isinstance(included, str) else included:
        merge(merged, read_toml(ROOT / name, (*chain, path)), path)
    merge(merged, data, path)
    return merged


def merge(into: dict, new: dict, path: Path) -> None:
    for key, value in new.items():
        if key not in into:
            into[key] = value
        elif isinstance(into[key], list) and isinstance(value, list):
            into[key] = into[key] + value
        elif isinstance(into[key], dict) and isinstance(value, dict):
            merge(into[key], value, path)
        elif into[key] != value:
            raise DatasheetError(f"{shown(path)}: {key} is set again by an included file")


def read_config(path: Path) -> Config:
    data = read_toml(path)

    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(**entry))
        except TypeError as error:
            raise DatasheetError(f"{shown(path)}: corner {entry.get('name', '?')}: {error}") from None
    if not corners:
        raise DatasheetError(f"{shown(path)}: no [[corner]]")

    rows = []
    for entry in data.get("spec", []):
        name = entry.get("name", "?")
        unknown = sorted(set(entry) - ROW_KEYS)
        if unknown:
            raise DatasheetError(f"{shown(path)}: row {name} has unknown keys {', '.join(unknown)}")
        row = Row(**entry)
        if row.statistic not in ("worst", *STATISTICS):
            raise DatasheetError(f"{shown(path)}: row {name} has an unknown statistic {row.statistic}")
        if row.statistic != "worst" and row.samples < 2:
            raise DatasheetError(f"{shown(path)}: row {name} has a statistic and fewer than 2 samples")
        rows.append(row)
    if len({row.name for row in rows}) != len(rows):
        raise DatasheetError(f"{shown(path)}: two rows share a name")

    library = data.get("library", {})
    names = [str(name) for name in library.get("cells", [])]
    entries = {entry.get("name"): entry for entry in data.get("cell", [])}
    names += [name for name in entries if name not in names]
    layouts = {}
    for name in names:
        pattern = entries.get(name, {}).get("layout", library.get("layout"))
        layouts[name] = pattern.replace("{cell}", name) if pattern else None

    benches = {entry.get("name"): entry for entry in data.get("bench", [])}
    return Config(path, data.get("name", path.stem), data.get("kind", ""), corners, rows, benches, layouts)


def deck_instances(path: Path, top: bool = True, seen: set | None = None, follow: bool = True) -> set[str]:
    """Lower-case names of the subcircuits that a deck and, if followed, its includes instantiate."""
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return set()
    seen.add(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file")

    lines = path.read_text(errors="replace").replace("$ROOT", str(ROOT)).splitlines()
    if top and lines and not lines[0].startswith("."):
        lines = lines[1:]
    joined: list[str] = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    found, control = set(), False
    for line in joined:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        first = tokens[0].lower()
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif control:
            continue
        elif first.startswith(".inc") and len(tokens) > 1:
            if follow:
                found |= deck_instances(path.parent / tokens[1].strip("'\""), False, seen)
        elif first.startswith("x"):
            nodes = [token for token in tokens[1:] if "=" not in token and token.lower() != "params:"]
            if nodes:
                found.add(nodes[-1].lower())
    return found


# RUN RECORD


@dataclass(frozen=True)
class Source:
    extracted: tuple = ()
    schematic: tuple = ()
    model: bool = False
    drawn: tuple = ()  # a size from the bounding box

    @property
    def label(self) -> str:
        if self.model:
            return "model"
        parts = [f"drawn layout ({', '.join(self.drawn)})"] * bool(self.drawn)
        if self.extracted:
            parts.append(f"extracted layout ({', '.join(self.extracted)})")
        if self.schematic:
            parts.append(f"schematic ({', '.join(self.schematic)})")
        return ", ".join(parts)

    def netlist(self, kind: str) -> str:
        """What values.csv writes in its netlist column for this source."""
        if self.schematic:
            return "schematic"
        return "configured" if kind == "models" else "layout"


def read_report(folder: Path) -> dict:
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{shown(path)}: no {key}")
    return report


def verdict_line(report: dict) -> str:
    """The last line that signoff printed for this report."""
    results = report["checks"]

    def named(*states):
        return [name for name, result in results.items() if result.get("status") in states]

    verdict = report["verdict"]
    failed, still_open, passed = named("fail", "error"), named("open"), named("pass")
    nothing = verdict == "FAIL" and not passed and not failed
    parts = [f"{len(passed)} passed" + ", and a run that judges nothing fails" * nothing]
    for label, names in (
        ("failed", failed),
        ("open", still_open),
        ("not applicable", named("n/a")),
        ("not run", report.get("not_run", [])),
    ):
        if names:
            parts.append(f"{label}: {', '.join(names)}")
    tail = "" if verdict == "PASS" else " (not signed off)"
    return f"SIGNOFF {verdict} {report['name']}{tail}: {'; '.join(parts)}"


@dataclass
class Run:
    folder: Path
    report: dict
    config: Config
    cached: dict = field(default_factory=dict)

    @property
    def name(self) -> str:
        return self.report["name"]

    @property
    def spec(self) -> Path:
        return self.folder / "spec"

    @property
    def values_path(self) -> Path:
        return self.spec / "values.csv"

    def netlists(self) -> dict[str, str | None]:
        """Each cell as the run states it: extracted, schematic, or None where it says nothing."""
        if "netlists" in self.cached:
            return self.cached["netlists"]
        where = shown(self.folder / "report.json")
        spec = self.report["checks"].get("spec")
        if not isinstance(spec, dict):
            raise DatasheetError(f"{where}: no spec check, so the run states no netlist")

        schematic = []
        for note in spec.get("notes", []):
            match = SCHEMATIC_NOTE.fullmatch(note)
            if match:
                names = match[1].split(", ")
                if re.search(r" and \d+ more$", names[-1]):
                    raise DatasheetError(f"{where}: the note '{note}' leaves cells out")
                schematic += names
        unknown = sorted(set(schematic) - set(self.config.layouts))
        if unknown:
            raise DatasheetError(f"{where}: cells {', '.join(unknown)} are not in {shown(self.config.path)}")

        # The run read a cell's layout only to extract it, so a layout among the inputs was simulated.
        inputs = self.report.get("inputs", {})
        states: dict[str, str | None] = {}
        for cell, layout in self.config.layouts.items():
            extracted = layout is not None and layout in inputs
            if extracted and cell in schematic:
                raise DatasheetError(f"{where}: {cell} is both extracted and simulated from its schematic")
            states[cell] = "extracted" if extracted else "schematic" if cell in schematic else None
        self.cached["netlists"] = states
        return states

    def source(self, bench: str) -> Source:
        if bench in MODEL_BENCHES:
            return Source(model=True)
        cells = self.config.bench_cells(bench)
        if not cells:
            raise DatasheetError(f"bench {bench} holds none of the cells {', '.join(self.config.layouts)}")
        states = self.netlists()
        undecided = [cell for cell in cells if states[cell] is None]
        if undecided:
            raise DatasheetError(
                f"{shown(self.folder / 'report.json')}: the run states no netlist for {', '.join(undecided)} "
                f"(bench {bench}): no spec note names it as schematic and its layout is not among the inputs"
            )
        return Source(
            tuple(cell for cell in cells if states[cell] == "extracted"),
            tuple(cell for cell in cells if states[cell] == "schematic") + tuple(self.config.own_blocks(bench)),
        )

    def values(self) -> dict[str, list["Value"]]:
        if "values" not in self.cached:
            self.cached["values"] = read_values(self.values_path, self.config)
        return self.cached["values"]

    def bench_figures(self, bench: str, names: tuple[str, ...]) -> dict[str, dict[str, list[float]]]:
        """Figures that a bench printed, for each of its run folders that printed any."""
        folder = self.spec / bench
        found: dict[str, dict[str, list[float]]] = {}
        if not folder.is_dir():
            return found
        for run in sorted(path for path in folder.iterdir() if path.is_dir()):
            figures: dict[str, list[float]] = {}
            for log in sorted(run.glob("*.log")):
                for line in log.read_text(errors="replace").splitlines():
                    match = FIGURE_LINE.fullmatch(line)
                    if not match or match[1] not in names:
                        continue
                    try:
                        value = float(match[2])
                    except ValueError:
                        raise DatasheetError(f"{shown(log)}: {line.strip()!r} is not a number") from None
                    figures.setdefault(match[1], []).append(value)
            if figures:
                found[run.name] = figures
        return found

    def corner_of(self, folder_name: str) -> str:
        for corner in sorted(self.config.corners, key=lambda corner: -len(corner.name)):
            if folder_name == corner.name or folder_name.startswith(corner.name + "_"):
                return corner.name
        raise DatasheetError(f"{shown(self.spec)}: run folder {folder_name} starts with no corner's name")


def open_run(folder: Path, config: Path | None = None) -> Run:
    report = read_report(folder)
    path = config or ROOT / "signoff" / f"{report['name']}.toml"
    return Run(Path(folder), report, read_config(path))


# VALUES


@dataclass(frozen=True)
class Value:
    number: float
    where: str
    point: str
    sample: int | None = None
    statistic: str | None = None
    netlist: str = "schematic"

    @property
    def corner(self) -> str:
        return self.point.split()[0]


def parse_where(where: str, row: Row, config: Config) -> tuple[str, int | None, str | None]:
    point, sample, statistic = where, None, None
    if match := STATISTIC_WHERE.fullmatch(where):
        point, statistic = match[1], match[2]
        if statistic != row.statistic:
            raise ValueError(f"'{where}' gives a {statistic}, and the row's statistic is {row.statistic}")
        if int(match[3]) != row.samples:
            raise ValueError(f"'{where}' counts {match[3]} samples, and the row has {row.samples}")
    elif match := SAMPLE_WHERE.fullmatch(where):
        point, sample = match[1], int(match[2])
        if not row.samples:
            raise ValueError(f"'{where}' names a sample, and the row has none")
    elif row.samples:
        raise ValueError(f"'{where}' names no sample, and the row has {row.samples}")
    if point not in config.points(row):
        raise ValueError(f"'{where}' is none of the row's corners and conditions")
    return point, sample, statistic


def read_values(path: Path, config: Config) -> dict[str, list[Value]]:
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{shown(path)}:1: the header is not {','.join(HEADER)}")

    rows = {row.name: row for row in config.rows}
    found: dict[str, list[Value]] = {name: [] for name in rows}
    for line, entry in enumerate(lines[1:], 2):
        place = f"{shown(path)}:{line}"
        if len(entry) != len(HEADER):
            named = f" row {entry[0]}:" if entry else ""
            raise DatasheetError(f"{place}:{named} {len(entry)} fields, {len(HEADER)} expected")
        name, where, text, unit, netlist = entry
        row = rows.get(name)
        if row is None:
            raise DatasheetError(f"{place}: row {name} is not in {shown(config.path)}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place}: row {name}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: row {name}: value {text!r} is not finite")
        if unit != row.unit:
            raise DatasheetError(f"{place}: row {name}: unit {unit!r}, and the row's unit is {row.unit!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{place}: row {name}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        try:
            point, sample, statistic = parse_where(where, row, config)
        except ValueError as error:
            raise DatasheetError(f"{place}: row {name}: {error}") from None
        found[name].append(Value(value, where, point, sample, statistic, netlist))
    return found


def check_complete(row: Row, values: list[Value], config: Config) -> None:
    """Every corner and condition has its value, and a row with samples has all of them."""
    groups: dict[str, list[Value]] = {}
    for value in values:
        groups.setdefault(value.point, []).append(value)
    missing = [point for point in config.points(row) if point not in groups]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise DatasheetError(f"row {row.name}: values.csv has no value at {missing[0]}{more}")
    if not row.samples:
        return
    for point, group in groups.items():
        samples = {value.sample for value in group if value.sample is not None}
        stated = [value for value in group if value.statistic is not None]
        if samples and stated:
            raise DatasheetError(f"row {row.name}: values.csv gives samples and a {row.statistic} at {point}")
        if samples and len(samples) != row.samples:
            raise DatasheetError(f"row {row.name}: {len(samples)} samples at {point}, {row.samples} expected")
        expected = 2 if row.statistic == "3sigma" else 1
        if stated and len(stated) != expected:
            raise DatasheetError(
                f"row {row.name}: {len(stated)} values of its {row.statistic} at {point}, {expected} expected"
            )


# SUMMARY


@dataclass
class Spread:
    point: str
    count: int
    mean: float | None
    sigma: float | None
    ratio: float | None = None


@dataclass
class Summary:
    row: Row
    judged: list[tuple[float, str]] = field(default_factory=list)  # held to the limit, with where
    typical: tuple[float, str] | None = None
    typical_range: tuple[float, float] | None = None
    worst: tuple[float, str] | None = None
    spreads: list[Spread] = field(default_factory=list)
    samples: int = 0

    @property
    def measured(self) -> bool:
        return bool(self.judged)

    @property
    def missed(self) -> bool:
        return self.worst is not None and self.row.margin(self.worst[0]) < 0

    @property
    def status(self) -> str:
        if not self.judged:
            return "not built"
        if not self.row.limited:
            return "measured"
        return "missed" if self.missed else "met"

    @property
    def outside(self) -> int:
        return sum(self.row.margin(value) < 0 for value, _ in self.judged) if self.row.limited else 0

    @property
    def least(self) -> float:
        return min(value for value, _ in self.judged)

    @property
    def greatest(self) -> float:
        return max(value for value, _ in self.judged)


def stated_spread(row: Row, point: str, numbers: list[float]) -> Spread:
    """Mean and sigma back from the statistic that signoff wrote."""
    if row.statistic == "3sigma":
        low, high = sorted(numbers)
        return Spread(point, row.samples, (low + high) / 2, (high - low) / 6)
    if row.statistic == "mean":
        return Spread(point, row.samples, numbers[0], None)
    if row.statistic == "sigma":
        return Spread(point, row.samples, None, numbers[0])
    return Spread(point, row.samples, None, None, numbers[0])


def summarise(row: Row, values: list[Value], typical: str) -> Summary:
    summary = Summary(row)
    if not values:
        return summary

    nominal: list[tuple[float, str]] = []
    if row.statistic == "worst":
        summary.judged = [(value.number, value.where) for value in values]
        nominal = [
            (value.number, value.where) for value in values if value.corner == typical and value.sample is None
        ]
        summary.samples = len({(value.point, value.sample) for value in values if value.sample is not None})
    else:
        groups: dict[str, list[Value]] = {}
        for value in values:
            groups.setdefault(value.point, []).append(value)
        for point, group in groups.items():
            numbers = [value.number for value in group]
            if group[0].sample is not None:
                mean, sigma = statistics.fmean(numbers), statistics.stdev(numbers)
                where = f"{point}, {row.statistic} of {len(numbers)} samples"
                summary.judged += [(found, where) for found in STATISTICS[row.statistic](mean, sigma)]
                spread = Spread(point, len(numbers), mean, sigma)
            else:
                summary.judged += [(value.number, value.where) for value in group]
                spread = stated_spread(row, point, numbers)
            summary.spreads.append(spread)
            if point.split()[0] == typical and spread.mean is not None:
                nominal.append((spread.mean, f"{point}, mean of {spread.count} samples"))

    if row.limited:
        summary.worst = min(summary.judged, key=lambda pair: row.margin(pair[0]))
        if nominal:
            summary.typical = min(nominal, key=lambda pair: row.margin(pair[0]))
    elif len(nominal) == 1:
        summary.typical = nominal[0]
    elif nominal:
        numbers = [value for value, _ in nominal]
        summary.typical_range = (min(numbers), max(numbers))
    return summary


# PENDING LIST


@dataclass(frozen=True)
class Pending:
    key: str
    reason: str

    def covers(self, names: tuple[str, ...], row: Row) -> bool:
        name, check, item = (self.key.split(":", 2) + ["", ""])[:3]
        if check:
            return (
                check == "spec"
                and any(matches(name, own) for own in names)
                and (matches(item or "*", row.name) or matches(item, f"{row.name}/schematic"))
            )
        # Project keys name a bench that is not built yet as BENCH-bench
        return self.key == f"{row.bench}-bench"


def matches(pattern: str, name: str) -> bool:
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def read_pending(path: Path) -> list[Pending]:
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file")
    items = []
    for line, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        parts = text.split(None, 1)
        reason = parts[1].strip(" \t\r|#") if len(parts) > 1 else ""
        if not reason:
            raise DatasheetError(f"{shown(path)}:{line}: {parts[0]} has no reason")
        items.append(Pending(parts[0], reason))
    return items


# PROJECT FILES


def read_ports(path: Path, name: str) -> list[str]:
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file")
    for line in path.read_text().splitlines():
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            return [token for token in tokens[2:] if "=" not in token]
    raise DatasheetError(f"{shown(path)}: no .subckt {name}")


def read_mim(path: Path, subckt: str = LOAD_SUBCKT) -> tuple[int, float, list[tuple[float, float]]]:
    """Count, total area in um^2 and sizes in um of the MIM devices of the output load."""
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file")
    inside, sizes = False, []
    for line, text in enumerate(path.read_text().splitlines(), 1):
        tokens = text.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        first = tokens[0].lower()
        if first == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == subckt
        elif first == ".ends":
            inside = False
        elif inside and first.startswith("x") and MIM_DEVICE in tokens:
            given = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
            try:
                sizes.append((si_value(given["w"]) * 1e6, si_value(given["l"]) * 1e6))
            except (KeyError, ValueError):
                raise DatasheetError(f"{shown(path)}:{line}: {MIM_DEVICE} without a w and l") from None
    if not sizes:
        raise DatasheetError(f"{shown(path)}: no {MIM_DEVICE} in .subckt {subckt}")
    return len(sizes), sum(width * length for width, length in sizes), sizes


def gds_box(path: Path, cell: str) -> tuple[float, float]:
    try:
        import gdstk
    except ImportError:
        raise DatasheetError(f"reading {shown(path)} needs gdstk (build/venv/bin/python3 has it)") from None
    library = gdstk.read_gds(str(path))
    found = [item for item in library.cells if item.name == cell]
    if not found:
        raise DatasheetError(f"{shown(path)}: no cell {cell}")
    box = found[0].bounding_box()
    if box is None:
        raise DatasheetError(f"{shown(path)}: cell {cell} is empty")
    scale = library.unit / 1e-6
    (left, bottom), (right, top) = box
    return (right - left) * scale, (top - bottom) * scale


def sha256(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


# DOCUMENT


@dataclass
class Project:
    pins: Path = ROOT / "circuits" / "rolvo.spice"
    fixture: Path = ROOT / "benches" / "fixture.inc"
    core_gds: Path = ROOT / "build" / "layout" / "rolvo_core.gds"


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", r"\|") for cell in row) + " |" for row in rows]
    return lines


def conditions(row: Row, config: Config) -> str:
    parts = [", ".join(corner.name for corner in config.row_corners(row))]
    for name, value in sorted(row.at.items()):
        parts.append(f"{name} {', '.join(str(item) for item in listed(value))}")
    if row.samples:
        parts.append(f"{row.samples} samples" + (f", {row.statistic}" if row.statistic != "worst" else ""))
    return "; ".join(parts)


def spread_text(summary: Summary) -> str:
    if summary.spreads:
        texts = []
        for spread in summary.spreads:
            if spread.ratio is not None:
                texts.append(f"{spread.point}: sigma/mean {number(spread.ratio)}")
                continue
            found = [f"mean {number(spread.mean)}"] * (spread.mean is not None)
            found += [f"sigma {number(spread.sigma, 3)}"] * (spread.sigma is not None)
            texts.append(f"{spread.point}: {', '.join(found)}")
        return "; ".join(texts)
    if len(summary.judged) < 2:
        return ""
    count = f"{summary.samples} samples" if summary.samples else f"{len(summary.judged)} values"
    text = f"{count} from {number(summary.least)} to {number(summary.greatest)}"
    return text + (f", {summary.outside} outside" if summary.outside else "")


class Datasheet:
    def __init__(self, run: Run, core: dict, core_folder: Path, pending: list[Pending], out: Path,
                 project: Project):
        self.run, self.core, self.core_folder = run, core, core_folder
        self.pending, self.out, self.project = pending, out, project
        self.config = run.config
        self.plots = out.parent / "plots"
        self.names = (run.name, self.config.path.stem)
        self.values = run.values()
        self.report_time = (run.folder / "report.json").stat().st_mtime
        self.summaries: dict[str, Summary] = {}
        self.sources: dict[str, Source] = {}

        typical = self.config.typical.name
        for row in self.config.rows:
            values = self.values[row.name]
            if not values:
                if not self.pending_for(row):
                    raise DatasheetError(
                        f"row {row.name}: no figure {row.figure} in {shown(run.values_path)}, "
                        "and no line of the pending list covers it"
                    )
            else:
                check_complete(row, values, self.config)
                self.sources[row.name] = self.row_source(row, values)
            self.summaries[row.name] = summarise(row, values, typical)

    def pending_for(self, row: Row) -> list[Pending]:
        return [item for item in self.pending if item.covers(self.names, row)]

    def row_source(self, row: Row, values: list[Value]) -> Source:
        if row.quantity in SIZES and row.bench in self.config.layouts:
            return Source(drawn=(row.bench,))
        source = self.run.source(row.bench)
        written = {value.netlist for value in values}
        if not source.model and written != {source.netlist(self.config.kind)}:
            raise DatasheetError(
                f"row {row.name}: values.csv gives netlist {', '.join(sorted(written))}, "
                f"and report.json states {source.label} for bench {row.bench}"
            )
        return source

    # SECTIONS

    def first_line(self) -> str:
        date = f", dated {self.run.report['date']}" if self.run.report.get("date") else ""
        return (
            f"This file is generated by `python3 -m rolvo.datasheet` from run {self.run.name} "
            f"of {shown(self.config.path)} ({shown(self.run.folder)}{date}), "
            f"whose report.json ends `{verdict_line(self.run.report)}`."
        )

    def description(self) -> list[str]:
        return [
            "# rolvo, 1.2 V 10 mA linear regulator",
            "",
            "rolvo is a trimmed linear regulator hard macro on IHP SG13G2, built from sg13_hv devices only. "
            "It supplies 1.200 V at 0.2 to 10 mA from an input of 1.6 to 3.3 V, and takes a 1.0 V reference "
            "from outside. An NMOS-input error amplifier drives the gate of a PMOS pass device, and the loop "
            "is compensated by a Miller capacitor Cc with a series nulling resistor Rz. The output is "
            "decoupled by 200 pF of on-chip MIM.",
            "",
            "Two trims are set by static code pins. The output trim shorts segments of the feedback divider "
            "in steps of 0.5 %, and the Rz trim holds Rz against the spread of rppd, which the tester "
            "measures on a replica resistor at pin RREP.",
            "",
            "## Features",
            "",
            "- Output of 1.200 V, trimmed from −4.0 % to +3.5 % in 0.5 % steps",
            "- Load current of 0.2 to 10 mA, stable with 200 pF of MIM at the output",
            "- Input of 1.6 to 3.3 V, from −40 to 105 °C",
            "- Rz trim that follows an rppd error of −20 % to +23 %",
            "- Start-up clamp, re-arm below about 1.25 V with 0.17 V of hysteresis, and gate pull-up and "
            "pull-down for fast input steps",
            "- Current limit that follows the bias current, and an output clamp that bounds the return from "
            "dropout, fast input steps and a short cleared within 1 µs",
        ]

    def pins(self) -> list[str]:
        ports = read_ports(self.project.pins, TOP_CELL)
        if ports != list(PINS):
            raise DatasheetError(
                f"{shown(self.project.pins)}: {TOP_CELL} has ports {' '.join(ports)}, "
                f"and the pin table knows {' '.join(PINS)}"
            )
        rows = [[f"`{name.upper()}`", kind, text] for name, (kind, text) in PINS.items()]
        return [
            "## Pins",
            "",
            *table(["Pin", "Type", "Description"], rows),
            "",
            "VT3 to VT0 and RZ2 to RZ0 are static levels referred to VIN (a bit is 1 at VIN and 0 at VSS). "
            f"The nominal codes are VT {VT_MID} and RZ {RZ_MID}.",
        ]

    def operating_conditions(self) -> list[str]:
        corners, typical = self.config.corners, self.config.typical
        supplies = [corner.vdd for corner in corners]
        temps = [corner.temp for corner in corners]
        rows = [
            ["Input voltage VIN", number(min(supplies)), number(typical.vdd), number(max(supplies)), "V"],
            ["Temperature", number(min(temps)), number(typical.temp), number(max(temps)), "°C"],
            ["Load current", number(LOAD_MA[0]), "", number(LOAD_MA[1]), "mA"],
            ["Output capacitance (MIM)", "", number(CLOAD_PF), "", "pF"],
            ["Reference VREF", "", f"{VREF:.1f}", "", "V"],
        ]
        header = ["Parameter", "Min", "Typ", "Max", "Unit"]
        return ["## Recommended operating conditions", "", *table(header, rows)]

    def netlist_sentence(self) -> str:
        sources = self.sources.values()
        extracted = [cell for cell in self.config.layouts if any(cell in source.extracted for source in sources)]
        schematic = [cell for cell in self.config.layouts if any(cell in source.schematic for source in sources)]
        parts = []
        if extracted:
            layouts = ", ".join(self.config.layouts[cell] for cell in extracted)
            parts.append(f"{words(extracted)} from the extraction of its layout ({layouts})")
        if schematic:
            parts.append(f"{words(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}")
        if not parts:
            return ""
        text = f"As report.json of run {self.run.name} states, the run simulated {' and '.join(parts)}. "
        return text + "The source column gives the cells of each row's testbench."

    def characteristics(self) -> list[str]:
        lines = [
            "## Electrical characteristics",
            "",
            "Every row is simulated at the corners below. Typical is the value at tt without mismatch, and "
            "where a row has several conditions it is the worst of them. Worst is the worst value over every "
            "corner, condition and sample in the direction of the limit, so it is the lowest against a minimum "
            "and the highest against a maximum. A row with a statistic is judged on it (3sigma is the mean "
            "plus and minus three sigma of the samples), and its spread gives the mean and sigma of the "
            "samples. A row without a limit gives its range in place of a worst. Where a row gives a load "
            "current (iload in its conditions or a current in its parameter, and 1 mA in the start-up rows), the "
            "output is loaded by a resistor of 1.2 V/iload, except in the load-step, load-edge, dropout, "
            "current-headroom and re-arm rows (`regulation*`, `undershoot`, `load_edge_*`, `dropout*`, "
            "`limit_headroom*` and `rearm_restarts`), which use a current source.",
            "",
        ]
        corners = []
        for corner in self.config.corners:
            passives = (corner.res, corner.cap, corner.hbt)
            text = "typical" if passives == ("typ",) * 3 else f"res {corner.res}, cap {corner.cap}, hbt {corner.hbt}"
            corners.append([corner.name, corner.process, number(corner.vdd), number(corner.temp), text])
        lines += table(["Corner", "Process", "VIN (V)", "Temperature (°C)", "Passives"], corners)
        sentence = self.netlist_sentence()
        lines += ["", sentence, ""] if sentence else [""]

        rows = []
        for row in self.config.rows:
            summary = self.summaries[row.name]
            name = f"`{row.name}`" + " (stretch)" * row.stretch
            if not summary.measured:
                where = conditions(row, self.config)
                rows.append([name, row.about, "", "not built", row.limit, row.unit, "", where, "", "none"])
                continue
            if summary.typical:
                value, where = summary.typical
                typical = number(value) + (f" ({where})" if where != self.config.typical.name else "")
            elif summary.typical_range:
                typical = f"{number(summary.typical_range[0])} to {number(summary.typical_range[1])}"
            else:
                typical = ""
            if summary.worst:
                worst, worst_at = number(summary.worst[0]), summary.worst[1]
                if summary.missed:
                    worst = f"**{worst}** (missed)"
            else:
                worst, worst_at = f"{number(summary.least)} to {number(summary.greatest)}", ""
            source = f"{self.sources[row.name].label}, run {self.run.name}"
            where = conditions(row, self.config)
            spread = spread_text(summary)
            rows.append([name, row.about, typical, worst, row.limit, row.unit, worst_at, where, spread, source])
        header = ["Row", "Parameter", "Typical", "Worst", "Limit", "Unit", "Worst at", "Corners and conditions",
                  "Spread", "Source"]
        return lines + table(header, rows)

    def curves(self) -> list[str]:
        lines = [
            "## Typical curves",
            "",
            f"The curves are drawn by `make plots` from run {self.run.name}, and each title names its source "
            "and run folders.",
            "",
        ]
        for name, caption, needs in CURVES:
            empty = [row for row in needs if not self.values.get(row)]
            if empty:
                lines += [f"- {caption}: not drawn, since {words(empty)} have no values in this run.", ""]
                continue
            path = self.plots / name
            if not path.is_file():
                raise DatasheetError(f"{shown(path)}: no such file; run make plots")
            if path.stat().st_mtime < self.report_time:
                raise DatasheetError(f"{shown(path)} is older than run {self.run.name}; run make plots")
            lines += [f"![{caption}](plots/{name})", "", f"*{caption}.*", ""]
        return lines[:-1]

    def trim(self) -> list[str]:
        step_mv = VT_STEP * VOUT * 1e3
        lines = [
            "## Trim",
            "",
            "Every die is trimmed once by the tester, at mid codes to start with:",
            "",
            f"1. The replica on RREP is measured at {TRIM_TEMP} °C, and the RZ code is taken from a table "
            "of replica resistance.",
            f"2. VT is found by a binary search on VOUT at {TRIM_TEMP} °C, {TRIM_VIN} V "
            f"and {number(TRIM_LOAD_MA)} mA.",
            f"3. The codes either side of the result are checked, and the one nearest to {VOUT:.3f} V is kept.",
            f"4. A die that ends at code 0 or {VT_CODES - 1} more than half a step ({number(step_mv / 2)} mV) "
            f"from {VOUT:.3f} V is flagged.",
            "",
            f"A VT step moves the output by {VT_STEP * 100:g} % of {VOUT:.3f} V ({number(step_mv)} mV), "
            f"with code {VT_MID} nominal.",
            "",
        ]
        vt_rows = []
        for code in range(VT_CODES):
            shift = (code - VT_MID) * VT_STEP
            vt_rows.append([str(code), f"{shift * 100:+.1f}", f"{VOUT * (1 + shift):.3f}"])
        lines += table(["VT code", "Output shift (%)", "Output for a centred die (V)"], vt_rows)
        lines += [
            "",
            f"Rz is ({RZ_FIXED} + code) dR, where dR is a quarter of an rppd unit, with code {RZ_MID} nominal "
            f"({RZ_FIXED + RZ_MID} dR, {(RZ_FIXED + RZ_MID) / DR_PER_UNIT:g} units). A code holds Rz at its "
            "nominal value for the rppd error in the last column.",
            "",
        ]
        nominal = RZ_FIXED + RZ_MID
        rz_rows = [[str(code), str(RZ_FIXED + code), f"{(RZ_FIXED + code) / DR_PER_UNIT:g}",
                    f"{(nominal / (RZ_FIXED + code) - 1) * 100:+.1f}"] for code in range(RZ_CODES)]
        lines += table(["RZ code", "Rz (dR)", "Rz (rppd units)", "rppd error held (%)"], rz_rows)
        lines += ["", *self.chosen_codes()]
        return lines

    def chosen_codes(self) -> list[str]:
        found = self.run.bench_figures("trim", ("vt_code", "rz_code", "end_flag"))
        if not found:
            return [f"The trim bench printed no codes in run {self.run.name}, so no chosen codes are given."]
        dies: dict[str, list[dict[str, float]]] = {}
        for folder, figures in found.items():
            die = {}
            for name in ("vt_code", "rz_code", "end_flag"):
                values = figures.get(name, [])
                if len(values) != 1 or values[0] != int(values[0]):
                    place = shown(self.run.spec / "trim" / folder)
                    raise DatasheetError(f"{place}: {name} is not printed once as a whole number")
                die[name] = int(values[0])
            if not 0 <= die["vt_code"] < VT_CODES or not 0 <= die["rz_code"] < RZ_CODES:
                raise DatasheetError(f"{shown(self.run.spec / 'trim' / folder)}: code out of range ({die})")
            dies.setdefault(self.run.corner_of(folder), []).append(die)

        def counts(group, name):
            tally: dict[int, int] = {}
            for die in group:
                tally[die[name]] = tally.get(die[name], 0) + 1
            return ", ".join(f"{code}: {tally[code]}" for code in sorted(tally))

        rows = [[corner, str(len(group)), counts(group, "vt_code"), counts(group, "rz_code"),
                 str(sum(die["end_flag"] for die in group))] for corner, group in dies.items()]
        return [
            f"The trim bench of run {self.run.name} chose these codes (code: dies).",
            "",
            *table(["Corner", "Dies", "VT codes", "RZ codes", "Flagged"], rows),
        ]

    def load_edges(self) -> list[str]:
        lines = ["## Load steps against edge time", ""]
        found = self.run.bench_figures("load_edge", ("vout_peak", "vout_dip"))
        if not found:
            return lines + [f"The load_edge bench did not run in run {self.run.name}, so no table is given."]
        rows = []
        for folder, figures in found.items():
            corner = self.run.corner_of(folder)
            edge = folder[len(corner):].strip("_")
            if not edge.startswith("edge_"):
                raise DatasheetError(f"{shown(self.run.spec / 'load_edge' / folder)}: no edge time in the name")
            values = []
            for name in ("vout_peak", "vout_dip"):
                printed = figures.get(name, [])
                if len(printed) != 1:
                    raise DatasheetError(f"{shown(self.run.spec / 'load_edge' / folder)}: {name} is not printed once")
                values.append(number(printed[0], 4))
            time = edge[len("edge_"):]
            rows.append([corner, time[:-1] + {"u": " µs", "n": " ns"}.get(time[-1], time[-1]), *values])
        return lines + [
            f"The load steps from 10 to 0.2 mA and back with the edge times below (bench load_edge, run "
            f"{self.run.name}). With 1 µs edges the loop follows; with 100 ns edges the output moves before "
            "the loop can: the output sink takes part of the rise, and nothing bounds the dip but the "
            "load capacitor.",
            "",
            *table(["Corner", "Edge", "Highest after 10 to 0.2 mA (V)", "Lowest after 0.2 to 10 mA (V)"], rows),
        ]

    def layout(self) -> list[str]:
        lines = ["## Layout", ""]
        gds = self.project.core_gds
        core_name = self.core["name"]
        if gds.is_file():
            width, height = gds_box(gds, CORE_CELL)
            digest = sha256(gds)

            def version(report: dict) -> str:
                recorded = report.get("inputs", {}).get(shown(gds))
                return "this file" if recorded == digest else "another version of it" if recorded else "no copy of it"

            lines.append(
                f"The drawn core {CORE_CELL} measures {width:.2f} × {height:.2f} µm, {width * height:,.0f} µm², "
                f"as the bounding box in {shown(gds)} gives it. Run {core_name} checked {version(self.core)}, "
                f"and run {self.run.name} extracted {version(self.run.report)}."
            )
        else:
            area = self.core.get("figures", {}).get(f"{CORE_CELL}.area_um2")
            if area is None:
                figure = f"{CORE_CELL}.area_um2"
                raise DatasheetError(f"{shown(gds)} is missing, and run {core_name} has no figure {figure}")
            lines.append(
                f"The drawn core {CORE_CELL} covers {area:,.0f} µm² (bounding box), as run {core_name} gives it. "
                f"{shown(gds)} is not built, so its width and height are not given."
            )

        rows = []
        for check in ("drc", "lvs", "pex"):
            result = self.core["checks"].get(check)
            if result is None:
                continue
            texts = [f"{item['name']}: {item['text']}" for item in result.get("items", [])]
            rows.append([check.upper(), result.get("status", ""), "; ".join(texts)])
        if not rows:
            raise DatasheetError(f"{shown(self.core_folder / 'report.json')}: no drc, lvs or pex check")
        lines += ["", f"Run {core_name} ends `{verdict_line(self.core)}`.", ""]
        lines += table(["Check", "Status", "Result"], rows)

        picture = self.plots / LAYOUT_PICTURE
        if not picture.is_file():
            raise DatasheetError(f"{shown(picture)}: no such file; run make layout-plot")
        return lines + ["", f"![Drawn core {CORE_CELL}](plots/{LAYOUT_PICTURE})"]

    def output_load(self) -> list[str]:
        count, area, sizes = read_mim(self.project.fixture)
        shapes = sorted(set(sizes))
        described = ", ".join(f"{width:g} × {length:g} µm" for width, length in shapes)
        lines = [
            "## Output load",
            "",
            f"The output is decoupled by {count} {MIM_DEVICE} devices ({described}), {area:,.0f} µm² of MIM "
            f"in all, as the testbenches place them ({LOAD_SUBCKT}).",
            "",
        ]
        found = self.run.bench_figures("model", ("cload_pf",))
        if not found:
            return lines + [
                f"The load capacitance was not measured in run {self.run.name}, since no bench printed cload_pf."
            ]
        corners: dict[str, list[float]] = {}
        for folder, figures in found.items():
            corners.setdefault(self.run.corner_of(folder), []).extend(figures["cload_pf"])
        rows = []
        for corner in self.config.corners:
            values = corners.get(corner.name)
            if not values:
                rows.append([corner.name, "not measured"])
            elif min(values) == max(values):
                rows.append([corner.name, number(values[0])])
            else:
                rows.append([corner.name, f"{number(min(values))} to {number(max(values))}"])
        return lines + [f"The model bench of run {self.run.name} gives the capacitance at each corner.", "",
                        *table(["Corner", "Capacitance (pF)"], rows)]

    def open_items(self) -> list[str]:
        lines = [
            "## Not met or not built",
            "",
            "Every line of the pending list is given here with the rows that it covers. Rows that miss their limit "
            "follow it.",
            "",
        ]
        rows = []
        for item in self.pending:
            covered = [row for row in self.config.rows if item.covers(self.names, row)]
            state = "; ".join(self.row_state(row) for row in covered) or "no row of this configuration"
            rows.append([f"`{item.key}`", item.reason, state])
        if rows:
            lines += table(["Item", "Reason", "In this run"], rows)
        else:
            lines += ["The pending list is empty."]

        missed = [row for row in self.config.rows if self.summaries[row.name].missed]
        if missed:
            rows = []
            for row in missed:
                value, where = self.summaries[row.name].worst
                listed = "yes" if self.pending_for(row) else "no"
                name = f"`{row.name}`" + " (stretch)" * row.stretch
                rows.append([name, f"{number(value)} {row.unit}", where, f"{row.limit} {row.unit}", listed])
            lines += ["", *table(["Missed row", "Worst", "Worst at", "Limit", "On the pending list"], rows)]
        else:
            lines += ["", "Every measured row meets its limit."]
        return lines

    def row_state(self, row: Row) -> str:
        summary = self.summaries[row.name]
        stretch = " (stretch)" * row.stretch
        if not summary.measured:
            return f"{row.name}{stretch} has no value"
        if not summary.worst:
            return f"{row.name}{stretch} measured, {number(summary.least)} to {number(summary.greatest)} {row.unit}"
        value, where = summary.worst
        limit = f"{row.limit} {row.unit}"
        return f"{row.name}{stretch} {summary.status}, worst {number(value)} {row.unit} at {where} ({limit})"

    def text(self) -> str:
        sections = [
            [self.first_line()],
            self.description(),
            self.pins(),
            self.operating_conditions(),
            self.characteristics(),
            self.curves(),
            self.trim(),
            self.load_edges(),
            self.layout(),
            self.output_load(),
            self.open_items(),
        ]
        return "\n\n".join("\n".join(section) for section in sections) + "\n"


def write(run_folder: Path, core_folder: Path, out: Path, config: Path | None = None, pending: Path = PENDING,
          project: Project | None = None) -> str:
    run = open_run(run_folder, config)
    core = read_report(core_folder)
    items = read_pending(pending)
    text = Datasheet(run, core, core_folder, items, out, project or Project()).text()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


# COMMAND LINE


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Datasheet from the last full sign-off run.")
    parser.add_argument("--run", type=Path, default=RUN, help="folder of the full run (build/signoff/rolvo)")
    parser.add_argument("--core-run", type=Path, default=CORE_RUN, help="folder of the core's run")
    parser.add_argument("--out", type=Path, default=OUT, help="Markdown file to write (doc/datasheet.md)")
    parser.add_argument("--config", type=Path, help="configuration of the run (signoff/NAME.toml by its name)")
    parser.add_argument("--pending", type=Path, default=PENDING, help="list of open items (signoff/pending)")
    args = parser.parse_args(argv)

    try:
        write(args.run, args.core_run, args.out, args.config, args.pending)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
