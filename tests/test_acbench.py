from pathlib import Path

import pytest

from rolvo import acbench
from rolvo.acbench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "acbench"

DECK = """rolvo test deck
.include ../circuits/rolvo.spice
.param vt=8 rz=4
.subckt divider top bottom
R1 top bottom 1k
.ends
X1 vin 0 divider
.control
tran 10n 1u
wrdata out.dat v(vin)
.endc
.end
"""


# SPLIT_DECK


def test_split_deck_parts():
    title, circuit, control = acbench.split_deck(DECK)
    assert title == "rolvo test deck"
    assert control == ".control\ntran 10n 1u\nwrdata out.dat v(vin)\n.endc"
    lines = circuit.split("\n")
    assert ".control" not in circuit and ".endc" not in circuit and "tran" not in circuit
    assert ".end" not in [line.strip() for line in lines]
    assert ".ends" in lines
    assert [line for line in lines if line] == [
        ".include ../circuits/rolvo.spice",
        ".param vt=8 rz=4",
        ".subckt divider top bottom",
        "R1 top bottom 1k",
        ".ends",
        "X1 vin 0 divider",
    ]


def test_split_deck_without_control():
    deck = DECK.replace(".control\n", "").replace(".endc\n", "")
    with pytest.raises(BenchError, match="no .control"):
        acbench.split_deck(deck)


def test_split_deck_empty():
    with pytest.raises(BenchError, match="empty"):
        acbench.split_deck("")


# SET_PARAMS


def test_set_params_replaces_one_value():
    circuit = ".param vt=8 rz=4\n.param ramp=1u\nRrz a b rz=4\n"
    result = acbench.set_params(circuit, {"rz": "7"})
    assert result == ".param vt=8 rz=7\n.param ramp=1u\nRrz a b rz=4\n"


def test_set_params_several_lines():
    circuit = ".param vt=8\n.param iload=1m rz=4\n"
    result = acbench.set_params(circuit, {"iload": "0.2m", "vt": "15"})
    assert result == ".param vt=15\n.param iload=0.2m rz=4\n"


@pytest.mark.parametrize("circuit", [".param vt=8 rz=4\n", ".param vt=8\nR1 a b iload=1m\n"])
def test_set_params_unknown_name(circuit):
    with pytest.raises(BenchError, match="iload"):
        acbench.set_params(circuit, {"iload": "1m"})


# OWN CELLS

BENCH_CIRCUIT = ".include cells/top.spice\n.include fixture.inc\nR1 a b 1k\n"


def test_own_cells_makes_includes_absolute():
    result = acbench.own_cells(BENCH_CIRCUIT, CASES, set())
    assert result.splitlines() == [
        f".include {CASES / 'cells' / 'top.spice'}",
        f".include {CASES / 'fixture.inc'}",
        "R1 a b 1k",
    ]


def test_own_cells_absolute_include_kept():
    circuit = f".include {CASES / 'fixture.inc'}\nR1 a b 1k\n"
    assert acbench.own_cells(circuit, Path("/elsewhere"), set()) == circuit


def test_own_cells_keeps_what_the_netlist_lacks():
    result = acbench.own_cells(BENCH_CIRCUIT, CASES, {"cell_a", "cell_b"})
    assert result.splitlines() == [
        f"* {CASES / 'cells' / 'top.spice'}, less the cells of the netlist",
        ".subckt top in out",
        "X1 in mid cell_a",
        "X2 mid out cell_b",
        ".ends top",
        f".include {CASES / 'fixture.inc'}",
        "R1 a b 1k",
    ]


def test_own_cells_drops_only_given_cells():
    result = acbench.own_cells(BENCH_CIRCUIT, CASES, {"cell_b"})
    names = [line.split()[1] for line in result.splitlines() if line.startswith(".subckt")]
    assert names == ["cell_a", "top"]


def test_own_cells_missing_include():
    with pytest.raises(BenchError, match="absent.spice: no such file"):
        acbench.own_cells(".include cells/broken.spice\n", CASES, {"cell_a"})


# REPEATED SUBCIRCUITS


def check_case(name: str) -> None:
    path = CASES / name
    acbench.check_subckts(path.read_text(), path)


def test_deck_without_repeats_passes():
    check_case("clean.sp")
    path = CASES / "clean.sp"
    sources = acbench.subckt_sources(path, path.read_text())
    assert sources == [
        ("cell_a", CASES / "netlist.spice"),
        ("cell_b", CASES / "netlist.spice"),
        ("load", CASES / "fixture.inc"),
        ("top", path),
    ]


@pytest.mark.parametrize("case, name", [("inline_twice.sp", "cell_a"), ("case_twice.sp", "CELL_A")])
def test_deck_with_repeat_refused(case, name):
    with pytest.raises(BenchError) as error:
        check_case(case)
    message = str(error.value)
    assert f"subcircuit {name} is defined twice" in message
    assert f"in {CASES / 'cells' / 'cell_a.spice'} and in {CASES / case}" in message


def test_deck_missing_include_fails():
    with pytest.raises(BenchError, match=f"absent.spice: no such file, included by {CASES}"):
        check_case("missing_include.sp")


def test_deck_nested_missing_include_fails():
    deck = "title\n.include cells/broken.spice\n"
    with pytest.raises(BenchError, match="absent.spice: no such file, included by .*broken.spice"):
        acbench.check_subckts(deck, CASES / "deck.sp")


def test_include_cycle_fails(tmp_path):
    (tmp_path / "a.spice").write_text(".include b.spice\n")
    (tmp_path / "b.spice").write_text(".include a.spice\n")
    with pytest.raises(BenchError, match="nested over 20"):
        acbench.check_subckts("title\n.include a.spice\n", tmp_path / "deck.sp")


def test_bench_composed_with_netlist():
    title, circuit, control = acbench.split_deck((CASES / "bench.sp").read_text())
    netlist = CASES / "netlist.spice"
    given = {name for name, _ in acbench.subckt_sources(netlist)}
    own = acbench.own_cells(circuit, CASES, given)
    deck = acbench.compose(title, CASES / "header.spice", netlist, own, control)
    acbench.check_subckts(deck, CASES / "run.sp")

    plain = acbench.own_cells(circuit, CASES, set())
    deck = acbench.compose(title, CASES / "header.spice", netlist, plain, control)
    with pytest.raises(BenchError, match="subcircuit cell_a is defined twice"):
        acbench.check_subckts(deck, CASES / "run.sp")


# PROJECT BENCHES

PROJECT_NETLIST = CASES / "project_netlist.spice"
CELLS = {"rolvo_bias", "rolvo_ea", "rolvo_comp", "rolvo_limit", "rolvo_clamp", "rolvo_sink", "rolvo_core", "rolvo_pass",
         "rolvo_divider"}
FIXTURE = {"load_200p", "code_pin", "code_pins", "reference"}


@pytest.mark.parametrize("bench", ["loop", "psrr"])
def test_project_bench_defines_each_cell_once(bench):
    deck_path = ROOT / "benches" / f"{bench}.sp"
    title, circuit, control = acbench.split_deck(deck_path.read_text())
    given = {name for name, _ in acbench.subckt_sources(PROJECT_NETLIST)}
    assert given == CELLS

    own = acbench.own_cells(circuit, deck_path.parent, given)
    deck = acbench.compose(title, CASES / "header.spice", PROJECT_NETLIST, own, control)
    acbench.check_subckts(deck, CASES / "run.sp")
    names = [name for name, _ in acbench.subckt_sources(CASES / "run.sp", deck)]
    assert sorted(names) == sorted(CELLS | FIXTURE | {"rolvo"})

    plain = acbench.own_cells(circuit, deck_path.parent, set())
    deck = acbench.compose(title, CASES / "header.spice", PROJECT_NETLIST, plain, control)
    with pytest.raises(BenchError, match="subcircuit rolvo_bias is defined twice"):
        acbench.check_subckts(deck, CASES / "run.sp")


def test_run_bench_refuses_before_simulating(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(acbench.kit, "run_deck", lambda *args: runs.append(args))
    header = CASES / "rolvo_header.spice"
    with pytest.raises(BenchError, match=f"subcircuit rolvo is defined twice, in {header}"):
        acbench.run_bench("psrr", tmp_path, header, PROJECT_NETLIST, {})
    assert runs == []


# NODESETS

IC_TEXT = """* Intermediate Transient Solution
* Circuit: rolvo loop gain at one load
* .ic v(old) = 3.3
.ic v(vin) = 1.8
.ic v(xdut.gate) = 0.912345678
.ic v(xdiv.xrs0a.dt) = 0
"""


def test_nodesets_from_wrnodev():
    assert acbench.nodesets(IC_TEXT) == (
        ".nodeset v(vin)=1.8\n.nodeset v(xdut.gate)=0.912346\n.nodeset v(xdiv.xrs0a.dt)=0\n"
    )


def test_nodesets_without_ic_lines():
    with pytest.raises(BenchError, match="no node voltages"):
        acbench.nodesets("* Intermediate Transient Solution\n* .ic v(a) = 1\n")


def test_nodesets_garbled_value():
    with pytest.raises(BenchError, match="abc"):
        acbench.nodesets(".ic v(vin) = 1.8\n.ic v(a) = abc\n")


@pytest.mark.parametrize("line", [".ic v(a) = nan", ".ic v(a) = inf", ".ic v(a) ="])
def test_nodesets_value_not_a_voltage(line):
    with pytest.raises(BenchError, match="unreadable"):
        acbench.nodesets(f".ic v(vin) = 1.8\n{line}\n")


# COMMAND LINE


def test_main_usage(capsys):
    assert acbench.main([]) == 2
    assert "usage" in capsys.readouterr().err


def test_main_without_run_folder(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert acbench.main(["loop"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


REGULATING_LOG = "dcop = 0.999\nvin = 1.8\nvout = 1.1994\ngate = 1.164\nnbias = 0.5947\n"


def fake_runs(first_error, dc_start_log=REGULATING_LOG):
    """A stand-in for run_composed: the DC start prints dc_start_log (or fails
    with it when it is an exception), the first settle fails with first_error,
    any run that is not refused writes settled.ic, and every call is recorded."""
    calls = []

    def run(title, header, netlist, circuit, tail, folder, name):
        calls.append((name, tail, circuit))
        if name == "dc_start":
            if isinstance(dc_start_log, Exception):
                raise dc_start_log
            (folder / "settled.ic").write_text(".ic v(vin) = 1.8\n")
            return dc_start_log
        if name == "settle" and first_error:
            raise RuntimeError(first_error)
        if name.startswith("settle"):
            (folder / "settled.ic").write_text(".ic v(vin) = 1.8\n")
        return "op done"

    return calls, run


def test_dc_start_in_regulation_needs_no_power_up(tmp_path, monkeypatch):
    calls, run = fake_runs(None)
    monkeypatch.setattr(acbench, "run_composed", run)
    acbench.run_bench("psrr", tmp_path, CASES / "header.spice", PROJECT_NETLIST, {})
    assert [name for name, _, _ in calls] == ["dc_start", "small_signal"]
    assert "optran 1 0 1 10n 2u 1u\ntran 1n 1n 0 1n\nwrnodev settled.ic" in calls[0][1]
    assert "let gate_0 = v(xdut.gate)[0]" in calls[0][1]
    assert ".param vt=8 rz=3 dcstart=1" in calls[0][2] and ".param vt=8 rz=3 dcstart=0" in calls[1][2]
    assert ".nodeset v(vin)=1.8" in calls[1][2]


@pytest.mark.parametrize(
    "log",
    [
        REGULATING_LOG.replace("dcop = 0.999", "dcop = 1e-05"),
        REGULATING_LOG.replace("vout = 1.1994", "vout = 0.0815"),
        REGULATING_LOG.replace("gate = 1.164", "gate = 1.78"),
        REGULATING_LOG.replace("nbias = 0.5947", "nbias = 0.05"),
        REGULATING_LOG.replace("nbias = 0.5947", "nbias = nan"),
        RuntimeError("ngspice failed in x:\nError: Transient op failed, timestep too small"),
    ],
)
def test_refused_dc_start_powers_up(tmp_path, monkeypatch, capsys, log):
    calls, run = fake_runs(None, log)
    monkeypatch.setattr(acbench, "run_composed", run)
    acbench.run_bench("psrr", tmp_path, CASES / "header.spice", PROJECT_NETLIST, {})
    assert [name for name, _, _ in calls] == ["dc_start", "settle", "small_signal"]
    assert "dcstart=0" in calls[1][2] and "tran 100n 250u 0 500n" in calls[1][1]
    assert "so the die powers up" in capsys.readouterr().err


def test_settle_stopped_by_the_time_step_runs_again_finer(tmp_path, monkeypatch):
    error = "ngspice failed in x:\ndoAnalyses: TRAN:  Timestep too small; time = 7.5e-05\ntran simulation(s) aborted"
    calls, run = fake_runs(error, "dcop = 0\n")
    monkeypatch.setattr(acbench, "run_composed", run)
    acbench.run_bench("psrr", tmp_path, CASES / "header.spice", PROJECT_NETLIST, {})
    assert [name for name, _, _ in calls] == ["dc_start", "settle", "settle_fine", "small_signal"]
    assert "tran 100n 250u 0 500n" in calls[1][1] and "tran 20n 250u 0 100n" in calls[2][1]


def test_settle_fails_on_any_other_error(tmp_path, monkeypatch):
    calls, run = fake_runs("ngspice failed in x:\nError: no such vector vout", "dcop = 0\n")
    monkeypatch.setattr(acbench, "run_composed", run)
    with pytest.raises(RuntimeError, match="no such vector"):
        acbench.run_bench("psrr", tmp_path, CASES / "header.spice", PROJECT_NETLIST, {})
    assert [name for name, _, _ in calls] == ["dc_start", "settle"]


def test_settle_in_one_go_runs_no_second_settle(tmp_path, monkeypatch):
    calls, run = fake_runs(None, "dcop = 0\n")
    monkeypatch.setattr(acbench, "run_composed", run)
    acbench.run_bench("psrr", tmp_path, CASES / "header.spice", PROJECT_NETLIST, {})
    assert [name for name, _, _ in calls] == ["dc_start", "settle", "small_signal"]


# REGULATING STATE


def project_circuit(bench):
    deck_path = ROOT / "benches" / f"{bench}.sp"
    _, circuit, _ = acbench.split_deck(deck_path.read_text())
    given = {name for name, _ in acbench.subckt_sources(PROJECT_NETLIST)}
    return acbench.own_cells(circuit, deck_path.parent, given)


@pytest.mark.parametrize("bench, place", [("loop", ("xcore.", "gate")), ("psrr", ("xdut.xcore.", "xdut.gate"))])
def test_core_place(bench, place):
    assert acbench.core_place(project_circuit(bench)) == place


def test_core_place_without_core():
    with pytest.raises(BenchError, match="no rolvo_core"):
        acbench.core_place("Xdut vin 0 top\n.subckt top a b\nR1 a b 1k\n.ends\n")


def test_regulating_state_names_the_core_as_placed():
    text = acbench.regulating_state(project_circuit("loop"))
    assert "xdut." not in text and "{dcstart}" in text
    assert ".nodeset v(xcore.xea.rel)=1.6 v(xcore.xea_rel)=1.6" in text
    assert "Bhold_bias xcore.nbias 0" in text


@pytest.mark.parametrize(
    "values, message",
    [
        ({"dcop": 0.999, "vin": 3.3, "vout": 1.2, "gate": 2.8}, "printed no nbias"),
        ({"dcop": 2e-5, "vin": 3.3, "vout": 1.2, "gate": 2.8, "nbias": 0.49}, "transient"),
        ({"dcop": 0.999, "vin": 3.3, "vout": 1.26, "gate": 2.8, "nbias": 0.49}, "vout = 1.26"),
        ({"dcop": 0.999, "vin": 3.3, "vout": 1.14, "gate": 2.8, "nbias": 0.49}, "vout = 1.14"),
        ({"dcop": 0.999, "vin": 3.3, "vout": 1.2, "gate": 3.25, "nbias": 0.49}, "gate sits at VIN"),
        ({"dcop": 0.999, "vin": 3.3, "vout": 1.2, "gate": 2.8, "nbias": 0.3}, "bias is off"),
    ],
)
def test_refuse_dc_start(values, message):
    with pytest.raises(BenchError, match=message):
        acbench.refuse_dc_start(values)


def test_accept_dc_start():
    acbench.refuse_dc_start({"dcop": 0.999, "vin": 1.6, "vout": 1.2009, "gate": 0.833, "nbias": 0.6846})


def test_printed_values():
    log = "Note: x\nvout = 1.19936\ngate = abc\nnbias = nan\ndcop = 0.999\n"
    assert acbench.printed(log, ("vout", "gate", "nbias", "dcop", "vin")) == {"vout": 1.19936, "dcop": 0.999}
