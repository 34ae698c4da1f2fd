"""Parts of the layout script that are plain functions."""

import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rolvo_core.py"
spec = importlib.util.spec_from_file_location("rolvo_core_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def test_interleave_known_order():
    assert layout.interleave(list("abcdefg")) == list("aebfcgd")
    assert layout.interleave(list("abcdef")) == list("adbecf")


def test_interleave_keeps_every_name_once():
    names = [f"n{k:02d}" for k in range(53)]
    out = layout.interleave(names)
    assert sorted(out) == names and len(out) == len(names)


def test_interleave_parts_neighbours_by_name():
    names = [f"n{k:02d}" for k in range(20)]
    out = layout.interleave(names)
    for first, second in zip(names, names[1:]):
        assert abs(out.index(first) - out.index(second)) > 1


def test_interleave_empty_and_single():
    assert layout.interleave([]) == []
    assert layout.interleave(["gate"]) == ["gate"]
