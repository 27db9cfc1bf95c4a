from bamco import probes


def test_probe_nets_are_drains_and_sources():
    nets = probes.probe_nets()
    # cell 1: XM1p drains into midp, XM2p drains into outp, which is out1_p at the top
    assert "xdut.xcell1.midp" in nets
    assert "xdut.out1_p" in nets
    assert "xdut.xcell4.midn" in nets
    # gp and dly only reach gates, capacitors and resistors
    assert "xdut.xcell1.gp" not in nets
    assert "xdut.xcell1.dly" not in nets
    assert "0" not in nets
    assert nets == sorted(set(nets))


def test_committed_probes_match_the_circuits():
    assert probes.PROBES.read_text() == probes.render()
