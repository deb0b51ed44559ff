"""Ramp bench at 1 MS/s with the fast pin high, over the staircase of the 100 kS/s ramp."""

import sys

from . import bench_ramp, converter

# judged conversions of one ngspice run, each run 22 us long
SEGMENT = 16
FIGURES = bench_ramp.FIGURES + ["held_error_lsb"]


def main():
    bench_ramp.run("ramp_fast", converter.FAST, SEGMENT, FIGURES)


if __name__ == "__main__":
    sys.exit(main())
