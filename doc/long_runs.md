# POTQ long runs

These runs are too long for CI and are made outside it from the make targets. Each section gives the
command, the netlists it ran on and its figures, misses included. They ran with the core extracted from
its layout and the levels above it (bias, bfilt, agc, rtrim) as schematics, as in the IP's sign-off, on
the netlists of the commit that records them, with the testbenches' iref source of 10 uA from 10 MOhm
and 0.2 pF at the pin. Each ran the target's commands directly, with `-j` or `--out` added so that the
runs could share the machine.

## Phase at fast

`make phase` runs `signoff sim long/phase.toml osc --corner fast`, whose phase_fast_samples row judges
the phase error of 48 fixed-seed mismatch samples at fast, and summarises them with
`python -m potq.montecarlo`. Fast is the corner whose nominal phase error sat furthest from zero. The
first eight samples are the draws of the signed-off rows at fast. The draws follow the device order of
the extracted core, so they differ between the three netlists below. The first two rows ran on earlier
netlists, with no capacitance at the iref pin.

| netlists | nominal | mean | sigma | least | greatest | over 2 deg | ratio, least | io1, least and greatest |
|---|---|---|---|---|---|---|---|---|
| CNI as a cmim (before) | +0.81 | +0.74 | 0.58 | -0.52 | +1.70 | none of 47 | 0.936 (sample 28) | 80.8, 123.5 uA |
| MNI, flip mirror as before | +0.37 | +0.23 | 0.79 | -0.94 | +2.21 | samples 6 and 46 | 0.953 | 61.0, 122.5 uA |
| MNI and the larger flip mirror (as built) | +0.40 | +0.45 | 0.57 | -0.59 | +1.89 | none of 48 | 0.9499 (sample 42) | 46.1 (sample 26), 121.7 uA |

The phase figures are in degrees. On the netlists before the change, sample 26 was refused (io1's
envelope moved by -1.46 % across the last microsecond), so that row has 47 values. That run did not
reach 2 deg, but the change of the io2 tails' neutralization alone moved the draws, and two of them
then read +2.08 and +2.21 deg. As built, every one of the 48 samples holds the phase row, with +1.89 deg
at worst (sample 3, one of the signed-off draws). The 48 samples settle within 0.49 to 1.33 us
(sample 26).

The same runs print the other figures of each sample. Over the 48 draws as built, the ratio reads
0.9499 at sample 42, just under the 0.95 of the ratio row (the eight signed-off draws reach 0.9505), and
sample 26 regulates io1 at 46.1 uA. Its seed, run in scratch copies of the cold and tt sample decks,
reads 45.9 uA at cold and 57.3 uA at tt. The cause lies in the agc's threshold ladder (POTQ design notes,
Amplitude over mismatch). Both are listed in signoff/pending (phase_run_ratio, and amp_samples).

## Monte Carlo at tt

`make mc` runs `signoff sim signoff/potq.toml osc --corner tt --samples 100` (100 fixed-seed mismatch
samples) and summarises them with `python -m potq.montecarlo`. Every one of the 100 samples oscillates
and gives its figures.

| figure | samples | mean | sigma | least | greatest |
|---|---|---|---|---|---|
| phase_err_deg | 100 | -0.034 | 0.452 | -0.959 | 1.152 |
| amp_ratio | 100 | 0.9945 | 0.0124 | 0.966 | 1.019 |
| io1_amp_ua | 100 | 98.3 | 8.2 | 57.3 | 115.3 |
| freq_mhz | 100 | 19.77 | 0.185 | 19.35 | 20.29 |
| idd_ma | 100 | 1.382 | 0.035 | 1.313 | 1.472 |

Every sample meets the phase and ratio rows, and the worst supply current, 1.472 mA, is under the 1.6 mA
of the idd row. One sample misses the amp_samples row: sample 26 regulates io1 at 57.3 uA, the seed of
the draw that reads 46.1 uA at fast (Phase at fast, above); the next lowest is 82.4 uA (sample 28), and
the highest 115.3 uA (sample 65). Without sample 26 the amplitude's sigma is 7.1 uA. The samples settle
within 0.47 to 1.50 us (sample 97). The target exits with an error because the nominal run misses thd at
tt (2.31 %) and sample 26 misses amp_samples.

## Trim codes 0 and 31

`make trim` runs the osc testbench at slow, cold and fast with `--at code=0` and `--at code=31`.

| corner | code | result | freq_mhz | io1_amp_ua | settle_us | amp_ratio | phase_err_deg | thd_pct |
|---|---|---|---|---|---|---|---|---|
| slow | 0 | does not oscillate | | | | | | |
| slow | 31 | settles | 13.49 | 94.1 | 0.97 | 1.048 | +0.17 | 2.54 |
| cold | 0 | refused: io1 envelope moves +26.1 % across the last us | | | | | | |
| cold | 31 | settles | 13.74 | 93.7 | 0.78 | 1.007 | +0.98 | 5.29 |
| fast | 0 | refused: io1 envelope moves +18.0 % across the last us | | | | | | |
| fast | 31 | settles | 19.28 | 99.9 | 0.50 | 0.978 | +1.45 | 4.01 |

Code 31 starts and settles at every corner. Code 0 does not: the OTA's gm runs into its ceiling before
the critical gm of code 0 (POTQ design notes, Trim code and the preset). At slow the oscillation that the
release of hold starts dies out within 0.9 us. At cold and fast code 0 oscillates, but its envelope
swings (between about 22 and 149 uA at cold, 89 and 134 uA at fast) and has not settled at the end of
the 4 us record. The same deck at tt with code 0 (`signoff sim signoff/potq.toml osc --corner tt
--samples 0 --at code=0`) dies out by 2.2 us. This is listed in signoff/pending (trim_code0).

## Crossing corners

`make crossings` runs the bias, cdu and osc testbenches at the corners of long/crossings.toml, where the
passives are set against the MOS corner or the supply against the temperature.

| corner | bias start_us | rin_p, rin_n (ohm) | pm_p, pm_n (deg) | osc |
|---|---|---|---|---|
| ss, 125 C, 1.08 V, low rppd and cmim | 0.031 | 93.9, 92.7 | 55.4, 60.9 | does not oscillate |
| ss, -40 C, 1.08 V, low rppd and cmim | 0.015 | 55.7, 55.5 | 54.2, 58.5 | refused: io1 envelope moves -1.76 % across the last us; the first start dies out |
| ff, 125 C, 1.08 V, low rppd and cmim | 0.024 | 92.6, 91.8 | 55.7, 57.9 | does not oscillate |
| ff, -40 C, 1.32 V, high rppd and cmim | 0.008 | 50.0, 49.5 | 53.5, 51.2 | 17.15 MHz, 104.0 uA, settle 0.76 us, ratio 0.990, phase -0.02 deg, THD 2.92 % |
| ff, 125 C, 1.32 V, low rppd and cmim | 0.016 | 84.9, 84.5 | 54.8, 54.1 | 23.16 MHz, 106.1 uA, settle 1.26 us, ratio 0.994, phase -1.28 deg, THD 3.86 %, idd 1.730 mA, io2 DC -10.33 uA |

The bias and cdu rows hold at every crossing corner. The IP does not oscillate at 125 C and 1.08 V with
low rppd, at ss or ff. Low rppd gives R about 18 % under the slow corner's high rppd, which raises the
critical gm by about a fifth, and at 125 C and 1.08 V the OTA is already near its gm ceiling, which is
the same shortfall as trim code 0 at slow. This is listed in signoff/pending (crossings_hot).

At ss, -40 C, 1.08 V with low passives the oscillation starts at hold's release, near 75 uA, and dies
out by 0.9 us: the agc integrator's preset (0.39 V at the release) gives a gm under the critical gm of
the low R. The integrator then climbs at about 0.12 V/us, and the oscillation starts again near 2 us,
overshoots to about 236 uA and has not settled by the end of the 4 us record. With no capacitance at the
iref pin the same deck reads a preset of 0.43 V, dies out as well and starts again sooner, and settles in
1.92 us (a scratch copy of the run). This is listed in signoff/pending (crossings_cold_low_rc).

At ff, 125 C, 1.32 V with low passives the amp row holds, but the IP draws 1.730 mA, over the 1.6 mA of
the idd row (which the specification sets at tt), and io2 carries -10.33 uA of DC, over the 10 uA of the
own io2_dc row. This is listed too (crossings_hot_high_vdd). The corners that oscillate miss thd as the
signed-off corners do.
