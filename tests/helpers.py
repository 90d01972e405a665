# Reading the test cases

from pathlib import Path

import numpy

CASES = Path(__file__).resolve().parent / "cases"


def read_case(name):
    """Columns of a case file, time in seconds, and its header lines."""
    path = CASES / name
    header = [line[1:].strip() for line in path.read_text().splitlines() if line.startswith("#")]
    data = numpy.loadtxt(path, comments="#", ndmin=2)
    return data[:, 0] * 1e-12, data[:, 1:], header
