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


def close(value):
    """pytest.approx without its absolute tolerance of 1e-12, which hides any femtofarad."""
    return pytest.approx(value, rel=1e-5, abs=1e-24)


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
    assert float(merged["w"]) == close(4e-6)
    assert merged["ng"] == "2"
    # the second finger is turned, so its source area counts as drain
    assert float(merged["ad"]) == close(0.58e-12)
    assert float(merged["as"]) == close(0.58e-12)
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


DECK = """title
.subckt side vdd vg feedback  wci=31.6u
xci feedback vg cap_cmim w={wci} l={wci}  $ integrating capacitor
rboot vg vdd 3k
.ends side
* a comment line
xa vdd 0 ib
+ side wci=25u
iib ib 0 5u
.control
xnot a control line
.endc
.end
"""


def test_deck_lines_join_continuations_and_drop_control_and_parameters():
    top, found = reduce_netlist.deck_lines(DECK)
    assert found == {"side": (["vdd", "vg", "feedback"],
                              [["xci", "feedback", "vg", "cap_cmim", "w={wci}", "l={wci}"]])}
    assert top == [["title"], ["xa", "vdd", "0", "ib", "side", "wci=25u"],
                   ["iib", "ib", "0", "5u"], [".end"]]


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


#---- wire capacitors -----------------------------------------------------------
PORTS = ["a", "b", "c", "vdd", "vss"]


def capacitors(text, merged=True):
    """Capacitance of each unordered net pair, each pair once if merged."""
    found = {}
    for line in text:
        parsed = reduce_netlist.capacitor(line)
        if parsed:
            pair = tuple(sorted(parsed[:2]))
            assert not (merged and pair in found), f"two capacitors on {pair}"
            found[pair] = found.get(pair, 0.0) + parsed[2]
    return found


def net_totals(caps):
    totals = {}
    for (first, second), value in caps.items():
        totals[first] = totals.get(first, 0.0) + value
        totals[second] = totals.get(second, 0.0) + value
    return totals


def cell(*body):
    return [".subckt cell a b c vdd vss\n"] + [line + "\n" for line in body] + [".ends cell\n"]


def test_small_coupling_moves_to_vss_at_both_ends():
    text, counts = reduce_netlist.reduce_capacitors(cell(
        f"X1 a b c vdd sg13_lv_pmos {FINGER}",
        "Cw0 a b 0.05f",
        "Cw1 a vss 1f",
        "Cw2 b c 0.3f"), PORTS, 0.1e-15)
    caps = capacitors(text)
    assert ("a", "b") not in caps
    assert caps[("a", "vss")] == close(1.05e-15)
    assert caps[("b", "vss")] == close(0.05e-15)
    assert caps[("b", "c")] == close(0.3e-15)
    assert counts["lumped"] == close(0.05e-15)
    assert counts["coupling"] == close(0.35e-15)


def test_coupling_above_floor_and_rail_capacitors_stay():
    text, _ = reduce_netlist.reduce_capacitors(cell(
        "Cw0 a b 0.12f",
        "Cw1 a vdd 0.01f",
        "Cw2 vdd vss 0.02f",
        "Cw3 b c 2f"), PORTS, 0.1e-15)
    assert capacitors(text) == close({("a", "b"): 0.12e-15, ("a", "vdd"): 0.01e-15,
                                              ("vdd", "vss"): 0.02e-15, ("b", "c"): 2e-15})


def test_couplings_on_capacitor_plates_stay():
    text, counts = reduce_netlist.reduce_capacitors(cell(
        "X1 a b cap_cmim w=9u l=9u",
        f"X2 c b inner vdd sg13_lv_pmos {FINGER}",
        "Cw0 a c 0.05f",
        "Cw1 b inner 0.02f",
        "Cw2 c inner 0.03f"), PORTS, 0.1e-15)
    caps = capacitors(text)
    assert caps[("a", "c")] == close(0.05e-15)
    assert caps[("b", "inner")] == close(0.02e-15)
    assert ("c", "inner") not in caps
    assert counts["lumped"] == close(0.03e-15)


def test_every_net_keeps_its_total_capacitance():
    body = ["Cw0 a b 0.04f", "Cw1 a c 0.09f", "Cw2 b c 0.5f", "Cw3 c vss 3f",
            "Cw4 a vdd 0.07f", "Cw5 b vss 0.2f", "Cw6 a c 0.02f"]
    before = net_totals(capacitors(cell(*body), merged=False))
    text, _ = reduce_netlist.reduce_capacitors(cell(*body), PORTS, 0.1e-15)
    after = net_totals(capacitors(text))
    for net in ("a", "b", "c"):
        assert after[net] == close(before[net])
    # the vss end gains what was lumped, the vdd end is untouched
    assert after["vdd"] == close(before["vdd"])
    # parallel pieces are summed before the floor is applied
    assert capacitors(text)[("a", "c")] == close(0.11e-15)
    assert ("a", "b") not in capacitors(text)


def test_parallel_capacitors_merge_and_shorted_ones_go():
    text, counts = reduce_netlist.reduce_capacitors(cell(
        "Cw0 a b 0.3f",
        "Cw1 b a 0.4f",
        "Cw2 c c 5f"), PORTS, 0.1e-15)
    assert capacitors(text) == close({("a", "b"): 0.7e-15})
    assert (counts["before"], counts["after"]) == (3, 1)


def test_floating_net_folds_into_its_neighbours():
    text, counts = reduce_netlist.reduce_capacitors(cell(
        f"X1 a b c vdd sg13_lv_pmos {FINGER}",
        "Cw0 float a 1f",
        "Cw1 float b 2f",
        "Cw2 float vss 3f",
        "Rfloat0 float 0 1e15"), PORTS, 0.0)
    caps = capacitors(text)
    assert counts["floating"] == 1
    assert not any("float" in line.split()[1:3] for line in text if line[0] in "CR")
    # two capacitors in series through the floating net
    assert caps[("a", "b")] == close(1e-15 * 2e-15 / 6e-15)
    assert caps[("a", "vss")] == close(1e-15 * 3e-15 / 6e-15)
    assert caps[("b", "vss")] == close(2e-15 * 3e-15 / 6e-15)


def test_nets_on_a_device_a_port_or_a_real_resistor_never_fold():
    text, counts = reduce_netlist.reduce_capacitors(cell(
        f"X1 a b inner vdd sg13_lv_pmos {FINGER}",
        "R1 wire c 100",
        "Cw0 inner vss 1f",
        "Cw1 wire vss 1f",
        "Cw2 c vss 1f"), PORTS, 0.1e-15)
    assert counts["floating"] == 0
    assert len(capacitors(text)) == 3


def test_capacitors_stay_inside_the_subcircuit():
    text, _ = reduce_netlist.reduce_capacitors(cell(
        "Cw0 a b 0.05f",
        f"X1 a b c vdd sg13_lv_pmos {FINGER}"), PORTS, 0.1e-15)
    assert text[0].startswith(".subckt") and text[-1].startswith(".ends")
    assert len(capacitors(text[1:-1])) == 2


def test_floor_from_the_command_line(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text("".join(cell(
        f"X1 a b c vdd sg13_lv_pmos {FINGER}",
        "Cw0 a b 0.3f",
        "Cw1 a vss 1f")))
    script = os.path.join(ROOT, "tools", "reduce_netlist.py")
    for floor, expected in (("0.1f", 2), ("0.5f", 2), ("0", 2)):
        target = tmp_path / f"out_{floor}.spice"
        subprocess.run([sys.executable, script, str(source), str(target), "--floor", floor], check=True,
                       capture_output=True)
        caps = capacitors(target.read_text().splitlines(True))
        assert len(caps) == expected
        assert (("a", "b") in caps) == (floor != "0.5f")
