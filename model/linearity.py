# Converter linearity from output codes

import pathlib
from dataclasses import dataclass

import numpy as np


class CodeFileError(ValueError):
    pass


@dataclass
class Histogram:
    hits: np.ndarray
    dnl: np.ndarray
    largest: float
    smallest: float
    largest_code: int
    smallest_code: int
    missing: list


def read_codes(path, bits=8):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CodeFileError(f"no code file {path}")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        try:
            code = int(text)
        except ValueError:
            raise CodeFileError(f"{path}:{number}: not an integer code: {text!r}") from None
        if not 0 <= code < 2 ** bits:
            raise CodeFileError(f"{path}:{number}: code {code} outside 0 to {2 ** bits - 1}")
        codes.append(code)
    if not codes:
        raise CodeFileError(f"{path} holds no codes")
    return np.array(codes, dtype=int)


def ramp_dnl(codes, bits=8):
    top = 2 ** bits - 1
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError("no codes")
    hits = np.bincount(codes, minlength=top + 1)
    if hits.size > top + 1:
        raise ValueError(f"codes above {top}")

    # Leave out the end codes, which collect the overdrive of the ramp
    inner = hits[1:top].astype(float)
    if inner.sum() == 0:
        raise ValueError("the ramp reached no code between the end codes")
    dnl = inner / inner.mean() - 1.0

    # Report the extremes with the code of each
    high = int(np.argmax(dnl))
    low = int(np.argmin(dnl))
    missing = [code for code in range(1, top) if hits[code] == 0]
    return Histogram(hits=hits, dnl=dnl, largest=float(dnl[high]), smallest=float(dnl[low]),
                     largest_code=high + 1, smallest_code=low + 1, missing=missing)


def dnl_at(histogram, code):
    return float(histogram.dnl[code - 1])


def sndr_db(samples, cycles):
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 4:
        raise ValueError("too few samples for an SNDR")
    if not 0 < cycles < count / 2:
        raise ValueError(f"signal bin {cycles} outside 1 to {count // 2 - 1}")

    # Take the power of every bin of an unwindowed transform
    power = np.abs(np.fft.fft(samples)) ** 2

    # Signal is the bin at the cycle count and its mirror, DC is dropped, the rest is noise and distortion
    signal = power[cycles] + power[count - cycles]
    noise = power.sum() - power[0] - signal
    if noise <= 0:
        raise ValueError("no noise or distortion in the record")
    return float(10.0 * np.log10(signal / noise))
