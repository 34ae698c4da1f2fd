from pathlib import Path

import pytest

from rolvo import acbench
from rolvo.acbench import BenchError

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


# ABSOLUTE_INCLUDES


def test_absolute_includes(tmp_path):
    benches = tmp_path / "benches"
    circuit = ".include ../circuits/rolvo.spice\n.include fixture.inc\nR1 a b 1k\n"
    result = acbench.absolute_includes(circuit, benches)
    assert result.splitlines() == [
        f".include {(tmp_path / 'circuits' / 'rolvo.spice').resolve()}",
        f".include {(benches / 'fixture.inc').resolve()}",
        "R1 a b 1k",
    ]


def test_absolute_include_kept(tmp_path):
    circuit = f".include {(tmp_path / 'models.lib').resolve()}\nR1 a b 1k\n"
    assert acbench.absolute_includes(circuit, Path("/elsewhere")) == circuit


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
