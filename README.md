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
      |   | io1: four z copies | rep1,  | comparator, charge pump, |             |
      |   | two half replicas  | rep2   | PI filter, fast attack,  |             |
      |   +--------------------+        | preset, hold, steering   |             |
      |             |                   +--------------------------+             |
      |             v io1                      ^ en, ready                       |
      |                                                                          |
      |              +---------------------------------+                         |
      +--------------| rtrim  R = 5 kOhm at code 16    |-------------------------+
                     +---------------------------------+
                                     ^ trim[4:0]

   en, iref --> bias (constant-gm core on rppd, iref receiver, start-up, ready)
           --> nref, pref (from iref), ngm (constant-gm), ready

   potq_core: cdu, zcopy, ota, C1 (xp to p) and C2 (z to vss, 2.05 pF)
   potq:      potq_core, bias, agc, rtrim and the estimated wire loads
```

The OTA current leaving xp reaches the p input through C1 and the n input through R, so the differencing
unit's z current is the all-pass response to it. That current charges C2, and the OTA turns the z voltage
back into current, which closes the loop. io1 is four copies of the z current, and io2 comes from a second
pair four times the xp pair, so it carries four times the OTA current and lags io1 by 90 degrees. The agc
compares a half-size replica of z with a threshold made from iref and steers the OTA tail to hold the
amplitude.

## Results

Every figure so far comes from the schematic-level netlists (kind models). The first table holds the figures at
tt. A row that needs the full `signoff run` (every corner, the mismatch samples, the agc and bias
testbenches) reads TBD-RUN until that run is recorded here.

| row | limit | figure | corner | schematic or extracted | run |
|---|---|---|---|---|---|
| function_tt | at least 1, tt only | 1 | tt | schematic | `signoff sim signoff/potq.toml osc --corner tt` |
| function | at least 1 | 1 | tt | schematic | `signoff sim signoff/potq.toml osc --corner tt` |
| freq | 14 to 26 MHz | 18.62 MHz | tt | schematic | `signoff sim signoff/potq.toml osc --corner tt` |
| amp | 80 to 120 uA | 103.3 uA | tt | schematic | `signoff sim signoff/potq.toml osc --corner tt` |
| phase | -2 to +2 deg, 8 mismatch samples | TBD-RUN | TBD-RUN | schematic | `signoff run signoff/potq.toml` |
| ratio | 0.95 to 1.05, 8 mismatch samples | TBD-RUN | TBD-RUN | schematic | `signoff run signoff/potq.toml` |
| thd | at most 1 % | 7.06 % (missed) | tt | schematic | `signoff sim signoff/potq.toml osc --corner tt` |
| thd_stretch | at most 0.3 %, tt only, stretch | 7.06 % (missed) | tt | schematic | `signoff sim signoff/potq.toml osc --corner tt` |
| settle | at most 2 us | 1.10 us | tt | schematic | `signoff sim signoff/potq.toml osc --corner tt` |
| idd | at most 1.6 mA, tt only | 1.13 mA | tt | schematic | `signoff sim signoff/potq.toml osc --corner tt` |
| rin_p | at most 100 ohm | 278 ohm (missed) | tt | schematic | `signoff sim signoff/potq.toml cdu --corner tt` |
| rin_n | at most 100 ohm | 308 ohm (missed) | tt | schematic | `signoff sim signoff/potq.toml cdu --corner tt` |
| pm_p | at least 45 deg | 68.2 deg | tt | schematic | `signoff sim signoff/potq.toml cdu --corner tt` |
| pm_n | at least 45 deg | 48.5 deg | tt | schematic | `signoff sim signoff/potq.toml cdu --corner tt` |
| agc_stable | at most 25 % overshoot | TBD-RUN | TBD-RUN | schematic | `signoff run signoff/potq.toml` |
| bias_start | at most 1 us | TBD-RUN | TBD-RUN | schematic | `signoff run signoff/potq.toml` |
| model_freq | -5 to +5 % | not built | every corner | model | none, the Verilog-A model is not written |

The rows below are judged at tt, slow, cold and fast. Their worst figure over the four corners comes from
the full run.

| row | figure | corner | schematic or extracted | run |
|---|---|---|---|---|
| function | TBD-RUN | TBD-RUN | schematic | `signoff run signoff/potq.toml` |
| freq | TBD-RUN | TBD-RUN | schematic | `signoff run signoff/potq.toml` |
| amp | TBD-RUN | TBD-RUN | schematic | `signoff run signoff/potq.toml` |
| thd | TBD-RUN | TBD-RUN | schematic | `signoff run signoff/potq.toml` |
| settle | TBD-RUN | TBD-RUN | schematic | `signoff run signoff/potq.toml` |
| rin_p | TBD-RUN | TBD-RUN | schematic | `signoff run signoff/potq.toml` |
| rin_n | TBD-RUN | TBD-RUN | schematic | `signoff run signoff/potq.toml` |
| pm_p | TBD-RUN | TBD-RUN | schematic | `signoff run signoff/potq.toml` |
| pm_n | TBD-RUN | TBD-RUN | schematic | `signoff run signoff/potq.toml` |

The phase and ratio rows take the nominal run and 8 fixed-seed mismatch samples at each corner. At tt the
nominal run reads a phase error of +2.62 deg, already outside the limit, and a ratio of 0.980. Two of the
8 samples at tt were refused by the measurement window check, because their envelope still moved by more
than 1% across the last microsecond, so neither row had a figure after the tt run.

The testbenches also print figures that no row judges. At tt they read:

| figure | value | testbench |
|---|---|---|
| io2_amp_ua | 101.2 uA | osc |
| xp_min_v | 0.524 V | osc |
| xp_out_margin_v (MCX, Vds - Vdsat, worst over the last us) | +18 mV | osc |
| xp_src_margin_v (MPXC) | -64 mV, in triode at the xp peak | osc |
| io2_out_margin_v (MCI) | +4.5 mV | osc |
| io2_src_margin_v (MPIC) | +14 mV | osc |
| lag_io2_deg (z to io2 at 26 MHz, 0.7 deg in the phase budget) | 5.2 deg | cdu |

## Setup

The tools listed below must be installed first. On a fresh Debian or Ubuntu machine, run the CI script
once from the project root:

```
bash .ci/run
```

It installs the apt packages that are missing (ca-certificates, make, python3, python3-venv, python3-pip)
as root or through sudo, and builds a venv under build/venv with numpy, scipy and pytest. It then checks
that ngspice 45, xschem, signoff and the PDK are present, exports the netlists, runs the tests, prints
signoff/pending and runs `signoff run` on each configuration in signoff/. The sign-off step runs every
corner and takes a long time. If only the venv is wanted, the same venv can be built by hand (python3-venv
must be installed):

```
/usr/bin/python3 -m venv build/venv
build/venv/bin/pip install numpy scipy pytest
```

signoff runs each testbench's post command as `python3` from PATH, and the measurement code needs numpy
and scipy, so the venv must come first on PATH. The two commands of daily work are then:

```
export PATH="$PWD/build/venv/bin:$PATH"
make sim BENCH=osc CORNER=tt
make test
```

`make sim` exports the netlists and runs `signoff sim signoff/potq.toml osc --corner tt`, which runs the
osc testbench at tt with its 8 mismatch samples and prints the osc figures. The figures are also left in
build/signoff/potq.sim.osc/spec/table.md and values.csv. `make test` runs pytest on tests/. The rtrim
tests simulate build/netlist/rtrim.spice, so `make test` must come after `make sim` (or `make netlists`)
in a fresh checkout, and fails otherwise. Set PDK_ROOT if the PDK is not under /opt/pdk. Note that `make
clean` removes build/, and the venv with it.

## Tools

| tool | use |
|---|---|
| signoff | the sign-off tool (`signoff help`). It is installed on the machine and is not part of this repository |
| ngspice 45 | every testbench and the rtrim tests |
| xschem | netlist export of the leaf cells |
| IHP SG13G2 PDK | under PDK_ROOT (default /opt/pdk), as PDK_ROOT/ihp-sg13g2 |
| python3 with numpy, scipy, pytest | measurement code and tests, in build/venv |

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in
signoff/pending, and it exits with 0.

## Repository layout

| path | contents |
|---|---|
| xschem/cells/ | device lists of the leaf cells (cdu, zcopy, ota, bias, agc, rtrim), hand-written |
| xschem/*.sch, xschem/*.sym | leaf schematics and symbols, typed out from the device lists by xschem/typeset.py |
| spice/ | the potq_core and potq levels, hand-written SPICE |
| benches/ | ngspice testbenches osc, cdu, agc and bias |
| potq/ | measurement code that the testbenches' post commands run |
| tests/ | pytest tests, with the project's own test inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits it includes, and the list of open rows (pending) |
| doc/ | design notes and design review |
| .ci/run | the CI script |

## Make targets

| target | what it does |
|---|---|
| all, netlists | exports build/netlist/CELL.spice for every leaf cell with xschem, typing out schematics first where needed |
| schematics | types out xschem/CELL.sch and CELL.sym from xschem/cells/CELL.cells |
| sim | netlists, then `signoff sim signoff/potq.toml $(BENCH) --corner $(CORNER)` (BENCH osc, cdu, agc or bias, default osc; CORNER tt, slow, cold or fast, default tt) |
| test | `$(PYTHON) -m pytest -q tests` |
| signoff | netlists, then `signoff run signoff/potq.toml` |
| clean | removes build/ and spec/ |

A fresh build folder types out every leaf cell again, because a checkout gives the .cells and .sch files
no useful order in time.

## Status

This is the first cut, sized and run at tt at schematic level. The whole IP oscillates at tt and meets the
freq, amp, settle and idd rows there. THD and the differencing unit's input resistance are missed, and the
nominal phase error at tt is outside its limit. The corners, the mismatch rows, the drawn core, the
Verilog-A model and the trim sweep are not done. Every open row stands in signoff/pending, which CI prints
before the sign-off step. The POTQ design notes give the causes of what is open.
