#------------------------------------------------------------------------------
# stress.py  -  worst terminal voltage of every MOS under xdut
#------------------------------------------------------------------------------
import os
import re

import numpy as np

from wavedata import BenchError, main_guard, print_figure, read_raw, run_file

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
TOP        = "xdut"


#---- netlist reading ---------------------------------------------------------
def logical_lines(path, seen):
    path = os.path.realpath(path)
    if path in seen:
        return
    seen.add(path)
    folder = os.path.dirname(path)
    pending = None
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if not line or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if pending is None:
                    raise BenchError(f"{path}: continuation without a line")
                pending += " " + line[1:]
                continue
            if pending is not None:
                yield from expand(pending, folder, seen)
            pending = line
    if pending is not None:
        yield from expand(pending, folder, seen)


def expand(line, folder, seen):
    words = line.split()
    if words[0].lower() == ".include":
        name = words[1].strip("'\"")
        for base in (folder, os.getcwd()):
            candidate = os.path.join(base, name)
            if os.path.isfile(candidate):
                yield from logical_lines(candidate, seen)
                return
        raise BenchError(f"include {name} not found")
    yield line


def parse(path):
    subcircuits, top = {}, []
    current = None
    in_control = False
    for line in logical_lines(path, set()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            nodes = [word.lower() for word in re.sub(r"\s*=\s*", "=", line).split()[1:]
                     if "=" not in word]
            instance = (keyword, nodes[:-1], nodes[-1])
            (subcircuits[current][1] if current else top).append(instance)
    return subcircuits, top


def flatten(subcircuits, name, path, mapping, devices):
    ports, instances = subcircuits[name]
    for instance, nodes, model in instances:
        if model in MOS_MODELS:
            devices.append((f"{path}.{instance}", model,
                            [mapping.get(node, f"{path}.{node}") for node in nodes]))
        elif model in subcircuits:
            child_ports = subcircuits[model][0]
            if len(child_ports) != len(nodes):
                raise BenchError(f"{path}.{instance}: {len(nodes)} nodes for {model}")
            child = {port: mapping.get(node, f"{path}.{node}")
                     for port, node in zip(child_ports, nodes)}
            flatten(subcircuits, model, f"{path}.{instance}", child, devices)


def mos_devices(deck):
    subcircuits, top = parse(deck)
    for instance, nodes, model in top:
        if instance == TOP:
            if model not in subcircuits:
                raise BenchError(f"subcircuit {model} not found")
            mapping = dict(zip(subcircuits[model][0], nodes))
            devices = []
            flatten(subcircuits, model, TOP, mapping, devices)
            if not devices:
                raise BenchError("no MOS under the device under test")
            return devices
    raise BenchError(f"no instance {TOP} in {deck}")


#---- stress ------------------------------------------------------------------
def voltage(vectors, node):
    if node in ("0", "gnd"):
        return 0.0
    for name in (f"v({node})", node):
        if name in vectors:
            return vectors[name]
    raise BenchError(f"node {node} is not in the raw file")


def worst_stress(devices, vectors):
    worst = (-np.inf, None, None, None)
    time = vectors.get("time")
    for name, model, (drain, gate, source, _) in devices:
        vd, vg, vs = (voltage(vectors, node) for node in (drain, gate, source))
        for label, difference in (("gate-source", vg - vs), ("gate-drain", vg - vd),
                                  ("drain-source", vd - vs)):
            magnitude = np.abs(np.broadcast_to(difference, time.shape))
            index = int(np.argmax(magnitude))
            if magnitude[index] > worst[0]:
                worst = (magnitude[index], name, label, time[index])
    return worst


def main():
    vectors = read_raw(run_file("stress.raw"))
    if "time" not in vectors:
        raise BenchError("raw file has no time vector")
    devices = mos_devices(run_file("run.sp"))
    supply = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if supply is None:
        raise BenchError("SIGNOFF_VDD is not set")
    largest, device, label, when = worst_stress(devices, vectors)
    print(f"worst: {device} {label} {largest:.4f} V at {when * 1e6:.3f} us, "
          f"{len(devices)} MOS checked")
    print_figure("margin_mv", (supply - largest) * 1e3)


if __name__ == "__main__":
    main_guard(main)
