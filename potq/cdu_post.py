"""Figures of the differencing-unit AC testbench, read from cdu.txt."""

import sys

from potq import MeasureError, measure, waves

COLUMNS = ("zp", "zn", "tp", "tn", "zio1", "zio2", "zz")


def figures(table):
    f = table["frequency"]
    for name in COLUMNS:
        if table[name].dtype.kind != "c":
            raise MeasureError(f"{name} is written as one column, a complex vector needs two")
    return {
        "rin_p_ohm": measure.rin_ohm(f, table["zp"]),
        "rin_n_ohm": measure.rin_ohm(f, table["zn"]),
        "pm_p_deg": measure.pm_deg(f, table["tp"], "tp"),
        "pm_n_deg": measure.pm_deg(f, table["tn"], "tn"),
        "lag_io1_deg": measure.lag_deg(f, table["zio1"], name="zio1"),
        "lag_io2_deg": measure.lag_deg(f, table["zio2"]),
        "rz_kohm": measure.rz_kohm(f, table["zz"]),
    }


def main():
    return waves.run_post("cdu.txt", COLUMNS, figures, scale="frequency")


if __name__ == "__main__":
    sys.exit(main())
