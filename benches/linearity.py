import math
import re
from pathlib import Path

import numpy as np

BITS = 10

INTEGER = re.compile(r"[+-]?\d+")


class LinearityError(Exception):
    pass


def read_codes(path, count=None, bits=BITS):
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise LinearityError(f"{path} is empty")

    codes = np.empty(len(lines), dtype=np.int64)
    for number, line in enumerate(lines):
        text = line.strip()
        if not INTEGER.fullmatch(text):
            raise LinearityError(f"{path} line {number + 1} is not one integer: '{line}'")
        codes[number] = int(text)

    check_range(codes, bits, str(path))
    if count is not None and len(codes) != count:
        raise LinearityError(f"{path} holds {len(codes)} codes, expected {count}")
    return codes


def check_range(codes, bits, where):
    outside = (codes < 0) | (codes > 2**bits - 1)
    if np.any(outside):
        raise LinearityError(f"{where} has code {codes[np.argmax(outside)]} outside 0..{2**bits - 1}")


def as_codes(codes, bits, where="record"):
    array = np.asarray(codes)
    if array.ndim != 1 or array.size == 0:
        raise LinearityError(f"{where} is not a non-empty list of codes")
    if not np.issubdtype(array.dtype, np.integer):
        if not np.issubdtype(array.dtype, np.floating) or np.any(array != np.round(array)):
            raise LinearityError(f"{where} holds values that are not integer codes")
    array = array.astype(np.int64)
    check_range(array, bits, where)
    return array


def worst(values):
    """Signed value of largest magnitude, NaN ignored."""
    return float(values[np.nanargmax(np.abs(values))])


def code_density(codes, bits=BITS, min_hits=16):
    if bits < 2:
        raise LinearityError(f"{bits} bits leave no inner code")
    codes = as_codes(codes, bits, "ramp record")
    size = 2**bits
    hits = np.bincount(codes, minlength=size)

    # both end codes reach past the range, so an end without hits means the ramp stopped inside it
    if hits[0] == 0:
        raise LinearityError("code 0 has no hit, so the ramp did not overdrive the low end")
    if hits[size - 1] == 0:
        raise LinearityError(f"code {size - 1} has no hit, so the ramp did not overdrive the high end")

    inner = hits[1 : size - 1]
    hits_mean = float(inner.mean())
    if hits_mean < min_hits:
        raise LinearityError(f"inner codes average {hits_mean:.2f} hits, below {min_hits}")

    # DNL_k = h_k / mean(h_1 .. h_N-2) - 1
    dnl = np.full(size, np.nan)
    dnl[1 : size - 1] = inner / hits_mean - 1

    # T_k = sum of h_j for j < k, k = 1 .. N-1
    transition_codes = np.arange(1, size)
    transitions_hits = np.cumsum(hits)[: size - 1].astype(float)

    # endpoint line through T_1 and T_N-1, whose LSB is (T_N-1 - T_1) / (N - 2) = mean(h_1 .. h_N-2)
    # INL_k = (T_k - T_1) / LSB - (k - 1)
    lsb = (transitions_hits[-1] - transitions_hits[0]) / (size - 2)
    transitions = 1 + (transitions_hits - transitions_hits[0]) / lsb
    inl = transitions - transition_codes

    return {
        "missing_codes": int(np.count_nonzero(inner == 0)),
        "missing": np.flatnonzero(hits == 0),
        "hits": hits,
        "hits_mean": hits_mean,
        "hits_min": int(inner.min()),
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": worst(dnl),
        "inl_lsb": worst(inl),
        "transition_codes": transition_codes,
        "transitions": transitions,
        "transitions_hits": transitions_hits,
    }


def spectrum(codes, cycles, bits=BITS):
    codes = as_codes(codes, bits, "sine record")
    length = len(codes)
    if length < 8 or length & (length - 1):
        raise LinearityError(f"sine record holds {length} codes, not a power of two of at least 8")
    if isinstance(cycles, float) and cycles.is_integer():
        cycles = int(cycles)
    if not isinstance(cycles, (int, np.integer)) or isinstance(cycles, bool):
        raise LinearityError(f"cycles {cycles} is not an integer")
    cycles = int(cycles)
    if not 0 < cycles < length // 2:
        raise LinearityError(f"cycles {cycles} is not between 0 and {length // 2}")
    if math.gcd(cycles, length) != 1:
        raise LinearityError(f"cycles {cycles} is not coprime with the record length {length}")

    # one-sided power of each bin, so that a sine of amplitude A reads A^2 / 2 in its bin
    transform = np.fft.rfft(codes.astype(float))
    power = 2 * np.abs(transform) ** 2 / length**2
    power[0] /= 2
    power[-1] /= 2

    # the coherent record needs no window, and its signal lies in one bin
    largest = 1 + int(np.argmax(power[1:]))
    if largest != cycles:
        raise LinearityError(f"largest bin is {largest}, not the signal's bin {cycles}")
    signal = power[cycles]
    others = np.delete(power[1:], cycles - 1)
    noise = float(others.sum())
    if noise == 0:
        raise LinearityError("sine record carries no noise or distortion at all")

    full_scale = (2 ** (bits - 1)) ** 2 / 2
    sndr = 10 * math.log10(signal / noise)
    floor = np.finfo(float).tiny
    return {
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
        "sfdr_db": 10 * math.log10(signal / max(float(others.max()), floor)),
        "signal_dbfs": 10 * math.log10(signal / full_scale),
        "signal_bin": cycles,
        "frequency": np.arange(1, length // 2 + 1) / length,
        "spectrum_dbfs": 10 * np.log10(np.maximum(power[1:], floor) / full_scale),
    }
