# POTQ long runs

These runs are too long for CI and are made by hand from the make targets, on the netlists of the commit
that records them. Each section gives the command and its figures, misses included. They ran on the
schematic, with the core's cells as netlisted by xschem.

## Monte Carlo at tt

`make mc` runs `signoff sim signoff/potq.toml osc --corner tt --samples 100` (100 fixed-seed mismatch
samples) and summarises them with `python -m potq.montecarlo`. Every one of the 100 samples oscillates and
gives its figures.

| figure | samples | mean | sigma | least | greatest |
|---|---|---|---|---|---|
| phase_err_deg | 100 | -0.577 | 0.483 | -1.706 | 0.743 |
| amp_ratio | 100 | 0.9939 | 0.0123 | 0.965 | 1.028 |
| io1_amp_ua | 100 | 102.3 | 7.0 | 86.2 | 120.8 |
| freq_mhz | 100 | 20.33 | 0.239 | 19.76 | 20.88 |
| idd_ma | 100 | 1.357 | 0.036 | 1.263 | 1.468 |

The phase sigma (0.48 deg) and the ratio sigma (1.2 %) are under the 0.6 deg and 1.5 % that the mirror
sizes were chosen for, and every sample meets the phase and ratio rows. One sample (23) reads 120.8 uA of
io1, over the 120 uA of the own amp_samples row, and the target exits with an error for it and for the
rows that the nominal run misses at tt (thd, sat_margin, tail_ripple). The worst supply current is 1.468
mA, under the 1.6 mA of the idd row.

## Trim codes 0 and 31

`make trim` runs the osc testbench at slow, cold and fast with `--at code=0` and `--at code=31`.

| corner | code | result | freq_mhz | io1_amp_ua | settle_us | amp_ratio | thd_pct |
|---|---|---|---|---|---|---|---|
| slow | 0 | does not oscillate | | | | | |
| slow | 31 | settles | 13.92 | 99.6 | 0.48 | 1.042 | 2.79 |
| cold | 0 | refused: io1 envelope moves +95.5 % across the last us | | | | | |
| cold | 31 | settles | 14.16 | 87.4 | 0.95 | 1.008 | 4.98 |
| fast | 0 | refused: io1 envelope moves +18.4 % across the last us | | | | | |
| fast | 31 | settles | 19.81 | 104.2 | 0.47 | 0.973 | 4.41 |

Code 31 starts and settles at every corner. Code 0 does not: the OTA's gm runs into its ceiling before
the critical gm of code 0 (POTQ design notes, Trim code and the preset). This is listed in signoff/pending
(trim_code0).

## Crossing corners

`make crossings` runs the bias, cdu and osc testbenches at the corners of long/crossings.toml, where the
passives are set against the MOS corner or the supply against the temperature.

| corner | bias start_us | rin_p, rin_n (ohm) | pm_p, pm_n (deg) | osc |
|---|---|---|---|---|
| ss, 125 C, 1.08 V, low rppd and cmim | 0.031 | 97.0, 88.3 | 53.5, 56.9 | does not oscillate |
| ss, -40 C, 1.08 V, low rppd and cmim | 0.015 | 60.7, 55.0 | 48.5, 54.1 | 24.56 MHz, 94.2 uA, settle 1.84 us, ratio 0.995, phase +0.59 deg, THD 1.85 % |
| ff, 125 C, 1.08 V, low rppd and cmim | 0.024 | 94.8, 88.1 | 53.3, 55.4 | does not oscillate |
| ff, -40 C, 1.32 V, high rppd and cmim | 0.008 | 53.8, 49.1 | 46.2, 50.0 | 17.62 MHz, 102.9 uA, settle 0.65 us, ratio 0.999, phase -0.96 deg, THD 2.70 % |

The bias and cdu rows hold at every crossing corner. rin_p first read 101.9 ohm at ss, 125 C with low
passives, which a longer RBK mended before this run (POTQ design notes, Input resistance at the crossing
corners). The IP does not oscillate at 125 C and 1.08 V with low rppd, at ss or ff. Low rppd gives R about
18 % under the slow corner's high rppd, which raises the critical gm by about a fifth, and at 125 C and
1.08 V the OTA is already near its gm ceiling,
which is the same shortfall as trim code 0 at slow. This is listed in signoff/pending (crossings_hot).
The corners that oscillate miss thd, sat_margin and tail_ripple as the signed-off corners do.
