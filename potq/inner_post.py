"""Figures of the inner testbench, read from inner.txt."""

import sys

from potq import measure, waves

COLUMNS = ("io1", "itail")


def figures(table):
    window = measure.last_window(table["time"])
    tw = table["time"][window]
    return {"tail_ripple_pct": measure.ripple_pct(tw, table["io1"][window], table["itail"][window])}


def main():
    return waves.run_post("inner.txt", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
