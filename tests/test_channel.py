import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import channel  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def netlist_file(tmp_path, names):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {name} a b\n.ends {name}\n" for name in names))
    return str(path)


def test_deck_leaves_listed_cells_to_the_netlist(tmp_path):
    netlist = netlist_file(tmp_path, ["bias", "comparator", "ota_add"])
    text = channel.deck(ROOT, "/corner/header.spice", netlist, -19.0)
    lines = text.splitlines()
    assert lines[0].startswith("Ranzo whole channel")
    assert lines[1:4] == [".include /corner/header.spice", f".include {netlist}", ".param bfield_mt=-19"]
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    names = [os.path.basename(path) for path in includes]
    assert "bias.spice" not in names and "comparator.spice" not in names
    assert "clockgen.spice" in names and "ranzo.spice" in names and "integrator.spice" in names
    assert all(os.path.isabs(path) for path in includes)
    assert "$ROOT" not in text and os.path.join(ROOT, "build/rtl/ranzo_ctrl.vvp") in text
    assert "benches/channel_harness.spice" not in text
    assert "tran 2n 139.2u" in text


def test_field_sign_is_kept(tmp_path):
    netlist = netlist_file(tmp_path, [])
    assert ".param bfield_mt=10\n" in channel.deck(ROOT, "h", netlist, 10.0)
    assert ".param bfield_mt=-10\n" in channel.deck(ROOT, "h", netlist, -10.0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        channel.deck(ROOT, "h", str(tmp_path / "absent.spice"), 10.0)


def test_deck_without_the_harness_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "channel.sp").write_text("title\n.control\n.endc\n.end\n")
    with pytest.raises(channel.ChannelError, match="does not include"):
        channel.deck(str(tmp_path), "h", netlist_file(tmp_path, []), 10.0)
