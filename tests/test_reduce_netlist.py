#------------------------------------------------------------------------------
# test_reduce_netlist.py  -  finger merging of extracted netlists
#------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import reduce_netlist  # noqa: E402

FINGER = "ad=0.38p pd=2.38u as=0.2p ps=1.2u w=2u l=2u pre_layout=0"


def lines(*body):
    return [".subckt cell a b c vdd\n"] + [line + "\n" for line in body] + [".ends cell\n"]


def words(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_parallel_fingers_merge_either_way_round():
    text, dropped, fingers, devices = reduce_netlist.reduce(lines(
        f"X1 a b c vdd sg13_lv_pmos {FINGER}",
        f"X2 c b a vdd sg13_lv_pmos {FINGER}",
        "C1 a c 1f"))
    mos = [line for line in text if line.startswith("X")]
    assert (fingers, devices, dropped) == (2, 1, 0)
    merged = words(mos[0])
    assert float(merged["w"]) == pytest.approx(4e-6)
    assert merged["ng"] == "2"
    # the second finger is turned, so its source area counts as drain
    assert float(merged["ad"]) == pytest.approx(0.58e-12)
    assert float(merged["as"]) == pytest.approx(0.58e-12)
    assert "C1 a c 1f\n" in text


def test_other_length_gate_or_model_stays_apart():
    text, _, fingers, devices = reduce_netlist.reduce(lines(
        f"X1 a b c vdd sg13_lv_pmos {FINGER}",
        f"X2 a b c vdd sg13_lv_pmos {FINGER.replace('l=2u', 'l=1u')}",
        f"X3 a vdd c vdd sg13_lv_pmos {FINGER}",
        f"X4 a b c vdd sg13_lv_nmos {FINGER}"))
    assert (fingers, devices) == (4, 4)


def test_shorted_dummy_is_dropped():
    text, dropped, fingers, devices = reduce_netlist.reduce(lines(
        f"X1 vdd vdd vdd vdd sg13_lv_pmos {FINGER}",
        f"X2 a b c vdd sg13_lv_pmos {FINGER}"))
    assert (dropped, devices) == (1, 1)
    assert not any(line.startswith("X1 ") for line in text)


def test_missing_junction_term_fails():
    with pytest.raises(reduce_netlist.NetlistError):
        reduce_netlist.reduce(lines("X1 a b c vdd sg13_lv_pmos w=2u l=2u"))


def test_file_without_subckt_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "reduce_netlist.py"),
                             str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0


#---- schematic names -----------------------------------------------------------
CELLS = """\
.subckt leaf d g s b
xmone   d   g   s   b   sg13_lv_nmos  w=1u  l=0.5u
.ends leaf
.subckt top a b c vdd
xlow    a   b   c   vdd  leaf
xmtwin1 c   a   vdd vdd  sg13_lv_pmos  w=2u  l=2u
xmtwin2 vdd a   c   vdd  sg13_lv_pmos  w=2u  l=2u
xinv    b   c   vdd vss  sg13g2_inv_1
xmlong  a   c   inner vdd  sg13_lv_pmos  w=2u  l=2u  $ inner net of its own
.ends top
"""


def names(tmp_path):
    (tmp_path / "top.sp").write_text(CELLS)
    return reduce_netlist.schematic_names(reduce_netlist.subcircuits(str(tmp_path)), "top")


def test_merged_device_takes_its_schematic_path(tmp_path):
    text, _, _, _ = reduce_netlist.reduce(lines(
        f"X7 a b c vdd sg13_lv_nmos {FINGER.replace('l=2u', 'l=0.5u')}",
        f"X8 c b a vdd sg13_lv_nmos {FINGER.replace('l=2u', 'l=500n')}",
        f"X9 a c inner vdd sg13_lv_pmos {FINGER}"), names(tmp_path))
    mos = [line.split()[0] for line in text if line[0] in "Xx"]
    assert mos == ["xlow_xmone", "xmlong"]


def test_devices_that_share_their_nets_keep_their_numbers(tmp_path):
    text, _, _, devices = reduce_netlist.reduce(lines(
        f"X3 c a vdd vdd sg13_lv_pmos {FINGER}"), names(tmp_path))
    assert devices == 1
    assert text[1].startswith("X3 ")


def test_other_length_or_nets_keep_their_numbers(tmp_path):
    text, _, _, _ = reduce_netlist.reduce(lines(
        f"X4 a b c vdd sg13_lv_nmos {FINGER}",
        f"X5 a b vdd vdd sg13_lv_nmos {FINGER.replace('l=2u', 'l=0.5u')}"), names(tmp_path))
    assert [line.split()[0] for line in text if line[0] in "Xx"] == ["X4", "X5"]
