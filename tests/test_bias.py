#------------------------------------------------------------------------------
# test_bias.py  -  opamp benches biased from the reference
#------------------------------------------------------------------------------
# The modulator feeds each opamp's ib from a sink of iref, whose current runs
# 5.4 to 8.9 uA over the corners, so every bench that measures an opamp takes
# its bias from an iref instance too. An ideal source there judges the opamp at
# a current that the product never has.
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import model                                         # noqa: E402
from reduce_netlist import deck_lines                # noqa: E402

OPAMPS = {"ota", "ota2"}
IB_PORT = 3                                          # vdd vss pd ib ...
REFERENCE_OUTPUTS = {3, 4}                           # vdd vss pd ib1 ib2 ...


class DeckError(Exception):
    pass


#---- deck reading ----------------------------------------------------------------
def instance(tokens):
    """Nodes and subcircuit of an x line."""
    words = [word for word in tokens[1:] if "=" not in word]
    if len(words) < 2:
        raise DeckError(f"instance {tokens[0]} names no nodes")
    return words[:-1], words[-1]


def opamp_bias_nets(lines, subcircuits, nets=None, depth=0):
    """The top-level net at the ib port of every opamp under these lines."""
    if depth > 10:
        raise DeckError("subcircuits nest too deep")
    found = []
    for tokens in lines:
        if not tokens[0].lower().startswith("x"):
            continue
        nodes, name = instance(tokens)
        nodes = [nets.get(node, node) if nets else node for node in nodes]
        if name in OPAMPS:
            if len(nodes) <= IB_PORT:
                raise DeckError(f"{tokens[0]} has too few nodes for {name}")
            found.append((tokens[0], nodes[IB_PORT]))
        elif name in subcircuits:
            ports, body = subcircuits[name]
            if len(ports) != len(nodes):
                raise DeckError(f"{tokens[0]} gives {len(nodes)} nodes to {name} of {len(ports)}")
            found += opamp_bias_nets(body, subcircuits, dict(zip(ports, nodes)), depth + 1)
    return found


def unbiased(text):
    """Opamps whose ib is not a sink of an iref instance at the top level, or
    whose ib net also carries an independent current source. Raises DeckError
    for a deck with no opamp."""
    top, subcircuits = deck_lines(text)
    opamps = opamp_bias_nets(top, subcircuits)
    if not opamps:
        raise DeckError("no opamp in the deck")
    sinks, sources = set(), set()
    for tokens in top:
        head = tokens[0].lower()
        if head.startswith("x"):
            nodes, name = instance(tokens)
            if name == "iref":
                sinks.update(nodes[index] for index in REFERENCE_OUTPUTS if index < len(nodes))
        elif head.startswith("i") and len(tokens) >= 3:
            sources.update(tokens[1:3])
    return [(name, net) for name, net in opamps
            if net not in sinks or net in sources or re.fullmatch(r"0|gnd|vss", net)]


def bench(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return handle.read()


DECKS = {
    "ota.sp": lambda: bench("ota.sp"),
    "loop.sp": lambda: bench("loop.sp"),
    "model opamp_ac": lambda: model.OPAMP_AC,
    "model opamp_step": lambda: model.OPAMP_STEP,
    "model opamp_dc": lambda: model.OPAMP_DC,
}


#---- the benches -----------------------------------------------------------------
@pytest.mark.parametrize("deck", sorted(DECKS))
def test_every_opamp_on_the_reference(deck):
    text = DECKS[deck]()
    assert unbiased(text) == []
    top, subcircuits = deck_lines(text)
    names = {net for _, net in opamp_bias_nets(top, subcircuits)}
    assert len(names) >= 2


#---- known slips -----------------------------------------------------------------
def test_ideal_source_fails():
    text = bench("loop.sp")
    assert "xrefc    vdd   0  0  ibc  ibd  icmc  ocmc  iref" in text
    slip = text.replace("xrefc    vdd   0  0  ibc  ibd  icmc  ocmc  iref",
                        "iibc     ibc   0  5u\niibd     ibd   0  5u")
    assert sorted(net for _, net in unbiased(slip)) == ["ibc", "ibd"]


def test_source_beside_the_reference_fails():
    text = bench("ota.sp")
    slip = text.replace(".control", "iextra   0  ibsecond  1u\n.control", 1)
    assert [net for _, net in unbiased(slip)] == ["ibsecond"]


def test_reference_output_swapped_for_its_divider_fails():
    slip = model.OPAMP_DC.replace("xref     vdd   0  0  ib1  ib2  refcm  refocm  iref",
                                  "xref     vdd   0  0  refcm  refocm  ib1  ib2  iref")
    assert slip != model.OPAMP_DC
    assert sorted(net for _, net in unbiased(slip)) == ["ib1", "ib2"]


def test_bias_lost_in_the_hierarchy_fails():
    text = """title
.subckt holder vdd vss bias
xdut vdd vss vss vss inp inn outp outn vocm 0 vdd vdd 0  ota
.ends holder
xref vdd 0 0 iba ibb cm ocm iref
xone vdd 0 iba holder
xtwo vdd 0 ibb holder
.end
"""
    assert [net for _, net in unbiased(text)] == ["0", "0"]


#---- bad input -------------------------------------------------------------------
def test_deck_with_no_opamp_fails():
    with pytest.raises(DeckError):
        unbiased("title\nxref vdd 0 0 iba ibb cm ocm iref\n.end\n")


def test_port_count_mismatch_fails():
    text = "title\n.subckt holder vdd vss bias\nxdut vdd vss vss bias a b c d e f g h i ota\n.ends holder\nxone vdd 0 holder\n.end\n"
    with pytest.raises(DeckError):
        unbiased(text)
