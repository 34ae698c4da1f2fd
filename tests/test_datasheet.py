import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from rolvo import datasheet
from rolvo.datasheet import DatasheetError, Row, Value, summarise

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
CONFIG = CASE / "case.toml"
SOURCE_MIXED = "extracted layout (rolvo_core), schematic (rolvo_pass, rolvo_divider), run case"


# CASE RUN


@pytest.fixture
def case(tmp_path: Path) -> Path:
    shutil.copytree(CASE / "run", tmp_path / "run")
    shutil.copytree(CASE / "core", tmp_path / "core")
    shutil.copy(CASE / "pending", tmp_path / "pending")
    plots = tmp_path / "doc" / "plots"
    plots.mkdir(parents=True)
    for name in [name for name, _, _ in datasheet.CURVES] + [datasheet.LAYOUT_PICTURE]:
        (plots / name).write_bytes(b"png")
    return tmp_path


def project(case: Path, **changes) -> datasheet.Project:
    paths = {"pins": CASE / "top.spice", "fixture": CASE / "load.inc", "core_gds": case / "none.gds"}
    return datasheet.Project(**(paths | changes))


def write(case: Path, **changes) -> str:
    out = case / "doc" / "datasheet.md"
    return datasheet.write(case / "run", case / "core", out, CONFIG, case / "pending", project(case, **changes))


def edit_values(case: Path, old: str, new: str) -> None:
    path = case / "run" / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def edit_report(case: Path, change) -> None:
    path = case / "run" / "report.json"
    report = json.loads(path.read_text())
    change(report)
    stamp = path.stat().st_mtime
    path.write_text(json.dumps(report))
    os.utime(path, (stamp, stamp))


def table_row(text: str, name: str) -> list[str]:
    for line in text.splitlines():
        if line.startswith(f"| `{name}`"):
            return [cell.strip() for cell in line.strip("|").split(" | ")]
    raise AssertionError(f"no row {name}")


# TYPICAL AND WORST

MAX_ROW = Row("ground", figure="iq.ignd_ua", max=60, unit="uA")
MIN_ROW = Row("psrr", figure="psrr.psrr_dc_db", min=45, unit="dB")


def plain(pairs) -> list[Value]:
    return [Value(number, where, where) for where, number in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_max_row_takes_the_highest(order):
    values = plain([("fast_hot", 52.8), ("tt", 35.2), ("slow_cold", 24.9)])[::order]
    summary = summarise(MAX_ROW, values, "tt")
    assert summary.worst == (52.8, "fast_hot")
    assert summary.typical == (35.2, "tt")
    assert summary.status == "met"


@pytest.mark.parametrize("order", [1, -1])
def test_min_row_takes_the_lowest(order):
    values = plain([("slow_cold", 65.9), ("tt", 68.8), ("fast_hot", 83.3)])[::order]
    summary = summarise(MIN_ROW, values, "tt")
    assert summary.worst == (65.9, "slow_cold")
    assert summary.typical == (68.8, "tt")


@pytest.mark.parametrize("order", [1, -1])
def test_typical_is_the_worst_tt_condition(order):
    values = plain([("tt iload=10m", 90.0), ("tt iload=0.2m", 78.8), ("fast_hot iload=0.2m", 69.8)])[::order]
    summary = summarise(MIN_ROW, values, "tt")
    assert summary.typical == (78.8, "tt iload=0.2m")
    assert summary.worst == (69.8, "fast_hot iload=0.2m")


@pytest.mark.parametrize("order", [1, -1])
def test_missed_max_row(order):
    values = plain([("tt", 61.0), ("slow_cold", 59.0)])[::order]
    summary = summarise(MAX_ROW, values, "tt")
    assert summary.worst == (61.0, "tt")
    assert summary.missed and summary.status == "missed" and summary.outside == 1


def test_samples_give_no_typical():
    row = Row("spread", figure="x.y", max=300, unit="mV", corners=["tt"], samples=2)
    values = [Value(120.0, "tt sample 1", "tt", 1), Value(150.0, "tt sample 2", "tt", 2)]
    summary = summarise(row, values, "tt")
    assert summary.typical is None
    assert summary.worst == (150.0, "tt sample 2")
    assert summary.samples == 2


def test_three_sigma_over_samples():
    row = Row("untrimmed", figure="trim.vout", unit="V", samples=3, statistic="3sigma", stretch=True)
    values = [Value(number, f"tt sample {index}", "tt", index) for index, number in enumerate((1.19, 1.20, 1.21), 1)]
    summary = summarise(row, values, "tt")
    assert [value for value, _ in summary.judged] == pytest.approx([1.17, 1.23])
    assert summary.spreads[0].mean == pytest.approx(1.2)
    assert summary.spreads[0].sigma == pytest.approx(0.01)
    assert summary.typical[0] == pytest.approx(1.2)


def test_three_sigma_as_signoff_writes_it():
    row = Row("untrimmed", figure="trim.vout", min=1.1, unit="V", samples=30, statistic="3sigma")
    where = "slow_cold, 3sigma of 30 samples"
    values = [Value(1.23, where, "slow_cold", None, "3sigma"), Value(1.17, where, "slow_cold", None, "3sigma")]
    summary = summarise(row, values, "tt")
    assert summary.worst == (1.17, where)
    assert summary.spreads[0].mean == pytest.approx(1.2)
    assert summary.spreads[0].sigma == pytest.approx(0.01)
    assert summary.typical is None


# DOCUMENT


def test_first_line_names_the_run(case):
    first = write(case).splitlines()[0]
    assert first.startswith("This file is generated by `python3 -m rolvo.datasheet` from run case")
    assert "tests/cases/datasheet/case.toml" in first
    assert "`SIGNOFF OPEN case (not signed off): 0 passed; open: spec`" in first


def test_first_line_gives_the_date(case):
    edit_report(case, lambda report: report.update(date="2026-12-25 13:00"))
    assert ", dated 2026-12-25 13:00)" in write(case).splitlines()[0]


def test_rows_from_the_case(case):
    text = write(case)
    psrr = ["80.1", "65.9", "at least 45", "dB", "slow_cold", "tt, slow_cold, fast_hot"]
    assert table_row(text, "psrr_dc")[2:8] == psrr
    assert table_row(text, "regulation")[2:7] == ["2.9", "2.9", "at most 24", "mV", "tt"]
    margin = ["75 (tt iload=0.2m)", "69.8", "at least 45", "deg", "fast_hot iload=0.2m"]
    assert table_row(text, "phase_margin")[2:7] == margin
    assert table_row(text, "dropout")[2:4] == ["", "129.2"]
    mismatch = table_row(text, "dropout_mismatch")
    assert mismatch[3] == "152.8" and mismatch[6] == "slow_cold temp=105 sample 2"
    assert mismatch[8] == "6 samples from 95.6 to 152.8"


def test_statistic_row_gives_mean_and_sigma(case):
    row = table_row(write(case), "vout_untrimmed")
    assert row[0] == "`vout_untrimmed` (stretch)"
    assert row[3] == "1.17 to 1.23"
    assert row[8] == "tt: mean 1.2002, sigma 0.00165; slow_cold: mean 1.2, sigma 0.01"


def test_sources_follow_the_report(case):
    text = write(case)
    assert table_row(text, "psrr_dc")[9] == SOURCE_MIXED
    assert table_row(text, "switch_ohm")[9] == "schematic (rolvo_divider), run case"
    assert table_row(text, "vout_trimmed_low")[3] == "not built"


def test_model_rows_say_model(case):
    with (case / "run" / "spec" / "values.csv").open("a") as stream:
        for corner, error in (("tt", 1.5), ("slow_cold", 3.25), ("fast_hot", 2.0)):
            stream.write(f"model_agreement,{corner},{error},deg,configured\n")
    text = write(case)
    assert table_row(text, "model_agreement")[2:4] == ["1.5", "3.25"]
    assert table_row(text, "model_agreement")[9] == "model, run case"
    assert "model_agreement met, worst 3.25 deg at slow_cold (at most 5 deg)" in text


def test_trimmed_curve_once_measured(case):
    with (case / "run" / "spec" / "values.csv").open("a") as stream:
        for corner in ("tt", "slow_cold", "fast_hot"):
            for sample in (1, 2, 3):
                stream.write(f"vout_trimmed_low,{corner} sample {sample},1.19{sample},V,schematic\n")
                stream.write(f"vout_trimmed_high,{corner} sample {sample},1.20{sample},V,schematic\n")
    text = write(case)
    assert "](plots/trimmed_output.png)" in text
    assert table_row(text, "vout_trimmed_low")[3:7] == ["1.191", "at least 1.188", "V", "tt sample 1"]
    assert table_row(text, "vout_trimmed_high")[3:7] == ["1.203", "at most 1.212", "V", "tt sample 3"]


def test_every_pending_line_appears(case):
    text = write(case)
    section = text[text.index("## Not met or not built"):]
    for line in (case / "pending").read_text().splitlines():
        key, reason = line.split(None, 1)
        assert f"| `{key}` | {reason.strip()} |" in section


def test_empty_pending_list_is_said_in_words(case):
    with (case / "run" / "spec" / "values.csv").open("a") as stream:
        for corner in ("tt", "slow_cold", "fast_hot"):
            stream.write(f"model_agreement,{corner},1.5,deg,configured\n")
            for sample in (1, 2, 3):
                stream.write(f"vout_trimmed_low,{corner} sample {sample},1.195,V,schematic\n")
                stream.write(f"vout_trimmed_high,{corner} sample {sample},1.205,V,schematic\n")
    (case / "pending").write_text("")
    section = write(case).split("## Not met or not built")[1]
    assert "The pending list is empty." in section
    assert "| Item | Reason | In this run |" not in section


def test_missed_rows_are_listed(case):
    edit_values(case, "switch_ohm,slow_cold,52.9", "switch_ohm,slow_cold,120.5")
    section = write(case).split("## Not met or not built")[1]
    assert "| `line_peak` | 1.3428 V | tt iload=0.2m | at most 1.32 V | yes |" in section
    assert "| `switch_ohm` | 120.5 Ohm | slow_cold | at most 100 Ohm | no |" in section


def test_stretch_rows_are_marked(case):
    text = write(case)
    assert table_row(text, "undershoot")[0] == "`undershoot` (stretch)"
    assert table_row(text, "regulation")[0] == "`regulation`"


def test_output_load_not_measured(case):
    text = write(case)
    assert "3 cap_cmim devices (50 × 20 µm, 74.5 × 74.5 µm), 12,100 µm² of MIM" in text
    assert "The load capacitance was not measured in run case" in text


def test_output_load_per_corner(case):
    for folder, value in (("tt", "199.5"), ("slow_cold", "188"), ("fast_hot_sample_1", "210.25")):
        log = case / "run" / "spec" / "model" / folder / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"note\ncload_pf = {value}\npm_error_deg = 1.0\n")
    text = write(case)
    assert "| tt | 199.5 |" in text and "| slow_cold | 188 |" in text and "| fast_hot | 210.25 |" in text


def test_chosen_codes(case):
    codes = {"tt_sample_1": (8, 3, 0), "tt_sample_2": (9, 3, 0), "slow_cold_sample_1": (15, 7, 1)}
    for folder, (vt, rz, flag) in codes.items():
        log = case / "run" / "spec" / "trim" / folder / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"vout_min = 1.19\nrz_code = {rz}\nvt_code = {vt}\nend_flag = {flag}\n")
    text = write(case)
    assert "| tt | 2 | 8: 1, 9: 1 | 3: 2 | 0 |" in text
    assert "| slow_cold | 1 | 15: 1 | 7: 1 | 1 |" in text


def test_load_edges(case):
    figures = {"tt_edge_1u": (1.26, 1.118), "fast_hot_edge_100n": (1.356, 0.809)}
    for folder, (peak, dip) in figures.items():
        log = case / "run" / "spec" / "load_edge" / folder / "post.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"vout_peak = {peak}\nvout_dip = {dip}\n")
    text = write(case)
    assert "| tt | 1 µs | 1.26 | 1.118 |" in text
    assert "| fast_hot | 100 ns | 1.356 | 0.809 |" in text


def test_load_edges_not_run(case):
    assert "The load_edge bench did not run" in write(case)


def test_load_edge_without_edge_fails(case):
    log = case / "run" / "spec" / "load_edge" / "tt" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("vout_peak = 1.26\nvout_dip = 1.118\n")
    with pytest.raises(DatasheetError, match="no edge time"):
        write(case)


def test_layout_from_the_gds(case):
    library = gdstk.Library()
    cell = library.new_cell("rolvo_core")
    cell.add(gdstk.rectangle((0, -20), (100, 30)))
    library.write_gds(case / "core.gds")
    text = write(case, core_gds=case / "core.gds")
    assert "measures 100.00 × 50.00 µm, 5,000 µm²" in text
    assert "Run case_core checked no copy of it" in text


def test_layout_from_the_core_run(case):
    text = write(case)
    assert "covers 72,657 µm² (bounding box), as run case_core gives it" in text
    assert "| LVS | pass | rolvo_core: 143 devices and 10 ports match |" in text


def test_trimmed_curve_is_left_out_and_said(case):
    text = write(case)
    assert "plots/trimmed_output.png" not in text
    assert "not drawn, since vout_trimmed_low and vout_trimmed_high have no values in this run" in text
    assert "![PSRR against frequency at 1 mA at each corner](plots/psrr.png)" in text


# FAILURES


def test_missing_figure_fails(case):
    path = case / "run" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.open() if not line.startswith("psrr_dc,")))
    with pytest.raises(DatasheetError, match=r"row psrr_dc: no figure psrr\.psrr_dc_db in .*values\.csv"):
        write(case)


def test_missing_corner_fails(case):
    edit_values(case, "regulation,fast_hot,2.6,mV,schematic\n", "")
    with pytest.raises(DatasheetError, match="row regulation: values.csv has no value at fast_hot"):
        write(case)


def test_missing_sample_fails(case):
    edit_values(case, "dropout_mismatch,slow_cold temp=105 sample 3,120.4,mV,schematic\n", "")
    with pytest.raises(DatasheetError, match="row dropout_mismatch: 2 samples at slow_cold temp=105, 3 expected"):
        write(case)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("psrr_dc,tt,80.1,dB,schematic", "psrr_dc,tt,80.1,dB", r":5: row psrr_dc: 4 fields, 5 expected"),
        ("psrr_dc,tt,80.1,dB", "psrr_dc,tt,8O.1,dB", r":5: row psrr_dc: value '8O.1' is not a number"),
        ("psrr_dc,tt,80.1,dB", "psrr_dc,tt,80.1,mV", r":5: row psrr_dc: unit 'mV', and the row's unit is 'dB'"),
        ("psrr_dc,tt,80.1", "psrr_dc,nokit,80.1", r":5: row psrr_dc: 'nokit' is none of the row's corners"),
        ("psrr_dc,tt,80.1", "psrr_dcc,tt,80.1", r":5: row psrr_dcc is not in"),
        ("psrr_dc,tt,80.1,dB,schematic", "psrr_dc,tt,80.1,dB,drawn", r":5: row psrr_dc: netlist 'drawn'"),
        ("dropout_mismatch,slow_cold temp=-40 sample 1", "dropout_mismatch,slow_cold temp=-40", r"names no sample"),
    ],
)
def test_garbled_value_fails(case, old, new, message):
    edit_values(case, old, new)
    with pytest.raises(DatasheetError, match=message):
        write(case)


@pytest.mark.parametrize("name", ["run/spec/values.csv", "run/report.json", "core/report.json", "pending"])
def test_missing_input_fails(case, name):
    (case / name).unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        write(case)


def test_missing_plot_fails(case):
    (case / "doc" / "plots" / "line_step.png").unlink()
    with pytest.raises(DatasheetError, match="line_step.png: no such file; run make plots"):
        write(case)


def test_stale_plot_fails(case):
    stamp = (case / "run" / "report.json").stat().st_mtime - 10
    os.utime(case / "doc" / "plots" / "psrr.png", (stamp, stamp))
    with pytest.raises(DatasheetError, match="psrr.png is older than run case; run make plots"):
        write(case)


def test_pending_line_without_reason_fails(case):
    with (case / "pending").open("a") as stream:
        stream.write("case:spec:psrr_dc\n")
    with pytest.raises(DatasheetError, match=r"pending:7: case:spec:psrr_dc has no reason"):
        write(case)


def test_unstated_netlist_fails(case):
    edit_report(case, lambda report: report["checks"]["spec"].update(notes=[]))
    with pytest.raises(DatasheetError, match=r"states no netlist for rolvo_pass, rolvo_divider"):
        write(case)


def test_report_without_spec_check_fails(case):
    edit_report(case, lambda report: report["checks"].pop("spec"))
    with pytest.raises(DatasheetError, match="no spec check"):
        write(case)


def test_netlist_column_against_report_fails(case):
    edit_values(case, "switch_ohm,tt,30.5,Ohm,schematic", "switch_ohm,tt,30.5,Ohm,configured")
    with pytest.raises(DatasheetError, match=r"row switch_ohm: values.csv gives netlist configured, schematic"):
        write(case)


def test_core_without_layout_fails(case):
    path = case / "core" / "report.json"
    report = json.loads(path.read_text())
    del report["figures"]["rolvo_core.area_um2"]
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="none.gds is missing, and run case_core has no figure"):
        write(case)


def test_wrong_ports_fail(case, tmp_path):
    pins = tmp_path / "pins.spice"
    pins.write_text((CASE / "top.spice").read_text().replace(" rrep\n", "\n"))
    with pytest.raises(DatasheetError, match="rolvo has ports vin vss .* rz2, and the pin table knows"):
        write(case, pins=pins)


def test_garbled_cload_fails(case):
    log = case / "run" / "spec" / "model" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("cload_pf = nan?\n")
    with pytest.raises(DatasheetError, match=r"command.log: 'cload_pf = nan\?' is not a number"):
        write(case)


# PROJECT FILES


def test_mim_of_the_load():
    count, area, sizes = datasheet.read_mim(CASE / "load.inc")
    assert count == 3
    assert area == pytest.approx(2 * 74.5 * 74.5 + 50 * 20)
    assert sizes[2] == pytest.approx((50.0, 20.0))


def test_deck_cells_through_includes():
    assert datasheet.deck_instances(CASE / "switches.sp") == {"rolvo_divider", "comp_copy", "inner_part"}


# COMMAND LINE


def run_command(case: Path, *extra: str) -> subprocess.CompletedProcess:
    return subprocess.run(
        [sys.executable, "-m", "rolvo.datasheet", "--run", str(case / "run"), "--core-run", str(case / "core"),
         "--out", str(case / "doc" / "datasheet.md"), "--config", str(CONFIG), "--pending", str(case / "pending"),
         *extra],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def test_command_writes_the_datasheet(case):
    result = run_command(case)
    assert result.returncode == 0, result.stderr
    assert (case / "doc" / "datasheet.md").read_text().startswith("This file is generated by")


def test_command_fails_on_a_garbled_line(case):
    edit_values(case, "undershoot,tt,38.7", "undershoot,tt,thirty")
    result = run_command(case)
    assert result.returncode == 1
    assert result.stderr.startswith("datasheet: ") and result.stderr.count("\n") == 1
    assert "row undershoot: value 'thirty' is not a number" in result.stderr
    assert not (case / "doc" / "datasheet.md").exists()


def test_own_blocks_of_a_deck():
    config = datasheet.read_config(datasheet.ROOT / "signoff" / "rolvo.toml")
    assert config.own_blocks("trim_switches") == ["rolvo_comp"]
    assert config.own_blocks("load_step") == []
    assert config.own_blocks("loop") == []
