"""Mean, sigma and worst of the osc figures over the mismatch samples of one run.

Usage: python3 -m potq.montecarlo build/signoff/potq.sim.osc/spec/osc [CORNER]
"""

import math
import pathlib
import re
import sys

import numpy as np

from potq import MeasureError

# worst is the sample farthest from the centre, or the largest where the centre is None
CENTRES = {
    "phase_err_deg": 0.0,
    "amp_ratio": 1.0,
    "io1_amp_ua": 100.0,
    "freq_mhz": 20.0,
    "idd_ma": None,
}
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def read_figures(path):
    """{name: value} of one post.log; every line must be a figure."""
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}: line {number} is not a figure: {line.strip()[:80]!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: line {number} has no number: {line.strip()[:80]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number} is not finite")
        figures[match.group(1)] = value
    return figures


def collect(folder, corner="tt"):
    """(figures of each sample that oscillates, {sample: reason} of those without figures)."""
    folder = pathlib.Path(folder)
    samples = sorted(folder.glob(f"{corner}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not samples:
        raise MeasureError(f"no {corner} sample folders in {folder}")
    found, missing = {}, {}
    for sample in samples:
        log = sample / "post.log"
        if not log.exists():
            missing[sample.name] = "no post.log"
            continue
        try:
            figures = read_figures(log)
        except MeasureError as error:
            missing[sample.name] = str(error).split(": ", 1)[-1]
            continue
        if figures.get("oscillates") != 1:
            missing[sample.name] = "does not oscillate"
            continue
        found[sample.name] = figures
    return found, missing


def summary(found):
    """{figure: (count, mean, sigma, least, greatest, worst)} over the samples with figures."""
    rows = {}
    for name, centre in CENTRES.items():
        values = np.array([figures[name] for figures in found.values() if name in figures])
        if len(values) == 0:
            raise MeasureError(f"no sample has {name}")
        if centre is None:
            worst = float(np.max(values))
        else:
            worst = float(values[np.argmax(np.abs(values - centre))])
        sigma = float(np.std(values, ddof=1)) if len(values) > 1 else 0.0
        rows[name] = (len(values), float(np.mean(values)), sigma, float(np.min(values)),
                      float(np.max(values)), worst)
    return rows


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    corner = argv[2] if len(argv) == 3 else "tt"
    try:
        found, missing = collect(argv[1], corner)
        rows = summary(found)
    except MeasureError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    total = len(found) + len(missing)
    print(f"{len(found)} of {total} samples at {corner} oscillate with figures")
    print("| figure | samples | mean | sigma | least | greatest | worst |")
    print("|---|---|---|---|---|---|---|")
    for name, (count, mean, sigma, least, greatest, worst) in rows.items():
        print(f"| {name} | {count} | {mean:.4g} | {sigma:.3g} | {least:.4g} | {greatest:.4g} | {worst:.4g} |")
    for sample, reason in missing.items():
        print(f"{sample}: no figures, {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
