# Bridge trim arithmetic

import math
import pathlib
from dataclasses import dataclass

import numpy as np


class TrimError(ValueError):
    pass


@dataclass
class Linearity:
    dnl: np.ndarray
    largest: float
    smallest: float
    largest_code: int
    smallest_code: int
    worst: float


@dataclass
class Choice:
    code: int
    worst: np.ndarray
    margin: int
    linearity: Linearity


def check_weights(weights, name="weights"):
    try:
        array = np.asarray(weights, dtype=float)
    except (TypeError, ValueError):
        raise TrimError(f"{name} are not numbers") from None
    if array.size == 0:
        raise TrimError(f"no {name}")
    if not np.all(np.isfinite(array)):
        raise TrimError(f"{name} hold a value that is not finite")
    return array


def input_weight(bit_weights, sampling_weight, sampled):
    # The sampling unit and the first sampled plates, MSB first, take VIN
    bit_weights = check_weights(bit_weights, "bit weights")
    if not 0 < sampled <= bit_weights.shape[-1]:
        raise TrimError(f"{sampled} sampled plates out of {bit_weights.shape[-1]}")
    return bit_weights[..., :sampled].sum(axis=-1) + check_weights(sampling_weight, "sampling weights")


def levels(bit_weights):
    # DAC level of every code, the bit weights listed MSB first
    bit_weights = check_weights(bit_weights, "bit weights")
    if bit_weights.ndim != 1:
        raise TrimError("bit weights must be one list")
    bits = bit_weights.size
    codes = np.arange(2 ** bits)
    pattern = (codes[:, None] >> np.arange(bits - 1, -1, -1)) & 1
    return pattern @ bit_weights


def linearity(bit_weights, w_in):
    # Width of codes 1 to 2^N - 2 in LSB of the input weight, less one
    dac = levels(bit_weights)
    w_in = float(check_weights(w_in, "input weight"))
    if w_in == 0:
        raise TrimError("input weight is zero")
    count = dac.size
    dnl = (dac[2:] - dac[1:-1]) * count / w_in - 1.0
    high = int(np.argmax(dnl))
    low = int(np.argmin(dnl))
    return Linearity(dnl=dnl, largest=float(dnl[high]), smallest=float(dnl[low]),
                     largest_code=high + 1, smallest_code=low + 1, worst=float(np.max(np.abs(dnl))))


def choose(worst):
    # Least worst DNL; a tie goes to the code nearer the middle, then to the lower code
    worst = check_weights(worst, "worst DNL values")
    if worst.ndim != 1:
        raise TrimError("worst DNL values must be one list")
    count = worst.size
    middle = count // 2
    code = min(range(count), key=lambda index: (worst[index], abs(index - middle), index))
    return code, min(code, count - 1 - code)


def search(bit_weights, sampling_weights, sampled):
    # Weights of every trim code in rows, bit weights MSB first
    bit_weights = check_weights(bit_weights, "bit weights")
    sampling_weights = check_weights(sampling_weights, "sampling weights")
    if bit_weights.ndim != 2 or sampling_weights.shape != bit_weights.shape[:1]:
        raise TrimError(f"{bit_weights.shape} bit weights do not match {sampling_weights.shape} sampling weights")
    w_in = input_weight(bit_weights, sampling_weights, sampled)
    results = [linearity(row, total) for row, total in zip(bit_weights, w_in)]
    worst = np.array([result.worst for result in results])
    code, margin = choose(worst)
    return Choice(code=code, worst=worst, margin=margin, linearity=results[code])


def read_table(path, codes=None):
    # One row per trim code (code, bit weights MSB first, sampling weight), and # starts a comment
    path = pathlib.Path(path)
    if not path.is_file():
        raise TrimError(f"no trim table {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            code = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise TrimError(f"{path}:{number}: not a row of numbers: {text!r}") from None
        if code != len(rows):
            raise TrimError(f"{path}:{number}: trim code {code} where {len(rows)} was due")
        if rows and len(values) != len(rows[0]):
            raise TrimError(f"{path}:{number}: {len(values)} weights where {len(rows[0])} were due")
        if len(values) < 3 or not all(math.isfinite(value) for value in values):
            raise TrimError(f"{path}:{number}: weights missing or not finite")
        rows.append(values)
    if not rows:
        raise TrimError(f"{path} holds no trim codes")
    if codes is not None and len(rows) != codes:
        raise TrimError(f"{path} holds {len(rows)} trim codes, not {codes}")
    table = np.array(rows)
    return table[:, :-1], table[:, -1]


def write_table(path, bit_weights, sampling_weights, title):
    lines = [f"# {title}", "# code, bit weights MSB first, sampling weight, in volts at TOP per volt"]
    for code, (row, sampling) in enumerate(zip(bit_weights, sampling_weights)):
        lines.append(" ".join([str(code)] + [f"{value:.10g}" for value in row] + [f"{sampling:.10g}"]))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def ramp_boundary(codes, step, boundary):
    # DNL of the two codes either side of a boundary from a ramp of equal steps (in LSB) through them
    try:
        codes = [int(code) for code in codes]
    except (TypeError, ValueError):
        raise TrimError("ramp codes are not integers") from None
    if not step > 0:
        raise TrimError(f"ramp step {step} LSB is not positive")
    for earlier, later in zip(codes, codes[1:]):
        if later < earlier:
            raise TrimError(f"the ramp's codes fall from {earlier} to {later}")
    below, above = boundary - 1, boundary
    if not codes or codes[0] >= below or codes[-1] <= above:
        raise TrimError(f"the ramp does not pass over codes {below} and {above} from end to end")
    return [(code, codes.count(code) * step - 1.0) for code in (below, above)]
