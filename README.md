# POTQ

POTQ is a 20 MHz current-mode quadrature oscillator IP for IHP SG13G2, built from 1.2 V sg13_lv MOS, rppd
resistors and cap_cmim capacitors. It is the single-CDTA oscillator of "A Simple Current-Mode Quadrature
Oscillator Using Single CDTA" (Jaikla, Siripruchyanun, Bajer and Biolek, Sections 2 and 4), in which an
all-pass section drives a lossless integrator. Its two output currents io1 and io2 are 90 degrees apart
with equal amplitudes of 100 uA peak into 500 ohm, and an amplitude loop referenced to the host's iref
holds them there.

## Pins

| pin | use |
|---|---|
| vdd, vss | supply, 1.08 to 1.32 V |
| en | high runs the oscillator, low turns every current off |
| iref | 10 uA into the pin, from at least 10 MOhm, with at most 0.2 pF at the pin. It sets the amplitude. More capacitance at the pin delays the start |
| trim[4:0] | frequency trim on R. Code 16 (trim4 high, trim0 to trim3 low) is untrimmed, and every figure under Results is at code 16. The code is static: change it only while en is low. Code 0 is out of range: the oscillation dies out at tt and slow and does not settle at cold and fast |
| io1, io2 | output currents, 100 uA peak into 500 ohm to mid-rail, io2 lagging io1 by 90 degrees |

## Block diagram

```
             +--------------------------- C1 1.37 pF ----------------------------+
             |                                                                   |
             v p                                                                 | xp
   +--------------------+    z    +--------------------------------+             |
   | cdu                |---+---->| ota                            |-------------+
   | z = Ip - In        |   |     | xp pair and x4 io2 pair,       |--> io2      |
   | regulated-cascode  |   C2    | outputs from cascoded drains,  |             |
   | inputs p and n     |   |     | z hold switch                  |             |
   +--------------------+  vss    +--------------------------------+             |
      ^ n     | dn, gnf, vcp, vcn          ^ vtail          ^ hold               |
      |       v                            |                |                    |
      |   +--------------------+        +--+----------------+------+             |
      |   | zcopy              |------->| agc                      |             |
      |   | io1: four z copies | rep1,  | peak and valley detector,|             |
      |   | two half replicas  | rep2   | PI filter, fast attack,  |             |
      |   +--------------------+        | trimmed preset, hold     |             |
      |             |                   +--------------------------+             |
      |             v io1                      ^ en, ready, trim                 |
      |                                                                          |
      |              +---------------------------------+                         |
      +--------------| rtrim  R = 5 kOhm at code 16    |-------------------------+
                     +---------------------------------+
                                     ^ trim[4:0]

   en, iref --> bias (constant-gm core on rppd, iref receiver, start-up, ready)
           --> nref, pref (from iref), ready
   nref, pref --> bfilt (400 kOhm on each line, bypassed through start-up) --> core

   potq_core: cdu, zcopy, ota, C1 (xp to p) and C2 (z to vss, 2.05 pF)
   potq:      potq_core, bias, bfilt, agc, rtrim and estimated loads on the top-level wires
```

The OTA current leaving xp reaches the p input through C1 and the n input through R, so the differencing
unit's z current is the all-pass response to it. That current charges C2, and the OTA turns the z voltage
back into current, which closes the loop. io1 is four copies of the z current, and io2 comes from a second
pair four times the xp pair, so it carries four times the OTA current and lags io1 by 90 degrees.

Every bias of the signal path comes from iref through the nref and pref lines of the bias cell (10 uA
units, NMOS 2 um and PMOS 4 um at L 1 um). The constant-gm core serves only the start-up and ready. While
en is low every bias line sits at a rail. The core takes both lines through bfilt, 400 kOhm of rppd each
with the core's own gates as the capacitor (about 240 ns), so a step of iref moves the core's DC levels
slowly against the loop and does not kick the oscillation. A transmission gate shorts each resistor
while hold is high and for about 0.7 us after, so the start-up sees the lines directly. The agc takes
the unfiltered lines.

### CDU and z copies

p and n are regulated cascodes. Each input device (MCP, MCN, 16 um at L 0.13 um in weak inversion) carries
42 uA from an nref sink and is driven by a folded-cascode amplifier with a PMOS input pair, which holds
the input near 0.25 V (vri). The amplifiers run on 60 uA tails, split 40/20 towards the input, with
5 pF on each tail node. A series RC on each input (0.8 kOhm and 1 pF on p, 1.5 kOhm and 1 pF on n) damps
the cascode loop above its corner, which keeps the loop's margin on the drawn core. The n input also sinks
the 70 uA of xp DC that R carries (MSX).

The input currents go to low-voltage cascode PMOS masters (12 um at L 0.25 um, 3 um^2, 1.4 % sigma),
whose copies make z. The p current is flipped once more in an NMOS mirror (4.3 um at L 0.7 um, 3 um^2,
2.1 %), so z carries Ip - In. The match between z's NMOS copy and io1's sets most of the phase error's
spread over mismatch. zcopy holds four copies of the z devices for io1 and two half-size copies (rep1 and
rep2) for the agc, each with an output cascode on vcp and vcn like z's, so every copy sits at its
master's Vds. The sizes come from the kit's mismatch figures, and each device's area and sigma stand
beside it in its cell.

### OTA

The OTA has two degenerated NMOS pairs between z and vref. The xp pair (MXA, MXB) is W 64 um, L 0.13 um
in 4 fingers with 0.96 kOhm between the sources, and each side has four tail units of W 5 um, L 0.5 um.
xp is taken from the vref-side drain through the NMOS cascode MCX, so no mirror sits in the signal path.
The io2 pair is the xp pair times four (sixteen tail units, cascode MCI). Its degeneration is about 18% over a
quarter of the xp pair's, which takes enough off io2 to centre the ratio over the corners.

Cascoded PMOS sources supply the DC at xp and io2. MPXT and MPIT cancel the tail current and follow the
agc through ptail, which comes from a replica branch (two pair fingers over two tail units into MPTD),
so the replica sits at the tails' own Vds. MPXS adds 67 uA at xp, which flows through R and returns
through the 70 uA sink at the n input. It mirrors four nref units through a master held at its own Vds,
so io2, which carries four times the error between the two, stays within a few uA of zero.

The z-side sources of the pairs follow z and pull the tail gates through the tails' Cgd. Each z-side
drain feeds the opposite charge back, through a cmim for the xp tails (CNX) and through the overlap
capacitance of an NMOS for the io2 tails (MNI, drain and source on dia). The io2 tails sit on their own
gate node behind 10 kOhm (RTI), where MNI drives it past neutral and takes the lag of io2's own path off
io2. Being a MOS overlap, MNI follows the tails' Cgd over the corners, which centres the phase error.

vref is one pair finger over 20 kOhm on 10 uA, which leaves the tails 0.2 V, and it carries 2 pF against
the pairs' gate coupling. While hold is high, MHZ ties z to a level 0.2 V under vref. Releasing hold
kicks z by that step, so the oscillation starts near its final amplitude.

### agc

The agc follows the crests of rep1, a half-size z replica working into 16 kOhm around a level that
tracks rep1's own DC. A peak follower and a valley follower hold the crests on 1 pF each, and threshold
followers of the same size turn a threshold ladder (0.16 V on each side of that level) into matching
levels. The threshold followers run at four and three times the holds' 1 uA bleed, near the current at
which a hold's follower peaks while it recharges, so the two drops grow alike with temperature. The
ladder's current comes from four stacked nref units, which vdd barely moves, so io1 follows iref. The
peak and the valley are recharged in opposite half-cycles, so their ripple
sits at 2 f0. Two difference pairs on 35 nA (PMOS on the peak side, NMOS on the valley side) compare
them and sum into vctl, which drives a PI filter (100 kOhm, 1.6 pF) and the tail drive (MNV over RV,
mirrored 1:2 into the tail master MNTM). vtail sets every tail of the OTA.

The fast attack compares rep2 with 1.4 times the regulated replica peak and then pulls the integrator
down by 2.5 uA. hold is the NAND of en and ready, where ready is delayed by 200 kOhm and 1.5 pF (about
300 ns). The bias cell pulls ready low while en is low, and MNRD empties the delay's capacitor within
about 7 ns whenever ready is low, so every rise of en is followed by the whole hold (0.18 us at fast to
0.29 us at slow). While hold is high, the integrator and vctl are preset to vpre, the hold capacitors
are clamped to the threshold followers, and the OTA holds z. vpre comes from a replica of the tail drive
fed with a current that scales as 1/(12 + code), so the preset doubles from code 16 to code 0 as the
regulated tail does. The loops therefore start from the same preset whether en is raised on a running
supply, tied high through a supply ramp, or raised again after a power-down. An en pulse low of 5 ns
or more restarts the IP this way. A shorter one (3 ns at cold) is not seen by the bias cell and leaves
the oscillation running. Note that xp and n are not driven while en is low, so their level at the en
edge still depends on how long en was low, and the start after a power-down differs in detail from the
first one (see the reenable figures below).

## Results

The figures come from `signoff run signoff/potq.toml` in `.ci/run` on a clean clone with an empty HOME,
at all four corners and with 8 fixed-seed mismatch samples per corner for the rows that ask for them. It
ends SIGNOFF OPEN, with every missed row in signoff/pending. The corners are tt (1.2 V, 27 C), slow (ss,
1.08 V, 125 C), cold (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C), the last three with the passives
at their matching corner. Every testbench feeds iref with 10 uA from 10 MOhm, with 0.2 pF at the pin. The
osc, cdu, agc and reenable testbenches run the core (cdu, zcopy, ota, C1 and C2) as extracted from its
layout, with bias, bfilt, agc and rtrim as schematics, and those figures are marked extracted. The inner
testbench builds the core from its leaf schematics to reach the devices for sat_margin and tail_ripple,
and the bias testbench runs the bias cell alone, so those are marked schematic. signoff itself labels
every row "on the schematic", because the levels above the core are not drawn.

| row | limit | worst figure | corner | other corners | status | level |
|---|---|---|---|---|---|---|
| function_tt | at least 1, tt only | 1 | tt | | met | extracted |
| function | at least 1 | 1 | every corner | | met | extracted |
| freq | 14 to 26 MHz | 16.39 MHz, 24.13 MHz | slow, fast | 19.84 tt, 17.06 cold | met | extracted |
| amp | 80 to 120 uA | 94.7 uA | slow | 98.1 tt, 96.3 cold, 102.5 fast | met | extracted |
| phase | -2 to +2 deg, 8 samples | +1.89 deg | fast, sample 3 | -0.86 to +1.89 over 32 sample runs; -0.04 tt, -0.48 slow, +0.03 cold, +0.40 fast nominal | met | extracted |
| ratio | 0.95 to 1.05, 8 samples | 0.9505, 1.036 | fast sample 5, slow sample 8 | 0.994 tt, 1.022 slow, 1.007 cold, 0.983 fast nominal | met | extracted |
| thd | at most 1 % | 2.70 % | fast | 2.31 tt, 1.32 slow, 2.57 cold | pending | extracted |
| thd_stretch | at most 0.3 %, tt only | 2.31 % | tt | | stretch, missed, gates nothing | extracted |
| settle | at most 2 us | 1.27 us | slow | 0.59 tt, 0.86 cold, 0.56 fast | met | extracted |
| idd | at most 1.6 mA, tt only | 1.380 mA | tt | | met | extracted |
| rin_p | at most 100 ohm | 90.0 ohm | slow | 65.0 tt, 61.7 cold, 53.2 fast | met | extracted |
| rin_n | at most 100 ohm | 88.9 ohm | slow | 64.5 tt, 58.8 cold, 52.8 fast | met | extracted |
| pm_p | at least 45 deg | 53.8 deg | cold | 55.4 tt, 57.8 slow, 53.8 fast | met | extracted |
| pm_n | at least 45 deg | 52.4 deg | fast | 56.0 tt, 60.0 slow, 57.3 cold | met | extracted |
| agc_stable | at most 25 % overshoot | 1.72 % | slow | 0.01 tt, 0.19 cold, 0.001 fast | met | extracted |
| bias_start | at most 1 us | 0.026 us | slow | 0.013 tt, 0.015 cold, 0.009 fast | met | schematic |
| model_freq | -5 to +5 % | not built | | | pending | model |

The project's own rows, not in the locked limits:

| row | limit | worst figure | corner | other corners | status | level |
|---|---|---|---|---|---|---|
| sat_margin | at least 0 mV | -79.3 mV (MPXC) | slow | -6.0 tt, -22.2 cold, +11.1 fast | pending | schematic |
| amp_samples | 80 to 120 uA, 8 samples | 89.9 uA, 121.7 uA | cold sample 1, fast sample 8 | 120.6 cold sample 8 | pending, judged over 8 draws per corner | extracted |
| settle_reenable | at most 2 us, en low 500 ns and 20 ns | 1.27 us | slow, 500 ns | 0.61 tt, 0.85 cold, 0.69 fast after 500 ns; 0.59 tt, 1.26 slow, 0.82 cold, 0.69 fast after 20 ns | met | extracted |
| tail_ripple | at most 0.1 % | 0.32 % | cold | 0.12 tt, 0.07 slow, 0.20 fast | pending | schematic |
| io1_dc | -10 to +10 uA | +1.09 uA | cold | -0.46 tt, 0.05 slow, -0.87 fast | met | extracted |
| io2_dc | -10 to +10 uA | -4.20 uA | fast | -3.35 tt, -2.39 slow, +0.51 cold | met | extracted |

The settle row judges the nominal run, and the 32 samples settle within 0.50 to 1.42 us (cold sample 4).
The reenable testbench settles the IP, takes en low at 3 us for 500 ns or 20 ns and times settle_reenable
from the second en edge. The agc testbench steps iref at 4 us, once io1 has settled after the supply
ramp. The phase, ratio and amp_samples rows judge 8 draws per corner, and the worst phase and ratio draws
sit close to their limits (+1.89 deg at fast sample 3, 0.9505 at fast sample 5). Over the 48 draws of
`make phase` at fast the phase error stays within -0.59 to +1.89 deg, but the ratio reads 0.9499 at one
draw and io1 46.1 uA at another (doc/long_runs.md). Sample 8 regulates io1 at 121.7 uA at fast and 120.6
uA at cold. The amp_samples row judges only those 8 draws per corner: other draws regulate io1 well under
80 uA, at tt, fast and cold (57.3 uA at tt in make mc's sample 26, 46.1 uA at fast in make phase's, and
45.9 uA at cold in a scratch run with that seed), so the amplitude is not held to 80 to 120 uA over
mismatch. Over make mc's 100 tt draws its sigma is 8.2 uA, or 7.1 uA without sample 26.

The drawn core (signoff/core.toml) passes DRC and LVS, and its rin_n row reads 52.3 to 88.0 ohm over the
four corners on the extracted netlist. The planted layout fault (one C2 unit with its top plate unwired)
is caught by LVS.

The testbenches also print figures that no row judges:

| figure | tt | slow | cold | fast | testbench |
|---|---|---|---|---|---|
| io2_amp_ua | 97.5 uA | 96.7 uA | 96.9 uA | 100.8 uA | osc |
| xp_min_v | 0.515 V | 0.528 V | 0.485 V | 0.503 V | osc |
| idd_off_ua (before en rises) | 0.04 uA | 0.43 uA | 0.001 uA | 0.02 uA | osc |
| lag_io1_deg (z to io1 at 20 MHz) | 1.22 deg | 1.24 deg | 1.23 deg | 1.20 deg | cdu |
| lag_io2_deg (z to io2 at 20 MHz) | 1.69 deg | 1.86 deg | 1.05 deg | 1.83 deg | cdu |
| rz_kohm | 443 | 293 | 324 | 497 | cdu |
| agc_step_pct (io1 step for the 10 % iref step) | 10.35 % | 10.31 % | 9.74 % | 10.13 % | agc |

The runs outside CI (`make mc`, `make phase`, `make trim`, `make crossings`) are recorded in
doc/long_runs.md.

## Setup

On a fresh Debian or Ubuntu machine, the main job and the tests are two commands from the project root:

```
make sim
make test
```

Both start with `make setup`, which runs .ci/setup once, and again only after the script changes. The
script installs the apt packages that are missing (ca-certificates, make, python3, python3-venv,
python3-pip) as root or through sudo, and builds a venv under build/venv with numpy, scipy, pytest and
KLayout's Python module. It then checks that ngspice 45, xschem, signoff, magic, netgen and klayout are on
PATH and that the PDK is under PDK_ROOT
(default /opt/pdk), and stops with an error if any of them is missing, because the project does not
install them. Every make target puts build/venv/bin first on PATH, since signoff runs each testbench's
post command as `python3` from PATH. On a machine without make, run `bash .ci/setup` once first.

`make sim` exports the netlists, draws the core and runs `signoff sim signoff/potq.toml osc --corner tt`, which runs the
osc testbench at tt with its mismatch samples and prints the osc figures. BENCH (osc, inner, cdu, agc, reenable or bias)
and CORNER (tt, slow, cold or fast) choose another testbench or corner, for example `make sim BENCH=cdu
CORNER=slow`. The figures are also left in build/signoff/potq.sim.BENCH/spec/table.md and values.csv.
Like signoff itself, `make sim` exits with an error while any row that it prints is missed, which for osc at tt
today means thd.
`make test` exports the netlists as well and runs pytest on tests/, where the rtrim tests simulate the
exported rtrim netlist.

The full sign-off is `make signoff`, which runs every testbench at every corner and takes a long time.
CI runs `bash .ci/run`. It sets HOME to a temporary folder if HOME is empty or not writable, runs
.ci/setup and `make test`, draws the core (`make layout`) and runs the own layout-rule checks on it
(`make rules`), prints signoff/pending, and runs `signoff run` on every configuration in signoff/ except
the limits file.

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands
in signoff/pending, and it exits with 0. signoff also fails a pending row under which nothing fails
any more, so the list must be trimmed as rows are met.

## Tools

| tool | use |
|---|---|
| signoff | the sign-off tool (`signoff help`). It is installed on the machine and is not part of this repository |
| ngspice 45 | every testbench and the rtrim tests |
| xschem | netlist export of the leaf cells |
| IHP SG13G2 PDK | under PDK_ROOT (default /opt/pdk), as PDK_ROOT/ihp-sg13g2 |
| magic | draws the core from layout/potq_core.tcl with the kit's device generators |
| netgen, KLayout | used by signoff for LVS and DRC of the drawn core |
| python3 with numpy, scipy, pytest, klayout | measurement code, tests and the own layout-rule checks, in build/venv, built by `make setup` |

## Repository layout

| path | contents |
|---|---|
| xschem/cells/ | device lists of the leaf cells (cdu, zcopy, ota, bias, agc, rtrim, bfilt), hand-written |
| xschem/*.sch, xschem/*.sym | leaf schematics and symbols, typed out from the device lists by xschem/typeset.py |
| spice/ | the potq_core and potq levels, hand-written SPICE, and the core with its leaf netlists for LVS (potq_core_top) |
| layout/ | the core's layout script for Magic, the EXTBlock pass for its rppd resistors, its picture script and the drawn core's input testbench |
| long/ | the crossing corners of `make crossings` and the 48-sample phase row of `make phase` |
| benches/ | ngspice testbenches osc, inner, cdu, agc, reenable and bias, and the IP drive that osc, inner and reenable share |
| potq/ | measurement code that the testbenches' post commands run |
| tests/ | pytest tests, with the project's own test inputs in tests/cases/ |
| signoff/ | the sign-off configurations (potq.toml for the IP, core.toml for the drawn core), the locked limits, and the list of open rows (pending) |
| doc/ | design notes, design review, the record of the long runs and the core's layout picture |
| .ci/setup | the set-up script behind `make setup` |
| .ci/run | the CI script |

## Make targets

| target | what it does |
|---|---|
| setup | runs .ci/setup (apt packages, build/venv, check of the tools and the PDK). Every target below that runs Python or xschem needs it and runs it first |
| all, netlists | exports build/netlist/CELL.spice for every leaf cell with xschem, typing out schematics first where needed |
| schematics | types out xschem/CELL.sch and CELL.sym from xschem/cells/CELL.cells |
| sim | netlists and layout, then `signoff sim signoff/potq.toml $(BENCH) --corner $(CORNER)` (BENCH osc, inner, cdu, agc, reenable or bias, default osc; CORNER tt, slow, cold or fast, default tt) |
| test | netlists, then pytest on tests/ with the venv's Python |
| layout | netlists, then draws the core into build/layout/potq_core.gds with Magic and adds EXTBlock over its rppd resistors |
| rules | layout, then the own LU.b and wide-metal checks (potq/layout_rules.py) on the core's GDS |
| signoff | netlists and layout, then `signoff run` on signoff/potq.toml and signoff/core.toml |
| mc | layout, then 100 fixed-seed mismatch samples of osc at tt and their mean, sigma and worst (MC_SAMPLES sets the count), outside CI |
| phase | layout, then 48 fixed-seed mismatch samples of osc at fast, judged by the phase_fast_samples row of long/phase.toml, and their mean, sigma and worst, outside CI |
| trim | layout, then osc at trim codes 0 and 31 at slow, cold and fast, outside CI |
| crossings | layout, then the bias, cdu and osc testbenches at the crossing corners of long/crossings.toml, outside CI |
| clean | removes build/netlist, build/signoff, build/typeset.stamp and spec/, and keeps the venv |

A fresh build folder types out every leaf cell again, because a checkout gives the .cells and .sch files
no useful order in time.

## Status

The core is drawn in Magic, and the IP's sign-off runs with the extracted core. Every locked row is met
at all four corners except thd and model_freq, and the own rows sat_margin, tail_ripple and amp_samples
(sample 8 at fast and cold) are missed. Each stands in signoff/pending with its best figure, together
with the work that is not built yet: the Verilog-A model, the two planted circuit faults, the model's
long runs and the datasheet. The long runs (doc/long_runs.md) add more misses, also listed in
signoff/pending: over the 48 draws of make phase at fast the ratio falls to 0.9499 at one draw and io1 to
46.1 uA at another, trim code 0 does not start, the IP does not oscillate at 125 C and 1.08 V with low
passives, its first start dies out at ss, -40 C, 1.08 V with low passives and it has not settled there by
4 us, and at ff, 125 C, 1.32 V with low passives it draws 1.730 mA and io2 carries -10.33 uA of DC. The
POTQ design notes and the long runs record give the cause of each miss where it was found, and the
attempts made on it; the supply current and io2's DC at that last corner were not followed further.
