#------------------------------------------------------------------------------
# reduce_netlist.py  -  merge the fingers of an extracted netlist
#------------------------------------------------------------------------------
# Magic extracts each finger of a multi-finger MOS as a device of its own, and
# a PSP instance costs the same to evaluate whatever its ng. Fingers that share
# their nets (drain and source either way round), model and length are written
# back as one device with the summed width and junction areas and ng set to the
# count, which is how the schematic states them. A dummy with all four
# terminals on one net carries nothing and is dropped. Every other line is
# copied as it is.
#
# LVS leaves every net of the extraction with its schematic name (x1/n as
# x1_n), so a merged device whose model, length and nets equal those of exactly
# one MOS of the flattened schematic takes that device's path as its name
# (xint2/xota/xmtail as xint2_xota_xmtail), as nets are named. The
# benches then read bias currents by name. Devices inside kit cells, and any
# whose nets two schematic devices share, keep Magic's numbers.
#
# The wire capacitors are reduced last (see the section below), because the
# solver's factor time follows their count.
#
#   python3 tools/reduce_netlist.py build/extracted/integ1.spice build/extracted/integ1_sim.spice [cells] [--floor 0.1f]
import glob
import os
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED     = ("w", "ad", "as", "pd", "ps")
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
GROUND     = "vss"
RAILS      = ("vss", "vdd")
FLOOR      = 0.1e-15
HOLD_DOWN  = 1e12


class NetlistError(Exception):
    pass


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not found:
        raise NetlistError(f"can't read the value {text}")
    return float(found.group(1)) * SCALE[found.group(2)]


def device(line):
    """(name, nets, model, params) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unexpected word {word} in {words[0]}")
        key, value = word.split("=", 1)
        params[key] = value
    for key in SUMMED + ("l",):
        if key not in params:
            raise NetlistError(f"{words[0]} has no {key}")
    return words[0], words[1:5], words[5], params


def merge_key(nets, model, params):
    drain, gate, source, bulk = nets
    ends = tuple(sorted((drain, source)))
    return (model, "%.4g" % number(params["l"]), gate, bulk) + ends


def oriented(params, nets, first):
    """Junction terms of a finger as seen from the first finger of its group."""
    if nets[0] == first[0]:
        return params
    turned = dict(params)
    turned["ad"], turned["as"] = params["as"], params["ad"]
    turned["pd"], turned["ps"] = params["ps"], params["pd"]
    return turned


#==============================================================================
# Schematic names
#==============================================================================
def deck_lines(text):
    """The words of each top-level line of a deck, and each subcircuit's ports
    and instance lines: name -> (ports, instance lines). Continuations are
    joined, and comments, parameters of .subckt lines and .control blocks
    dropped."""
    top, found, current, control = [], {}, None, False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head in (".control", ".endc"):
            control = head == ".control"
        elif control:
            continue
        elif head == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current is None:
            top.append(words)
        elif head.startswith("x"):
            found[current][1].append(words)
    return top, found


def subcircuits(folder):
    """Every subcircuit of the cell files: name -> (ports, instance lines)."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "*.sp"))):
        with open(path) as handle:
            found.update(deck_lines(handle.read())[1])
    return found


def schematic_devices(cells, top, prefix="", nets=None):
    """(path, nets, model, l) of every MOS under top, nets flattened as x1_n."""
    ports, body = cells[top]
    nets = nets or {port: port for port in ports}
    local = lambda net: nets.get(net, prefix + net)
    devices = []
    for words in body:
        terms = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = terms[-1]
        if model in MOS_MODELS:
            devices.append((prefix + words[0], [local(net) for net in terms[:4]],
                            model, params.get("l")))
        elif model in cells:
            inner = dict(zip(cells[model][0], [local(net) for net in terms[:-1]]))
            devices += schematic_devices(cells, model, prefix + words[0] + "_", inner)
    return devices


def schematic_names(cells, top):
    """Merge key -> schematic path, for keys that one schematic MOS alone holds."""
    names, taken = {}, set()
    for path, nets, model, l in schematic_devices(cells, top):
        key = merge_key(nets, model, {"l": l})
        if key in names:
            taken.add(key)
        names[key] = path
    return {key: path for key, path in names.items() if key not in taken}


#==============================================================================
# Capacitor reduction
#==============================================================================
# Magic writes one capacitor for every pair of nets that see each other, most
# of them under a femtofarad. Three steps keep each net's own capacitance and
# drop many of the elements.
#
# A floating net (no device, no port, only the extraction's hold-down resistor) is
# removed by the star-mesh transform: each pair of its neighbours i and j gets
# Ci Cj / sum(C) in series, which is exact for a net that holds no charge.
# Parallel capacitors are summed, and one with both ends on a net is dropped.
# A coupling below the floor between two nets that are not rails is replaced by
# the same value to vss at each end, so each net keeps its total capacitance
# and only the charge that one net kicks into the other is lost. Couplings on
# the plates of a MIM capacitor always stay, because there they add to a
# capacitor ratio: the couplings under 0.1 fF on integ1's plates moved its held
# step by 0.08% of the step once lumped.
def capacitor(line):
    """(a, b, value) of a two-terminal capacitor line, or None for any other line."""
    words = line.split()
    if len(words) < 4 or not words[0].upper().startswith("C") or "=" in words[3]:
        return None
    return words[1], words[2], number(words[3])


def element(line):
    """(nets, model) of a device or resistor line; the model of a hold-down resistor is None."""
    words = line.split("$")[0].split()
    if not words or words[0][0] in "*.+":
        return [], ""
    kind = words[0][0].upper()
    if kind == "R":
        hold = "0" in words[1:3] and len(words) > 3 and number(words[3]) >= HOLD_DOWN
        return words[1:3], None if hold else "r"
    if kind == "X":
        terms = [word for word in words[1:] if "=" not in word]
        return terms[:-1], terms[-1]
    return words[1:3], kind


def add(caps, a, b, value):
    if a == b:
        return
    pair = tuple(sorted((a, b)))
    caps[pair] = caps.get(pair, 0.0) + value


def fold_floating(caps, floating):
    for net in floating:
        around = {}
        for pair in [pair for pair in caps if net in pair]:
            other = pair[1] if pair[0] == net else pair[0]
            around[other] = caps.pop(pair)
        total = sum(around.values())
        if total <= 0:
            continue
        neighbours = sorted(around)
        for index, first in enumerate(neighbours):
            for second in neighbours[index + 1:]:
                add(caps, first, second, around[first] * around[second] / total)


def lump_couplings(caps, floor, plates=()):
    lumped = 0.0
    for pair in [pair for pair, value in caps.items() if value < floor]:
        if set(pair) & (set(RAILS) | set(plates)):
            continue
        value = caps.pop(pair)
        add(caps, pair[0], GROUND, value)
        add(caps, pair[1], GROUND, value)
        lumped += value
    return lumped


def reduce_capacitors(lines, ports, floor=FLOOR):
    caps, kept, used, holds, plates, first = {}, [], set(ports), {}, set(), None
    for line in lines:
        found = capacitor(line)
        if found:
            add(caps, *found)
            if first is None:
                first = len(kept)
            continue
        nets, model = element(line)
        if model is None:
            holds[[net for net in nets if net != "0"][0]] = len(kept)
        else:
            used.update(nets)
        if model and model.startswith("cap_"):
            plates.update(nets)
        kept.append(line)
    before = sum(1 for line in lines if capacitor(line))
    if first is None:
        return kept, {"before": 0, "after": 0, "floating": 0, "lumped": 0.0, "coupling": 0.0}

    floating = sorted(net for net in {net for pair in caps for net in pair} if net not in used)
    fold_floating(caps, floating)
    coupling = sum(value for pair, value in caps.items()
                   if pair[0] not in RAILS and pair[1] not in RAILS)
    lumped = lump_couplings(caps, floor, plates)

    dropped = {holds[net] for net in floating if net in holds}
    written = [f"Cw{index} {a} {b} {value:.6g}\n" for index, ((a, b), value) in enumerate(caps.items())]
    text = [line for index, line in enumerate(kept[:first]) if index not in dropped] + written
    text += [line for index, line in enumerate(kept[first:], first) if index not in dropped]
    return text, {"before": before, "after": len(written), "floating": len(floating),
                  "lumped": lumped, "coupling": coupling}


#==============================================================================
# Finger merge
#==============================================================================
def reduce(lines, names=None):
    out, groups, order, dropped = [], {}, [], 0
    for line in lines:
        found = device(line)
        if found is None:
            out.append(("line", line))
            continue
        name, nets, model, params = found
        if len(set(nets)) == 1:
            dropped += 1
            continue
        key = merge_key(nets, model, params)
        if key not in groups:
            groups[key] = []
            out.append(("group", key))
        groups[key].append((name, nets, params))
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        members = groups[item]
        name, nets, params = members[0]
        named = (names or {}).get(item)
        if named:
            name = named
        merged = dict(params)
        for key in SUMMED:
            merged[key] = "%.6g" % sum(number(oriented(p, n, nets)[key]) for _, n, p in members)
        fingers = sum(int(p.get("ng", "1")) for _, _, p in members)
        merged["ng"] = str(fingers)
        words = [name] + nets + [item[0]] + [f"{k}={v}" for k, v in merged.items()]
        text.append(" ".join(words) + "\n")
    return text, dropped, sum(len(m) for m in groups.values()), len(groups)


def main():
    arguments = sys.argv[1:]
    floor = FLOOR
    if "--floor" in arguments:
        at = arguments.index("--floor")
        try:
            floor = number(arguments[at + 1])
        except (IndexError, NetlistError):
            raise SystemExit("--floor takes a capacitance such as 0.1f")
        del arguments[at:at + 2]
    if len(arguments) not in (2, 3):
        raise SystemExit("usage: reduce_netlist.py EXTRACTED OUTPUT [CELLS] [--floor FARADS]")
    source, target = arguments[:2]
    with open(source) as handle:
        lines = handle.readlines()
    tops = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if not tops:
        raise SystemExit(f"{source}: no .subckt")
    names = None
    if len(arguments) == 3:
        cells = subcircuits(arguments[2])
        if tops[0][1] not in cells:
            raise SystemExit(f"{source}: no subcircuit {tops[0][1]} under {arguments[2]}")
        names = schematic_names(cells, tops[0][1])
    try:
        text, dropped, fingers, devices = reduce(lines, names)
        text, counts = reduce_capacitors(text, tops[0][2:], floor)
    except NetlistError as error:
        raise SystemExit(f"{source}: {error}")
    with open(target, "w") as handle:
        handle.write(f"* {target}: written by tools/reduce_netlist.py from {source}\n")
        handle.writelines(text)
    named = sum(1 for line in text if re.match(r"x", line))
    print(f"{fingers} MOS fingers into {devices} devices, {named} of them named from "
          f"the schematic, {dropped} shorted dummies dropped")
    print(f"{counts['before']} capacitors into {counts['after']}, {counts['floating']} floating "
          f"nets folded into their neighbours, {counts['lumped'] * 1e15:.1f} of "
          f"{counts['coupling'] * 1e15:.1f} fF of coupling below {floor * 1e15:g} fF lumped to {GROUND}")


if __name__ == "__main__":
    main()
