"""Pick the assist trim code from a tester sweep.

The tester holds the loop off (test mode), forces vout half a step above
the target threshold, steps trim through every code and reads flag once per
code. A higher code lowers the threshold, so flag reads 1 for the low codes
and 0 from the crossing on. The chosen code is the first one that reads 0:
its threshold lies within one step below the forced level, so within half a
step of the target.
"""

import csv
from dataclasses import dataclass

import numpy as np

CODES = 32
HEADER = ["code", "vout_v", "flag"]
FORCED_SPREAD_V = 1e-4


class TrimError(ValueError):
    pass


@dataclass
class Sweep:
    code: np.ndarray
    vout_v: np.ndarray
    flag: np.ndarray


def _parse_row(number, row):
    if len(row) != len(HEADER):
        raise TrimError(f"line {number}: expected {len(HEADER)} fields "
                        f"({','.join(HEADER)}), found {len(row)}")
    try:
        code = int(row[0])
        vout = float(row[1])
        flag = int(row[2])
    except ValueError:
        raise TrimError(f"line {number}: not a number in {','.join(row)!r}") from None
    if not np.isfinite(vout):
        raise TrimError(f"line {number}: vout_v is not finite")
    if flag not in (0, 1):
        raise TrimError(f"line {number}: flag must be 0 or 1, found {flag}")
    return code, vout, flag


def read_sweep(path):
    rows = []
    header_seen = False
    with open(path, newline="") as handle:
        text = handle.read()
    if text and not text.endswith("\n"):
        raise TrimError(f"{path}: the last line has no line end, the file is truncated")
    for number, row in enumerate(csv.reader(text.splitlines()), start=1):
        if not row or row[0].startswith("#"):
            continue
        row = [field.strip() for field in row]
        if not header_seen:
            if row != HEADER:
                raise TrimError(f"line {number}: expected the header {','.join(HEADER)}")
            header_seen = True
            continue
        rows.append(_parse_row(number, row))
    if not header_seen:
        raise TrimError(f"{path}: no header line, the file is empty or not a sweep")
    if not rows:
        raise TrimError(f"{path}: the sweep has no rows")
    code, vout, flag = (np.array(column) for column in zip(*rows))
    return Sweep(code=code, vout_v=vout, flag=flag)


def _check_codes(sweep):
    codes = list(sweep.code)
    if codes != sorted(codes) or len(set(codes)) != len(codes):
        raise TrimError("codes are not in rising order, once each")
    missing = sorted(set(range(CODES)) - set(codes))
    extra = sorted(set(codes) - set(range(CODES)))
    if extra:
        raise TrimError(f"codes outside 0 to {CODES - 1}: {extra}")
    if missing and missing[-1] == CODES - 1 and missing == list(range(missing[0], CODES)):
        raise TrimError(f"codes {missing[0]} to {CODES - 1} are missing, the sweep is truncated")
    if missing:
        raise TrimError(f"code {missing[0]} is missing from the sweep")


def choose_code(sweep):
    _check_codes(sweep)
    spread = float(np.ptp(sweep.vout_v))
    if spread > FORCED_SPREAD_V:
        raise TrimError(f"vout was not held during the sweep (spread {spread * 1e3:.3f} mV)")

    falls = np.flatnonzero(np.diff(sweep.flag) < 0)
    rises = np.flatnonzero(np.diff(sweep.flag) > 0)
    if rises.size:
        raise TrimError(f"flag rises again at code {int(sweep.code[rises[0] + 1])}, "
                        "the sweep is not monotonic")
    if not sweep.flag.any():
        raise TrimError("flag never reads 1: the threshold is below the forced level at every code")
    if sweep.flag.all():
        raise TrimError("flag never reads 0: the threshold is above the forced level at every code")
    return int(sweep.code[falls[0] + 1])
