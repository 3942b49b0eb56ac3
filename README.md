# POTQ

POTQ is a 20 MHz current-mode quadrature oscillator IP for IHP SG13G2, built from 1.2 V sg13_lv MOS, rppd
resistors and cap_cmim capacitors. It is the single-CDTA oscillator of "A Simple Current-Mode Quadrature
Oscillator Using Single CDTA" (Jaikla, Siripruchyanun, Bajer and Biolek, Sections 2 and 4), in which an
all-pass section drives a lossless integrator. Its two output currents io1 and io2 are 90 degrees apart
with equal amplitudes of 100 uA peak into 500 ohm, and an amplitude loop referenced to the host's iref
holds them there.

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

   potq_core: cdu, zcopy, ota, C1 (xp to p) and C2 (z to vss, 2.05 pF)
   potq:      potq_core, bias, agc, rtrim and the estimated wire loads
```

The OTA current leaving xp reaches the p input through C1 and the n input through R, so the differencing
unit's z current is the all-pass response to it. That current charges C2, and the OTA turns the z voltage
back into current, which closes the loop. io1 is four copies of the z current, and io2 comes from a second
pair four times the xp pair, so it carries four times the OTA current and lags io1 by 90 degrees.

Every bias of the signal path comes from iref through the nref and pref lines of the bias cell (10 uA
units, NMOS 2 um and PMOS 4 um at L 1 um). The constant-gm core serves only the start-up and ready. While
en is low every bias line sits at a rail.

### CDU and z copies

p and n are regulated cascodes. Each input device (MCP, MCN, 16 um at L 0.13 um in weak inversion) carries
42 uA from an nref sink and is driven by a folded-cascode amplifier with a PMOS input pair, which holds
the input near 0.25 V (vri). The amplifiers run on 60 uA tails, split 40/20 towards the input, with
5 pF on each tail node. The n input also sinks the 70 uA of xp DC that R carries (MSX).

The input currents go to low-voltage cascode PMOS masters (12 um at L 0.25 um, 3 um^2, 1.4 % sigma),
whose copies make z. The p current is flipped once more in an NMOS mirror (4 um at L 0.5 um, 2.7 %),
so z carries Ip - In. zcopy holds four copies of the z devices for io1 and two half-size copies (rep1 and
rep2) for the agc, each with an output cascode on vcp and vcn like z's, so every copy sits at its
master's Vds. The sizes come from the kit's mismatch figures, and each device's area and sigma stand
beside it in its cell.

### OTA

The OTA has two degenerated NMOS pairs between z and vref. The xp pair (MXA, MXB) is W 64 um, L 0.13 um
in 4 fingers with 1.07 kOhm between the sources, and each side has four tail units of W 5 um, L 0.5 um.
xp is taken from the vref-side drain through the NMOS cascode MCX, so no mirror sits in the signal path.
The io2 pair is the xp pair times four (sixteen tail units, cascode MCI). Its degeneration is 11% over a
quarter of the xp pair's, which takes about 4% off io2 and centres the ratio over the corners.

Cascoded PMOS sources supply the DC at xp and io2. MPXT and MPIT cancel the tail current and follow the
agc through ptail, which comes from a replica branch (two pair fingers over two tail units into MPTD),
so the replica sits at the tails' own Vds. MPXS adds 67 uA at xp, which flows through R and returns
through the 70 uA sink at the n input. It mirrors four nref units through a master held at its own Vds,
so io2, which carries four times the error between the two, stays within a few uA of zero.

The z-side sources of the pairs follow z and pull the tail gates through the tails' Cgd. A cmim from
each z-side drain feeds the opposite charge back (CNX, CNI). The io2 tails sit on their own gate node
behind 10 kOhm (RTI), where CNI drives it past neutral and takes about 1.2 deg of lag off io2.

vref is one pair finger over 20 kOhm on 10 uA, which leaves the tails 0.2 V, and it carries 2 pF against
the pairs' gate coupling. While hold is high, MHZ ties z to a level 0.2 V under vref. Releasing hold
kicks z by that step, so the oscillation starts near its final amplitude.

### agc

The agc follows the crests of rep1, a half-size z replica working into 16 kOhm around a level that
tracks rep1's own DC. A peak follower and a valley follower hold the crests on 1 pF each, and threshold
followers of the same size turn the iref-derived threshold ladder into matching levels, so the
followers' Vgs cancels. The peak and the valley are recharged in opposite half-cycles, so their ripple
sits at 2 f0. Two difference pairs on 35 nA (PMOS on the peak side, NMOS on the valley side) compare
them and sum into vctl, which drives a PI filter (100 kOhm, 1.6 pF) and the tail drive (MNV over RV,
mirrored 1:2 into the tail master MNTM). vtail sets every tail of the OTA.

The fast attack compares rep2 with 1.4 times the regulated replica peak and then pulls the integrator
down by 2.5 uA. hold is the NAND of en and ready, where ready is delayed by 200 kOhm and 1.5 pF (about
300 ns). While hold is high, the integrator and vctl are preset to vpre, the hold capacitors are clamped
to the threshold followers, and the OTA holds z. vpre comes from a replica of the tail drive fed with
10 uA times 38/(24 + code), so the preset follows the trim code like 1/R, and both loops start from
known levels whether en is raised on a running supply or tied high through a supply ramp.

## Results

The last full run, `signoff run signoff/potq.toml`, covers all four corners at schematic level, with
8 fixed-seed mismatch samples per corner for the phase and ratio rows. It was made after the agc tail
moved to iref. Every row that it failed stands in signoff/pending, except that it also flagged four
pending rows that it found met (function, freq, amp and settle), and those have since been taken off
the list. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 125 C), cold (ss, 1.08 V, -40 C) and
fast (ff, 1.32 V, -40 C).

| row | limit | worst figure | corner | other corners | status | level | run |
|---|---|---|---|---|---|---|---|
| function_tt | at least 1, tt only | 1 | tt | | met | schematic | `signoff run signoff/potq.toml` |
| function | at least 1 | 1 | every corner | 1 at tt, slow, cold and fast | met | schematic | `signoff run signoff/potq.toml` |
| freq | 14 to 26 MHz | 15.70 MHz, 23.72 MHz | cold, fast | 16.29 slow, 19.47 tt | met | schematic | `signoff run signoff/potq.toml` |
| amp | 80 to 120 uA | 98.6 uA, 110.0 uA | slow, fast | 102.7 tt, 107.2 cold | met | schematic | `signoff run signoff/potq.toml` |
| phase | -2 to +2 deg, 8 mismatch samples | 6.04 deg | cold, sample 4 | +2.89 at tt nominal, 4 of 32 sample runs without a figure | pending | schematic | `signoff run signoff/potq.toml` |
| ratio | 0.95 to 1.05, 8 mismatch samples | 1.293 | cold, sample 2 | 0.945 to 1.293 over every run with a figure, 1.010 at tt nominal, 1.173 at cold nominal | pending | schematic | `signoff run signoff/potq.toml` |
| thd | at most 1 % | 14.3 % | cold | 9.40 tt, 4.94 slow, 11.36 fast | pending | schematic | `signoff run signoff/potq.toml` |
| thd_stretch | at most 0.3 %, tt only | 9.40 % | tt | | stretch, missed and gates nothing | schematic | `signoff run signoff/potq.toml` |
| settle | at most 2 us | 0.76 us | fast | 0.32 tt, 0.40 slow, 0.32 cold | met | schematic | `signoff run signoff/potq.toml` |
| idd | at most 1.6 mA, tt only | 1.278 mA | tt | | met | schematic | `signoff run signoff/potq.toml` |
| rin_p | at most 100 ohm | 439.5 ohm | slow | 278.7 tt, 317.0 cold, 191.9 fast | pending | schematic | `signoff run signoff/potq.toml` |
| rin_n | at most 100 ohm | 503.6 ohm | slow | 310.1 tt, 343.5 cold, 208.7 fast | pending | schematic | `signoff run signoff/potq.toml` |
| pm_p | at least 45 deg | 66.2 deg | fast | 68.7 tt, 70.5 slow, 78.2 cold | met | schematic | `signoff run signoff/potq.toml` |
| pm_n | at least 45 deg | 45.4 deg | fast | 48.7 tt, 53.3 slow, 66.0 cold | met | schematic | `signoff run signoff/potq.toml` |
| agc_stable | at most 25 % overshoot | 198.7 % | fast | 150.9 tt, 75.1 slow, none at cold (envelope still moving 1.1 % at 5 us) | pending | schematic | `signoff run signoff/potq.toml` |
| bias_start | at most 1 us | 0.026 us | slow | 0.013 tt, 0.015 cold, 0.009 fast | met | schematic | `signoff run signoff/potq.toml` |
| model_freq | -5 to +5 % | not built | | | pending | model | `signoff run signoff/potq.toml` |

Of the 32 mismatch runs behind the phase and ratio rows, 4 give no figure. Sample 8 at cold and sample 8
at slow do not oscillate, and sample 3 at slow and sample 2 at fast are refused by the measurement's
window check, because their envelope still moves by more than 1 % across the last microsecond. The amp
row judges the nominal run only, and the regulated amplitude spreads far wider over the samples, from
97 to 139 uA (POTQ design notes, Replica offset). At cold the xp PMOS cascode sits in triode, which
lowers Rx and raises the ratio (POTQ design notes, Cold corner).

The testbenches also print figures that no row judges:

| figure | tt | slow | cold | testbench |
|---|---|---|---|---|
| io2_amp_ua | 103.8 uA | 104.3 uA | 125.8 uA | osc |
| xp_min_v | 0.528 V | 0.526 V | 0.607 V | osc |
| xp_out_margin_v (MCX, Vds - Vdsat, worst over the last us) | +25 mV | -8 mV | +170 mV | osc |
| xp_src_margin_v (MPXC) | -0.4 mV | -147 mV | -127 mV | osc |
| io2_out_margin_v (MCI) | +7 mV | -76 mV | +24 mV | osc |
| io2_src_margin_v (MPIC) | +82 mV | -14 mV | +93 mV | osc |
| lag_io2_deg (z to io2 at 26 MHz, 0.7 deg in the phase budget) | 5.13 deg | 5.00 deg | 4.98 deg | cdu |
| mcx_cjd_ff (drain junction capacitance of MCX at its operating point) | 5.18 fF | 5.80 fF | 5.35 fF | cdu |

A negative margin means that the device sits in triode at the worst point of the cycle. At fast the cdu
testbench reads lag_io2_deg 5.23 deg and mcx_cjd_ff 4.70 fF.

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

`make sim` exports the netlists and runs `signoff sim signoff/potq.toml osc --corner tt`, which runs the
osc testbench at tt with its mismatch samples and prints the osc figures. BENCH (osc, cdu, agc or bias)
and CORNER (tt, slow, cold or fast) choose another testbench or corner, for example `make sim BENCH=cdu
CORNER=slow`. The figures are also left in build/signoff/potq.sim.BENCH/spec/table.md and values.csv.
Like signoff itself, `make sim` exits with an error while any row that it prints is missed, which at tt
today means thd and the own sat_margin and tail_ripple rows.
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
| xschem/cells/ | device lists of the leaf cells (cdu, zcopy, ota, bias, agc, rtrim), hand-written |
| xschem/*.sch, xschem/*.sym | leaf schematics and symbols, typed out from the device lists by xschem/typeset.py |
| spice/ | the potq_core and potq levels, hand-written SPICE, and the core with its leaf netlists for LVS (potq_core_top) |
| layout/ | the core's layout script for Magic, the EXTBlock pass for its rppd resistors, its picture script and the drawn core's input testbench |
| long/ | the crossing corners of `make crossings` |
| benches/ | ngspice testbenches osc, cdu, agc and bias |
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
| sim | netlists, then `signoff sim signoff/potq.toml $(BENCH) --corner $(CORNER)` (BENCH osc, cdu, agc or bias, default osc; CORNER tt, slow, cold or fast, default tt) |
| test | netlists, then pytest on tests/ with the venv's Python |
| layout | netlists, then draws the core into build/layout/potq_core.gds with Magic and adds EXTBlock over its rppd resistors |
| rules | layout, then the own LU.b and wide-metal checks (potq/layout_rules.py) on the core's GDS |
| signoff | netlists and layout, then `signoff run` on signoff/potq.toml and signoff/core.toml |
| mc | 100 fixed-seed mismatch samples of osc at tt and their mean, sigma and worst (MC_SAMPLES sets the count), outside CI |
| trim | osc at trim codes 0 and 31 at slow, cold and fast, outside CI |
| crossings | the bias, cdu and osc testbenches at the crossing corners of long/crossings.toml, outside CI |
| clean | removes build/netlist, build/signoff, build/typeset.stamp and spec/, and keeps the venv |

A fresh build folder types out every leaf cell again, because a checkout gives the .cells and .sch files
no useful order in time.

## Status

This is the first cut, at schematic level. Since the agc's tail base and steering moved to iref, the
IP oscillates at all four corners. function_tt, function, freq, amp, settle, idd, pm_p, pm_n and
bias_start are met. Every other row stands in signoff/pending with its figures, together with the work
that is not built yet: the drawn core and its sign-off configuration, the Verilog-A model, the planted
faults, the datasheet and the trim sweep. Cold is still the worst corner for ratio and THD, because the
xp PMOS cascode and the CDU input cascodes run out of headroom at 1.08 V and -40 C. The figures come from the `signoff run signoff/potq.toml` step of `.ci/run` on a clean clone with an
empty HOME, which ended SIGNOFF OPEN. The POTQ design notes give the causes of what is open.
