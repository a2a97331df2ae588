"""Histogram files of the self-test: one line "code count" for every code 0 to 1023.

A '#' starts a comment, which may fill a line or end one, and blank lines are ignored.
Any other text is an error.
"""

import re

import numpy as np

from .estimator import CODES, HistogramError

LINE = re.compile(r"^\s*(\d+)\s+(\d+)\s*$")


class HistogramFileError(HistogramError):
    pass


def read_histogram(path):
    """Counts of codes 0 to 1023 from a histogram file, as an integer array."""
    counts = np.full(CODES, -1, dtype=np.int64)
    with open(path, encoding="ascii", errors="replace") as lines:
        for number, line in enumerate(lines, 1):
            text = line.split("#", 1)[0]
            if not text.strip():
                continue
            match = LINE.match(text)
            if not match:
                raise HistogramFileError("%s:%d: not a 'code count' line: %r" % (path, number, line.rstrip("\n")))
            code, count = int(match.group(1)), int(match.group(2))
            if code >= CODES:
                raise HistogramFileError("%s:%d: code %d is not a 10-bit code" % (path, number, code))
            if counts[code] >= 0:
                raise HistogramFileError("%s:%d: code %d appears twice" % (path, number, code))
            counts[code] = count
    missing = np.flatnonzero(counts < 0)
    if missing.size:
        raise HistogramFileError("%s: no line for code %d%s" % (
            path, missing[0], " and %d more" % (missing.size - 1) if missing.size > 1 else ""))
    return counts


def write_histogram(path, counts, comment=None):
    """Write counts of codes 0 to 1023 as a histogram file, with an optional comment on top."""
    counts = np.asarray(counts)
    if counts.shape != (CODES,) or np.any(counts < 0) or np.any(counts != np.round(counts)):
        raise HistogramError("a histogram holds %d whole, non-negative counts" % CODES)
    with open(path, "w", encoding="ascii") as out:
        for line in (comment or "").splitlines():
            out.write("# %s\n" % line)
        for code, count in enumerate(counts):
            out.write("%d %d\n" % (code, count))
