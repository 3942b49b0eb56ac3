"""Figures of the bias start-up testbench, read from bias.txt."""

import sys

from potq import measure, waves

COLUMNS = ("vdd", "en", "ibias")


def figures(table):
    return {"start_us": measure.start_us(table["time"], table["vdd"], table["en"], table["ibias"])}


def main():
    return waves.run_post("bias.txt", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
