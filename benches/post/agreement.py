#------------------------------------------------------------------------------
# agreement.py  -  model against transistors, one step ahead
#------------------------------------------------------------------------------
import numpy as np

from wavedata import BenchError, column, crossings

FULL_SCALE = 0.6            # V, differential peak


#---- transistor states ---------------------------------------------------------
def states(data, first_bit, count):
    """Integrator outputs at the end of each p2 and the bit decided just after it,
    for the count cycles whose bits are read at the clock falls from first_bit on.

    Each row is (v1, v2, bit): v1 and v2 are the differential outputs as p2 falls,
    and bit is the decision that the next p2 integrates."""
    moment = column(data, "time")
    half = column(data, "vdd") / 2
    ends = crossings(moment, column(data, "p2") - half, 0.0, rising=False)
    falls = crossings(moment, column(data, "clk") - half, 0.0, rising=False)
    falls = falls[falls > first_bit - 1e-9][:count]
    if len(falls) < count:
        raise BenchError(f"only {len(falls)} clock falls for {count} states")
    rows = []
    for fall in falls:
        before = ends[ends < fall]
        if not len(before) or fall - before[-1] > 1e-6:
            raise BenchError(f"no end of p2 in the cycle before {fall * 1e6:.3f} us")
        end = before[-1]
        bit = np.interp(fall, moment, column(data, "bs")) > np.interp(fall, moment, half)
        rows.append((float(np.interp(end, moment, column(data, "o1"))),
                     float(np.interp(end, moment, column(data, "o2"))), int(bit)))
    return np.array(rows)


def write_states(path, rows, note):
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        for v1, v2, bit in rows:
            handle.write(f"{v1:.9e} {v2:.9e} {int(bit)}\n")


def read_states(path):
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                if line.startswith("#") or not line.strip():
                    continue
                fields = line.split()
                if len(fields) != 3 or fields[2] not in ("0", "1"):
                    raise BenchError(f"{path}:{number}: expected v1, v2 and a bit")
                try:
                    rows.append((float(fields[0]), float(fields[1]), int(fields[2])))
                except ValueError:
                    raise BenchError(f"{path}:{number}: not a number")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    if len(rows) < 3:
        raise BenchError(f"{path}: fewer than three states")
    return np.array(rows)


def read_predictions(path, count):
    """The model's outputs after each state but the last, one line each."""
    try:
        values = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read model predictions {path}: {error}")
    if values.shape != (count - 1, 2) or not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: {values.shape[0]} predictions of two outputs, "
                         f"{count - 1} expected")
    return values


#---- step error ----------------------------------------------------------------
def step_errors(rows, predictions):
    """RMS difference between the model's outputs one step ahead and the
    transistors' own, for each integrator, in % of the differential full scale."""
    measured = rows[1:, :2]
    if predictions.shape != measured.shape:
        raise BenchError("predictions and states differ in length")
    error = (predictions - measured) / FULL_SCALE * 100
    return tuple(float(np.sqrt(np.mean(error[:, k] ** 2))) for k in (0, 1))
