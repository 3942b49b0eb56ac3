"""Figures of the oscillator testbench, read from osc.txt."""

import sys

from potq import MeasureError, measure, waves

COLUMNS = ("en", "io1", "io2", "idd", "xp")
RECORD = 4e-6


def last_microsecond(table, record):
    """(window mask, time, io1, io2) over the last 1 us of a record at least `record` long."""
    t = table["time"]
    if t[-1] < record - 1e-9:
        raise MeasureError(f"record ends at {1e6 * t[-1]:.4g} us, before {1e6 * record:g} us")
    window = measure.last_window(t)
    return window, t[window], table["io1"][window], table["io2"][window]


def figures(table):
    t = table["time"]
    window, tw, io1, io2 = last_microsecond(table, RECORD)
    if not measure.oscillates(tw, io1, io2):
        return {"oscillates": 0}
    return {
        "oscillates": 1,
        "freq_mhz": measure.freq_mhz(tw, io1),
        "io1_amp_ua": measure.amp_ua(tw, io1, io1),
        "io2_amp_ua": measure.amp_ua(tw, io1, io2),
        "amp_ratio": measure.amp_ratio(tw, io1, io2),
        "phase_err_deg": measure.phase_err_deg(tw, io1, io2),
        "thd_pct": measure.thd_pct(tw, io1),
        "settle_us": measure.settle_us(t, table["en"], table["io1"]),
        "idd_ma": measure.idd_ma(tw, table["idd"][window]),
        "xp_min_v": measure.xp_min_v(table["xp"][window]),
        "io1_dc_ua": measure.dc_ua(tw, io1, io1),
        "io2_dc_ua": measure.dc_ua(tw, io1, io2),
        "idd_off_ua": measure.idd_off_ua(t, table["en"], table["idd"]),
    }


def main():
    return waves.run_post("osc.txt", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
