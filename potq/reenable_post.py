"""Figures of the re-enable testbench, read from reenable.txt."""

import sys

from potq import MeasureError, measure, waves
from potq.osc_post import last_microsecond

COLUMNS = ("en", "io1", "io2")
RECORD = 7.4e-6
EDGES = 2


def figures(table):
    t, en = table["time"], table["en"]
    _, tw, io1, io2 = last_microsecond(table, RECORD)
    edges = measure.en_edges(t, en)
    if len(edges) != EDGES:
        raise MeasureError(f"en rises {len(edges)} times, the testbench raises it {EDGES} times")

    if not measure.oscillates(tw, io1, io2):
        return {"oscillates": 0}
    return {
        "oscillates": 1,
        "settle_us": measure.settle_us(t, en, table["io1"], edge=-1),
        "io1_amp_ua": measure.amp_ua(tw, io1, io1),
        "freq_mhz": measure.freq_mhz(tw, io1),
    }


def main():
    return waves.run_post("reenable.txt", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
