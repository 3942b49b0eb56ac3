# POTQ long runs

These runs are too long for CI and are made by hand from the make targets. Each section gives the
command, the netlists it ran on and its figures, misses included. They ran with the core extracted from
its layout and the levels above it (bias, bfilt, agc, rtrim) as schematics, as in the IP's sign-off.
make phase ran on the netlists of the commit that records it. make trim and make crossings ran on the
netlists before the io2 tails' neutralization became an NMOS and the NMOS flip mirror grew (POTQ design
notes, Phase error over the corners), and make mc on earlier netlists still. None of the three was
rerun after those changes. The same targets had run before on the core's schematic, before the
bias-line filter, and on the extracted core before the agc's threshold change (POTQ design notes,
Amplitude over temperature and supply), and the last paragraph of each section says where those runs
differed.

## Phase at fast

`make phase` runs `signoff sim long/phase.toml osc --corner fast`, whose phase_fast_samples row judges
the phase error of 48 fixed-seed mismatch samples at fast, and summarises them with
`python -m potq.montecarlo`. Fast is the corner whose nominal phase error sat furthest from zero. The
first eight samples are the draws of the signed-off rows at fast. The draws follow the device order of
the extracted core, so they differ between the three netlists below.

| netlists | nominal | mean | sigma | least | greatest | over 2 deg | ratio, least | io1, least and greatest |
|---|---|---|---|---|---|---|---|---|
| CNI as a cmim (before) | +0.81 | +0.74 | 0.58 | -0.52 | +1.70 | none of 47 | 0.936 (sample 28) | 80.8, 123.5 uA |
| MNI, flip mirror as before | +0.37 | +0.23 | 0.79 | -0.94 | +2.21 | samples 6 and 46 | 0.953 | 61.0, 122.5 uA |
| MNI and the larger flip mirror (as built) | +0.40 | +0.45 | 0.57 | -0.59 | +1.89 | none of 48 | 0.9499 (sample 42) | 46.0 (sample 26), 121.8 uA |

The phase figures are in degrees. On the netlists before the change, sample 26 was refused (io1's
envelope moved by -1.46 % across the last microsecond), so that row has 47 values. That run did not
reach 2 deg, but the change of the io2 tails' neutralization alone moved the draws, and two of them
then read +2.08 and +2.21 deg. As built, every one of the 48 samples holds the phase row, with +1.89 deg
at worst (sample 3, one of the signed-off draws).

The same runs print the other figures of each sample. Over the 48 draws as built, the ratio reads
0.9499 at sample 42, just under the 0.95 of the ratio row (the eight signed-off draws reach 0.9505), and
sample 26 regulates io1 at 46.0 uA. The draws of the blocks ahead of the core (bias, agc, rtrim, bfilt)
do not move with the core, and sample 26 also read 61.0 uA on the second netlists and was refused on
the first, which points at the draws of those blocks. Both are listed in signoff/pending
(phase_run_ratio, and amp_samples).

## Monte Carlo at tt

`make mc` runs `signoff sim signoff/potq.toml osc --corner tt --samples 100` (100 fixed-seed mismatch
samples) and summarises them with `python -m potq.montecarlo`. The figures below are from the netlists
before the agc's threshold change (POTQ design notes, Amplitude over temperature and supply) and before
the agc devices that empty the ready delay. make mc has not been rerun since, and the draws of the present
netlists differ. Every one of the 100 samples oscillates and gives its figures.

| figure | samples | mean | sigma | least | greatest |
|---|---|---|---|---|---|
| phase_err_deg | 100 | -0.076 | 0.493 | -1.534 | 1.128 |
| amp_ratio | 100 | 0.9902 | 0.0126 | 0.959 | 1.023 |
| io1_amp_ua | 100 | 102.3 | 6.9 | 84.4 | 119.6 |
| freq_mhz | 100 | 20.02 | 0.223 | 19.54 | 20.61 |
| idd_ma | 100 | 1.369 | 0.035 | 1.281 | 1.447 |

The phase sigma (0.49 deg) and the ratio sigma (1.3 %) are under the 0.6 deg and 1.5 % that the mirror
sizes were chosen for, and every sample meets the phase, ratio and amp_samples rows. Sample 23 comes
closest to a limit, with 119.6 uA of io1 against 120 uA. The samples settle within 0.51 to 1.69 us. The
target exits with an error because the nominal run misses thd at tt (2.37 %). The worst supply current
is 1.447 mA, under the 1.6 mA of the idd row. On the core's schematic sample 23 had read 120.8 uA, over
the amp_samples row, and the phase mean was -0.58 deg.

## Trim codes 0 and 31

`make trim` runs the osc testbench at slow, cold and fast with `--at code=0` and `--at code=31`.

| corner | code | result | freq_mhz | io1_amp_ua | settle_us | amp_ratio | phase_err_deg | thd_pct |
|---|---|---|---|---|---|---|---|---|
| slow | 0 | does not oscillate | | | | | | |
| slow | 31 | settles | 13.61 | 94.2 | 0.95 | 1.041 | -0.11 | 2.63 |
| cold | 0 | refused: io1 envelope moves +6.5 % across the last us | | | | | | |
| cold | 31 | settles | 13.85 | 94.6 | 0.76 | 1.010 | +0.60 | 5.48 |
| fast | 0 | refused: io1 envelope moves +6.0 % across the last us | | | | | | |
| fast | 31 | settles | 19.40 | 100.4 | 0.52 | 0.969 | +1.76 | 4.08 |

Code 31 starts and settles at every corner. Code 0 does not: the OTA's gm runs into its ceiling before
the critical gm of code 0 (POTQ design notes, Trim code and the preset). This is listed in signoff/pending
(trim_code0). At cold and fast the envelope of code 0 is still growing at the end of the record. On the
core's schematic the picture was the same, with code 0 refused at cold and fast by +95.5 % and +18.4 %,
and before the agc's threshold change by -40.9 % and -7.8 %.

## Crossing corners

`make crossings` runs the bias, cdu and osc testbenches at the corners of long/crossings.toml, where the
passives are set against the MOS corner or the supply against the temperature.

| corner | bias start_us | rin_p, rin_n (ohm) | pm_p, pm_n (deg) | osc |
|---|---|---|---|---|
| ss, 125 C, 1.08 V, low rppd and cmim | 0.031 | 93.9, 92.6 | 55.5, 60.9 | does not oscillate |
| ss, -40 C, 1.08 V, low rppd and cmim | 0.015 | 55.7, 55.4 | 54.2, 58.4 | 24.07 MHz, 97.2 uA, settle 1.88 us, ratio 0.988, phase +1.03 deg, THD 2.11 % |
| ff, 125 C, 1.08 V, low rppd and cmim | 0.024 | 92.5, 91.7 | 55.7, 57.9 | does not oscillate |
| ff, -40 C, 1.32 V, high rppd and cmim | 0.008 | 50.0, 49.4 | 53.5, 51.2 | 17.30 MHz, 104.9 uA, settle 0.76 us, ratio 0.995, phase -0.45 deg, THD 2.90 % |
| ff, 125 C, 1.32 V, low rppd and cmim | 0.016 | 84.9, 84.4 | 54.8, 54.1 | 23.40 MHz, 105.6 uA, settle 0.91 us, ratio 0.970, phase -0.46 deg, THD 3.98 %, idd 1.688 mA, io2 DC -10.03 uA |

The bias and cdu rows hold at every crossing corner. The IP does not oscillate at 125 C and 1.08 V with
low rppd, at ss or ff. Low rppd gives R about 18 % under the slow corner's high rppd, which raises the
critical gm by about a fifth, and at 125 C and 1.08 V the OTA is already near its gm ceiling, which is
the same shortfall as trim code 0 at slow. This is listed in signoff/pending (crossings_hot). At ff,
125 C, 1.32 V with low passives the amp row holds, but the IP draws 1.688 mA, over the 1.6 mA of the idd
row (which the specification sets at tt), and io2 carries -10.03 uA of DC, over the 10 uA of the own
io2_dc row. This is listed too (crossings_hot_high_vdd). The corners that oscillate miss thd as the
signed-off corners do. Before the threshold followers and the threshold current of the agc changed
(POTQ design notes, Amplitude over temperature and supply), io1 read 126.7 uA at ff, 125 C, 1.32 V, and
the oscillation at ss, -40 C with low passives settled in 2.01 us, over the 2 us of the settle row.
