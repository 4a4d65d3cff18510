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
#   python3 tools/reduce_netlist.py build/extracted/integ1.spice build/extracted/integ1_sim.spice [cells]
import glob
import os
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED     = ("w", "ad", "as", "pd", "ps")
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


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
def subcircuits(folder):
    """Every subcircuit of the cell files: name -> (ports, instance lines)."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "*.sp"))):
        current = None
        with open(path) as handle:
            text = re.sub(r"\n\+", " ", handle.read())
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                found[current] = (words[2:], [])
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                found[current][1].append(words)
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
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: reduce_netlist.py EXTRACTED OUTPUT [CELLS]")
    with open(sys.argv[1]) as handle:
        lines = handle.readlines()
    tops = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
    if not tops:
        raise SystemExit(f"{sys.argv[1]}: no .subckt")
    names = None
    if len(sys.argv) == 4:
        cells = subcircuits(sys.argv[3])
        if tops[0] not in cells:
            raise SystemExit(f"{sys.argv[1]}: no subcircuit {tops[0]} under {sys.argv[3]}")
        names = schematic_names(cells, tops[0])
    try:
        text, dropped, fingers, devices = reduce(lines, names)
    except NetlistError as error:
        raise SystemExit(f"{sys.argv[1]}: {error}")
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* {sys.argv[2]}: written by tools/reduce_netlist.py from {sys.argv[1]}\n")
        handle.writelines(text)
    named = sum(1 for line in text if re.match(r"x", line))
    print(f"{fingers} MOS fingers into {devices} devices, {named} of them named from "
          f"the schematic, {dropped} shorted dummies dropped")


if __name__ == "__main__":
    main()
