#------------------------------------------------------------------------------
# wavedata.py  -  waveform files and windowed measures for bench scripts
#------------------------------------------------------------------------------
import os
import sys

import numpy as np


class BenchError(Exception):
    pass


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise BenchError(f"missing waveform file {path}")
    return path


#---- ngspice wrdata, one scale column and a header of names ------------------
def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise BenchError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number")
    if len(header) < 2 or len(rows) < 2:
        raise BenchError(f"{path}: no waveform data")
    data = np.array(rows)
    table = {name.lower(): data[:, column] for column, name in enumerate(header)}
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise BenchError(f"{path}: time is not monotonic")
    table["time"] = time
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise BenchError(f"waveform {name} is missing")


#---- ngspice binary raw file -------------------------------------------------
def read_raw(path):
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: not a binary raw file")
    names = []
    count = points = None
    in_variables = False
    for line in blob[:marker].decode("latin-1").splitlines():
        if line.startswith("Flags:") and "complex" in line:
            raise BenchError(f"{path}: complex data")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise BenchError(f"{path}: garbled header")
    values = np.frombuffer(blob, dtype="<f8", offset=marker + 8)
    if values.size < count * points:
        raise BenchError(f"{path}: {values.size} values, header promises {count * points}")
    values = values[:count * points].reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


#---- edges and windows -------------------------------------------------------
def crossings(time, signal, level, rising=True):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def window_mean(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"window {start:.3e} to {stop:.3e} s is outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    area = np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2
    return area / (stop - start)


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def main_guard(function):
    try:
        function()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
