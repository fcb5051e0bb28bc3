from pathlib import Path

import pytest

from measure import vce_probes

CASES = Path(__file__).parent / "cases"


def test_every_device_found_with_hierarchical_nodes():
    cells = vce_probes.parse([(CASES / "hierarchy.spice").read_text()])
    found = vce_probes.probes(cells, "top", "xdut")
    assert found == [
        ("xdut.xm.x1.xq1", "a", "xdut.xm.mid"),
        ("xdut.xm.x1.xq2", "xdut.xm.x1.inner", "xdut.xm.mid"),
        ("xdut.xm.xq3", "xdut.xm.mid", "vss"),
    ]


def test_lines_take_the_largest(tmp_path):
    output = tmp_path / "vce.spice"
    assert vce_probes.main([str(CASES / "hierarchy.spice"), "--top", "top", "-o", str(output)]) == 0
    text = output.read_text()
    assert "let vce_0 = vecmax(v(a) - v(xdut.xm.mid))" in text
    assert "let vce_1 = vecmax(v(xdut.xm.x1.inner) - v(xdut.xm.mid))" in text
    assert text.count("if vce_") == 2
    assert 'echo "vce_max_v = $&vce_max_v"' in text


def test_missing_top_fails(tmp_path):
    assert vce_probes.main([str(CASES / "hierarchy.spice"), "--top", "nokit", "-o", str(tmp_path / "x")]) == 1


def test_missing_netlist_fails(tmp_path):
    assert vce_probes.main([str(tmp_path / "absent.spice"), "-o", str(tmp_path / "x")]) == 1


def test_port_count_mismatch_fails():
    text = (CASES / "hierarchy.spice").read_text().replace("xm a vss middle", "xm a middle")
    with pytest.raises(vce_probes.NetlistError, match="ports"):
        vce_probes.probes(vce_probes.parse([text]), "top", "xdut")
