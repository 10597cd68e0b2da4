import pytest

from measure import devices

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_nodes_roles_and_stripes():
    print("HBT rows of a two-block channel")
    rows = {row[0]: row[1:] for row in devices.hbts(CASES / "devices")}
    assert rows["xbuf.xqfp"] == (1, 0, "vcc_fe", "inp", "xdut.fop", "4")
    assert rows["xbuf.xqsp"] == (2, 0, "xdut.fop", "xdut.xbuf.bias", "xdut.xbuf.esp", "2")
    assert rows["xcore.xq5a"] == (1, 2, "outn", "xdut.fop", "xdut.xcore.tail", "9")
    assert rows["xcore.xq13a"] == (0, 2, "outp", "xdut.fop", "xdut.fop", "1")
    assert len(rows) == 4


def test_missing_channel_fails(tmp_path):
    print("a folder without the channel subcircuit must fail")
    (tmp_path / "one.spice").write_text(".subckt vga A B\n.ends vga\n")
    with pytest.raises(SystemExit):
        devices.hbts(tmp_path)
