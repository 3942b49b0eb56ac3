"""Figures of the amplitude-loop testbench, read from agc.txt."""

import sys

from potq import measure, waves

COLUMNS = ("io1", "iref")


def figures(table):
    t, io1, iref = table["time"], table["io1"], table["iref"]
    return {
        "overshoot_pct": measure.overshoot_pct(t, io1, iref),
        "agc_step_pct": measure.agc_step_pct(t, io1, iref),
    }


def main():
    return waves.run_post("agc.txt", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
