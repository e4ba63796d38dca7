"""Tests of the loop top-level generator."""

import pytest

from kosa_pulse.looptop import OPEN_TOP, LoopTopError, open_loops

TOP = """* channel
.subckt kosa_channel A SHOUT VDD VSS
xbias A vfbr vfbr VDD VSS bias
xcsa A csa_out csa_out VDD VSS csa
xshaper csa_out sh sh VDD VSS shaper
xtbuf sh SHOUT SHOUT VDD VSS tbuf
.ends kosa_channel
"""

PORTS = {
    "bias": ["in", "vfbr", "vfbr_fb", "vdd", "vss"],
    "csa": ["in", "out", "fb", "vdd", "vss"],
    "shaper": ["in", "out", "fb", "vdd", "vss"],
    "tbuf": ["in", "out", "fb", "vdd", "vss"],
}


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def test_feedback_ports_get_their_own_nets():
    text = open_loops(TOP, PORTS)
    print("open top level:\n" + text)
    assert instance(text, "xcsa") == ["xcsa", "A", "csa_out", "csa_fb", "VDD", "VSS", "csa"]
    assert instance(text, "xshaper") == ["xshaper", "csa_out", "sh", "shaper_fb", "VDD", "VSS", "shaper"]
    assert instance(text, "xtbuf") == ["xtbuf", "sh", "SHOUT", "tbuf_fb", "VDD", "VSS", "tbuf"]
    assert instance(text, "xbias") == ["xbias", "A", "vfbr", "replica_fb", "VDD", "VSS", "bias"]


def test_ports_follow_the_channel_ports():
    header = instance(open_loops(TOP, PORTS), ".subckt")
    assert header[1] == OPEN_TOP
    assert header[2:6] == ["A", "SHOUT", "VDD", "VSS"]
    assert header[6:] == ["csa_out", "csa_fb", "sh", "shaper_fb", "tbuf_fb", "vfbr", "replica_fb"]


def test_port_order_is_read_from_the_leaf():
    ports = dict(PORTS, csa=["in", "fb", "out", "vdd", "vss"])
    text = open_loops(TOP, ports)
    assert instance(text, "xcsa") == ["xcsa", "A", "csa_fb", "csa_out", "VDD", "VSS", "csa"]


def test_loop_not_closed_in_the_channel_fails():
    with pytest.raises(LoopTopError, match="xtbuf.fb"):
        open_loops(TOP.replace("xtbuf sh SHOUT SHOUT", "xtbuf sh SHOUT sh"), PORTS)


@pytest.mark.parametrize("cut", ["xbias", "xcsa", "xshaper", "xtbuf", ".subckt"])
def test_missing_line_fails(cut):
    text = "\n".join(line for line in TOP.splitlines() if not line.startswith(cut))
    with pytest.raises(LoopTopError):
        open_loops(text, PORTS)


def test_wrong_net_count_fails():
    with pytest.raises(LoopTopError, match="ports"):
        open_loops(TOP.replace("xcsa A csa_out csa_out VDD", "xcsa A csa_out csa_out"), PORTS)
