"""Tests of the measurement records"""

import json
import math

import pytest

from glideramp.sim import record
from glideramp.sim.record import ForeignRecord, MissingRecord, RecordError

NETLIST = """* pfal_buf, extracted
.subckt pfal_buf A A_N Y Y_N PC VSS
X0 PC A Y VSS sg13_lv_nmos w=0.8u l=0.13u
Cw0 A A_N 1.7e-16
.ends
.subckt other B Z
R1 B Z 1k
.ends
"""


def written(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_digest_reads_only_the_cell(tmp_path):
    first = record.digest(written(tmp_path, NETLIST), "pfal_buf")

    # another header, blank lines, a continuation and another cell leave it as it is
    same = NETLIST.replace("* pfal_buf, extracted", "* The cells of bench first_ramp\n*\n")
    same = same.replace("X0 PC A Y VSS sg13_lv_nmos w=0.8u l=0.13u", "X0 PC A Y VSS sg13_lv_nmos\n+ w=0.8u   l=0.13u\n")
    same = same.replace("R1 B Z 1k", "R1 B Z 2k")
    assert record.digest(written(tmp_path, same, "same.spice"), "pfal_buf") == first

    # a changed device, a changed capacitor or a changed port order is another netlist
    for change in (("w=0.8u", "w=0.9u"), ("1.7e-16", "1.8e-16"), ("A A_N Y Y_N", "A_N A Y Y_N")):
        other = written(tmp_path, NETLIST.replace(*change), "other.spice")
        print(change, record.digest(other, "pfal_buf")[:12], first[:12])
        assert record.digest(other, "pfal_buf") != first


@pytest.mark.parametrize("text, words", [
    (".subckt other B Z\n.ends\n", "no .subckt pfal_buf"),
    (NETLIST + NETLIST.split(".subckt other")[0].split("extracted\n")[1], "defines pfal_buf twice"),
    (".subckt pfal_buf A Y\nR1 A Y 1k\n", "has no .ends"),
    ("", "no .subckt pfal_buf"),
])
def test_digest_refuses_a_garbled_netlist(tmp_path, text, words):
    with pytest.raises(RecordError, match=words):
        record.digest(written(tmp_path, text), "pfal_buf")


def test_digest_of_a_missing_netlist(tmp_path):
    with pytest.raises(RecordError, match="cannot read the netlist"):
        record.digest(tmp_path / "none.spice", "pfal_buf")


def test_check_netlist(tmp_path):
    path = written(tmp_path, NETLIST)
    entry = record.netlist_entry(path, "pfal_buf")
    record.check_netlist(entry, path, "made up")
    path.write_text(NETLIST.replace("w=0.8u", "w=0.81u"))
    with pytest.raises(ForeignRecord, match="made from another netlist of pfal_buf"):
        record.check_netlist(entry, path, "made up")
    with pytest.raises(RecordError, match="has no cell and sha256"):
        record.check_netlist({"sha256": entry["sha256"]}, path, "made up")


def test_write_and_read(tmp_path):
    path = tmp_path / "a" / "record.json"
    record.write(path, record.MEASURED, {"cells": {"x": 1.5e-12}, "corner": {"name": "tt"}})
    found = record.read(path, record.MEASURED, ("cells", "corner"))
    print(path.read_text())
    assert found["cells"] == {"x": 1.5e-12} and found["version"] == record.VERSIONS[record.MEASURED]


@pytest.mark.parametrize("text, error, words", [
    (None, MissingRecord, "no record"),
    ("{\"kind\": ", RecordError, "garbled record"),
    ("[1, 2]", RecordError, "not a glideramp measurement record"),
    (json.dumps({"kind": record.ENERGY, "version": record.VERSIONS[record.ENERGY]}), RecordError, "not a glideramp measurement"),
    (json.dumps({"kind": record.MEASURED, "version": 0, "cells": {}}), RecordError, "record version 0"),
    (json.dumps({"kind": record.MEASURED, "version": record.VERSIONS[record.MEASURED]}), RecordError, "has no cells"),
])
def test_read_refuses(tmp_path, text, error, words):
    path = tmp_path / "record.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(error, match=words):
        record.read(path, record.MEASURED, ("cells",))


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_write_refuses_what_json_cannot_hold(tmp_path, value):
    with pytest.raises(RecordError):
        record.write(tmp_path / "record.json", record.MEASURED, {"cells": {"deep": [1.0, value]}})
    assert not (tmp_path / "record.json").exists()


@pytest.mark.parametrize("entry, kind, words", [
    ({}, float, "no ramp"),
    ({"ramp": "1"}, float, "not a number"),
    ({"ramp": True}, float, "not a number"),
    ({"ramp": None}, float, "not a number"),
    ({"ramp": 1.5}, str, "not a str"),
    ({"ramp": True}, int, "not a int"),
    ({"ramp": [1]}, dict, "not a dict"),
])
def test_field_refuses(entry, kind, words):
    with pytest.raises(RecordError, match=words):
        record.field(entry, "ramp", "made up", kind)


def test_field_takes_an_integer_as_a_number():
    assert record.field({"ramp": 2}, "ramp", "made up") == 2.0
    assert record.field({"stages": 4}, "stages", "made up", int) == 4


@pytest.mark.parametrize("tag, width", [("01", 3), ("012", 3), ("", 1), ("1 0", 3)])
def test_words_that_are_no_words(tag, width):
    with pytest.raises(RecordError):
        record.tag_bits(tag, width, "made up")


def test_words_both_ways():
    for bits in ((True,), (False, True, True), (False, False)):
        assert record.tag_bits(record.bits_tag(bits), len(bits), "made up") == bits
