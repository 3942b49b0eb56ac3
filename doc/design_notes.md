# POTQ design notes

The first cut of POTQ is sized at tt, at schematic level, and has been through full sign-off runs at
all four corners. The problems we ran into on the way are below, each with its cause and what we
changed, or a note that it is still open. A figure given under its testbench name (settle_us,
lag_io2_deg and so on) or under a row name comes from the last full run on the netlists as built, made
after the agc tail moved to iref. The other figures come from scratch runs that are not committed, unless
a section says otherwise.

## Floating rppd body

The kit's rppd symbol ties its body terminal to the global net `sub!`. One testbench left `sub!`
unconnected, which made the operating-point matrix singular. ngspice then fell back to a transient
operating point without stopping, so the run looked normal. Every testbench now ties the net to ground
with `Vsub sub! 0 0`.

## Output resistance at xp

The first PMOS DC sources at xp used L = 0.5 um. Their output resistance pulled Rx far below the
500 kOhm that the ratio budget needs. For scale, R/Rx raises Io2/Io1 by about half its value, so
Rx = 500 kOhm against R = 5 kOhm already costs 0.5%. We replaced them with cascoded PMOS sources.

## Junction areas

Rx and Cx at xp depend on the drain junctions of MCX and MPXC, so we check that the junction areas
reach the devices at all. The cdu testbench prints mcx_cjd_ff, the drain junction capacitance of MCX
(W 16 um) at its operating point. It reads 5.18 fF at tt (4.70 to 5.80 fF over the corners), with the
drain area of 5.44 um^2 that the kit's subcircuit computes from the width.

## CDU current gain

With plain PMOS mirror masters, master and copy sat at different Vds, and the current gain alpha_p of
the differencing unit came out at 0.77. The mirrors are now low-voltage cascodes whose master and copy
sit at equal Vds.

## Loop gain ceiling

When the pair's tail runs out of headroom, a larger tail current stops buying gm, and past that point
gm falls as the tail rises. The amplitude loop then has the wrong sign and runs the tail to its end.
This is the mechanism behind R10 in the POTQ design review. We sized the pair's source node with
headroom at cold and steer the tail only inside the range where gm still rises with it.

## THD sweep leakage

The first THD sweep of the OTA pair read too high because its DFT window ended on a partial cycle, and
the endpoint leakage showed up as harmonics. The sweep now resamples over whole cycles before the DFT,
in the same way as the product measurement (`measure.thd_pct`).

## PMOS input pair

We started with a PMOS input pair. At cold its Vsg is about 0.55 V with the body tied to the source,
and that left z no window between the headroom the pair's tail needs above it and the headroom the CDU's
z output needs below it. The OTA now uses an NMOS pair.

## OTA pair sweep

The figures come from a scratch sweep of the pair alone at tt, with ideal tails and z at 83 mV peak.
The sweep is not committed. The NMOS devices have L = 0.13 um and 4 fingers.

| pair | W | Rs | tail, each side | Gm (mS) | THD (%) |
|---|---|---|---|---|---|
| NMOS | 16 um | 1.5 kOhm | 85 uA | 0.311 | 0.82 |
| NMOS | 16 um | 2 kOhm | 85 uA | 0.265 | 0.54 |
| NMOS | 16 um | 3 kOhm | 85 uA | 0.204 | 0.29 |
| NMOS | 32 um | 1.5 kOhm | 85 uA | 0.344 | 0.92 |
| NMOS | 32 um | 2 kOhm | 85 uA | 0.289 | 0.56 |
| NMOS | 32 um | 3 kOhm | 85 uA | 0.219 | 0.27 |
| PMOS | 40 um | 1.5 kOhm | 85 uA | 0.321 | 0.55 |

More degeneration buys linearity at the cost of gm, and the wider devices give back some of that gm.
Only the 3 kOhm rows come under the 0.3% stretch figure, and both fall well short of the 0.3 mS that
the loop needs with k = 1.5 and R = 5 kOhm. The NMOS rows between 0.26 and 0.31 mS read 0.54 to 0.82%.

## Mirror lag

The p current reaches z through two mirrors (the PMOS p master and the NMOS flip), and the n current
through one. Our first estimate gave every mirror the same lag of phi radians at w0. The extra mirror
on the p path then raises Io2/Io1 by about phi/2, and the lags together pull the frequency down by
about 1.5 phi.

We first drew the PMOS masters at W = 16 um and L = 0.25 um. Current injected at p then reached z
4.8 deg late at 20 MHz, and current injected at n 7.75 deg late, and the loop oscillated at 16.4 MHz
instead of 19.9 MHz. The n path has only one mirror, but seven devices hang on the n master's gate
(z, the four io1 copies and the two agc replicas), so it lags more than the p path. This is the
opposite of the estimate above, and the first tt runs read a ratio of 0.980, below 1. After the later
changes the full run reads 1.010 at tt nominal, and 0.945 to 1.293 over the samples and corners, with
cold the worst (Cold corner, below).

The masters and their copies are now L = 0.13 um at half the width (8 um), which brought the lags to
2.6 deg on the p path and 3.7 deg on the n path. C1 and C2 were then scaled by 0.86 to bring the
frequency back up, to C1 = 1.37 pF and C2 = 2.05 pF. The cdu testbench does not print the two path
lags, so these lag figures come from scratch runs only.

## Tail replica Vds

The PMOS sources that cancel the tails' DC at xp and io2 are set by a replica tail unit through the
ptail diode. At first the replica's drain sat at 0.57 V while the tails sit near 0.2 V, so its current
ran 27% high and z settled 150 mV below vref. The replica branch now has one pair finger on vref above
its tail unit (MRP), so it sits at the tails' Vds. The first replica was also narrow (W = 5 um against
20 um tails), and its threshold differed from the tails' by 37 mV. Every tail is therefore made of
fingers of the same 5 um unit, four for each xp tail and sixteen for each io2 tail.

## vref coupling

vref drives the reference side of both pairs. With 0.5 pF of decoupling and a 6 kOhm source, vref
swung by 4.6% of z through the pairs' gate capacitance, which cost about 3 deg of phase error. vref
now has 2 pF (CV) and comes from a 20 uA replica (MPV).

## Cascode gate lines

The cascode gate lines swung with the signal through the gate capacitance of the 64 um and 128 um
cascodes, vcx by 26% of z and vco by 28%. On that scratch netlist the cdu testbench read a lag_io2_deg
of 6.7 deg at 26 MHz. We put 1 pF on each bias line (vcx and vco in the OTA, vcp and vcn in the CDU,
ptail and vtail). The lines now swing by 4 to 5% and lag_io2_deg reads 5.13 deg at tt. That is still far
above the 0.7 deg that the phase budget gives the z to io2 path, and it stays open.

## z hold level

While hold is asserted, MHZ pulls z to a hold level a little under vref. The level first came through
3 kOhm from a 10 uA replica, and the hold switch pulled it from 0.65 V down to 0.32 V. The hold level
now hangs under vref on the 20 uA replica that also makes vref. At first it sat 60 mV under vref. We
moved it to 0.2 V under (RVH, 10.4 kOhm), so releasing hold kicks z and the oscillation starts near its
final amplitude. settle_us reads 0.32 us at tt, 0.40 us at slow, 0.32 us at cold and 0.76 us at fast.

## agc preset

The agc presets its integrator while hold is asserted, but the bias cell's ready rose about 30 ns after
en, before the preset could charge the integrator capacitor. The loop then started from 0 V and took
2 us to ramp up. ready now passes through an RC of 200 kOhm and 1.5 pF inside the agc (about 300 ns)
before it releases hold, and the preset switch is a transmission gate.

## agc loop filter

With a 5 pF integrator and the zero above the crossover, the amplitude loop ran a limit cycle at about
1.2 MHz. With 1.5 pF it settled, but slowly, because below the threshold only the 0.25 uA up current
moves the filter. The first cut uses 1 pF with 80 kOhm, 0.5 uA up and 5 uA down. At that point settle_us
read 1.10 us at tt, but 2 of the 8 mismatch samples at tt were still moving at 3 us, and the measurement
refused their window. With the hold kick (z hold level, above) and the later fast attack (Fast attack
threshold, below), settle_us reads 0.32 us at tt, and 2 of the 32 sample runs (one at slow, one at fast)
are still refused. The loop is not stable enough either. agc_stable reads 150.9% at tt, 198.7% at fast
and 75.1% at slow against 25%, and at cold the envelope is still moving at the end of the record. This is open.

## Gm ceiling at Rs = 2 kOhm

With Rs = 2 kOhm the pair's Gm saturated near the critical value. Even the largest tail grew the
oscillation by only 2 to 3% per cycle-time constant, and start-up took 2 us. We went to Rs = 1.5 kOhm
(375 Ohm in the x4 io2 pair). The agc then settled the tail near 70 uA, where the pair runs at a
modulation of about 0.4, and THD read 5 to 7% at tt. The pair-alone sweep above promised under 1% at
83 mV and 85 uA, so the pair in the loop does much worse than the pair alone. A later scratch run points
at the agc ripple instead of the pair or xp (THD and the agc ripple, below).

## Cold headroom of the input cascodes

A scratch operating point at cold (ss, -40 C, 1.08 V), not committed, puts p and n at 0.37 V and the
PMOS masters' diode node at 0.45 V. That leaves the input cascodes 0.08 V of Vds, 30 mV under Vdsat,
and the PMOS masters sit 20 mV into triode. No fix is in this cut (Cold corner, below).

## THD and the agc ripple

We first blamed THD on xp clipping. The PMOS cascode MPXC was 64 mV into triode at the xp peak, so we
widened the xp headroom. The xp DC source became a 1:7 PMOS mirror of one nref unit (MNXD, MPXD, MPXS),
which needs less Vdsat than the pref line, the tail-tracking sources doubled in width (MPXT 32 um,
MPIT 128 um, MPTD 8 um) and vco moved up (20 kOhm). xp_src_margin_v now reads -0.4 mV at tt, but THD
did not follow (thd_pct 9.40 at tt, 11.36 at fast, 4.94 at slow and 14.3 at cold).

A scratch run, not committed, points elsewhere. vctl ripples by 100 mV peak to peak at w0, and vtail
by 8.8 mV, which moves the tail current, and with it the OTA's gm, by several percent once a cycle. THD
is open.

## agc filter trials

We tried a slower, better filtered PI in scratch runs: 400 kOhm with 2.5 to 5 pF, and a 50 kOhm, 1 pF
filter on vtail. It cut the ripple but ran a limit cycle at slow and fast, with periods near 1 to 2 us.
The vtail filter alone made the committed loop cycle at every corner. We kept the faster loop. The
comparator has a dead zone below the threshold and gives one pulse per cycle, so there is little room
between ripple and phase margin. A linear peak detector is the likely way out.

## Fast attack threshold

The fast attack first tripped at 10.5 uA (1.3 times the threshold) and sank 20 uA. With that, 4 of the
8 mismatch samples at tt and several at fast had envelopes jumping by 50% or more, because a replica
offset of a few uA let the fast attack fight the main loop. It now trips at 12.8 uA (1.6 times) and
sinks 10 uA. Scratch reruns of the sign-off's sample decks show the same seeds settling, and over the
32 sample runs of the sign-off the runs without a phase or ratio figure fell from 15 to 7, and to 4 once
the agc tail moved to iref.

The step response paid for it. agc_stable read 10.9% at tt with the fast attack at 1.3 times, 54% at
1.6 times, and 151% after the iref change. We keep 1.6 times for now, because far more of the mismatch
runs settle and give a phase and ratio figure, and the agc_stable row stays open.

## Replica offset

The agc replicas copy the z mirror devices at half size (L 0.13 um, 0.26 to 0.52 um^2 of gate), so
their DC offset against the 8 uA threshold is several uA. Over the tt samples the regulated amplitude
spreads from 97 to 139 uA, and the samples of the other corners stay inside that span, while the
nominal runs read 98.6 to 110.0 uA. The amp row judges the nominal runs only and is met, so this is not
in the pending list. The fix in the design review (R13) assumed far better matching. This is open.

## agc tail from iref

The agc's tail base (MNB) and steering tail (MNST) first came from the constant-gm line ngm. That
current falls to 60% of its tt value at cold (7.5 against 12 uA in the bias testbench), and it took the
agc's whole range under the critical tail there, so the nominal cold case and 4 of its 8 samples did not
oscillate. Scratch runs with an ideal tail, not committed, give the critical tail-master current at each
corner:

| corner | critical tail-master current |
|---|---|
| tt | 17.7 uA |
| slow | above 22 uA |
| cold | 19.5 uA |
| fast | about 18 uA |

Both now come from nref, which follows iref and holds at cold. MNB is 1.2 nref units and MNST two, so the
master runs from 12 to 32 uA and sits at 22 uA at the preset. The agc cell has no ngm port any more, and
ngm now serves only the bias cell's start-up and ready. This is the fix that case S3 of the POTQ design
review made for the CDU bias, carried over to the tail. Note that the OTA tail no longer follows the
rppd spread through the constant-gm line, so the agc range alone has to cover it. The tracking of the
trim code in R7 of the same review was never built either. At slow the preset sits under the critical tail, and the loop still settles in
0.40 us. The IP now oscillates at all four corners, and function, freq, amp and settle are met.

## Amplitude loop dynamics

Before this pass the loop rang at cold and fast (envelope periods of about 0.8 us and 0.4 us) and crept at
slow, where one of the eight mismatch samples was still moving by 3.3 % across the osc window. We broke the
loop into its parts and measured each in scratch runs, which are not committed.

| part | what it does | figure |
|---|---|---|
| oscillator envelope | first-order lag, because the OTA's own compression pulls the amplitude to a level set by the tail | vctl held at 2 us, 1 mV step at the MNV gate: +1.7 % with 0.25 us at slow, +3.6 % with 0.15 us at fast |
| tail drive | MNV over RV, 1:2 into MNTM | 1/(I(MNV) (RV + 1/gm)), about 3 per volt at slow and 5.5 per volt at fast |
| peak and valley holds | fast attack on a rising envelope, 1 V/us release on a falling one | pk - pt plus vt - vl moves about 0.27 V per unit of ln(A) |
| pairs and mirrors | weak-inversion pairs, gm/I = 1/(2 n Vt), summed crosswise | mirror node poles estimated near 1.5 MHz with the old 8 to 32 um2 devices |
| PI filter | RZ and CI | zero at 1 MHz |
| tail nodes | s and vtail | poles above 15 MHz |

Two things followed. The crosswise mirrors carry only 50 to 340 nA, and their gate area put a pole at every
mirror node close to the crossover, which is where the phase went at cold and fast. They are now 1 to 2 um2
each, which moves those poles to an estimated 10 MHz. The loop gain also spread by about 3.6 times from slow
to fast. The tail drive gives 1.8 of that, because slow runs 25 % more tail current through a 26 % larger RV,
and the pairs' gm/I falls as 1/T, which gives most of the rest. A gain that rang at fast was far too slow at
slow. The pair tails now come from a small reference (MPGB to MNGD) that copies 5 uA times a triode's
resistance over RGC. The triode's resistance rises with temperature and falls with vdd, so relative to the old
tails slow gets 2.5 times the current, cold 1.3, tt 1.35 and fast 1.04. A DC check also showed that the old
0.25 um and 0.5 um wide tails gave 66 to 88 nA and 44 to 53 nA, not the 35 nA in their comments, because of
the narrow width. The new tails are 0.5 um wide.

The preset was a fixed 9.5 uA in MNV, against 5.3 uA at regulation at cold, 7.1 at tt, 8.5 at slow and 6.8 at
fast (MTR's current in the osc runs, scaled), so the first microsecond at cold and fast started 85 % and 44 %
too hot. A triode (MNVT) under the preset's replica now gives 7.2, 8.0, 10.0 and 7.2 uA at code 16. The
largest start-up envelope in the agc testbench at fast (averaged over 0.2 us) fell from about 270 uA to about
150 uA.

With these changes every mismatch sample of the osc testbench gives its figures at slow, cold and fast, and
the agc testbench gives one at tt, cold and fast. The figures below come from `signoff sim` runs of the
committed cells, each corner on its own (nominal, and eight samples where a range is given).

| corner | osc settle_us | io1_amp_ua | io1_amp_ua over samples | tail_ripple_pct | agc overshoot_pct |
|---|---|---|---|---|---|
| tt | 0.82 | 101.6 | 95.4 to 111.9 | 0.18 | 1.0 |
| slow | 0.99 | 100.2 | 94.0 to 110.9 | 0.20 | refused, -4.1 % across 2 to 3 us |
| cold | 1.35 | 89.6 | 83.2 to 95.5 | 0.59 | 2.1 |
| fast | 0.64 | 107.1 | 100.0 to 118.4 | 0.25 | 0.5 |

The samples settle within 1.51 us at tt, 1.91 us at slow and 1.07 us at fast. At cold, sample 4 takes 2.26 us,
because the release transient drives both holds far past their thresholds, the loop pulls the tail under
critical and the oscillation restarts from 6 uA. idd reads 1.36 mA at tt.

The agc testbench still refuses its first window at slow. After hold is released there, the first cycles of
the kick die within 100 ns and the oscillation grows again from about 28 uA. The pairs saturate while it
grows, the integrator winds up by about 28 mV in 0.3 us, and the envelope overshoots to 125 uA at 1.6 us and
still moves by -4.1 % across 2 to 3 us. The window after the iref step moves by +1.1 %, just over the limit.

The new pairs and mirrors moved the regulated amplitude by corner, and the fast samples reached 124 uA. The
threshold current (MPIT and MPIS) is now 8 % lower, which takes about 4 % off io1 at every corner.

### Attempts that failed

- Degenerated pairs (0.5 uA on each side, 400 kOhm between the sources, 4:1 output mirrors, RZ 50 kOhm, CI 3.2
  pF). Fast settled with 1 % overshoot, but io1 rose to 147 uA at fast and slow still crept. The L = 0.5 um
  cross mirrors sit at 0.2 V against 0.9 V of Vds, and drain-induced barrier lowering in weak inversion gave
  about 100 mV of input offset, which the degenerated pairs (gm/I of 7 per volt) no longer kept small. Mirrors
  of L = 2 to 4 um brought io1 down to 126 uA.
- The same pairs with 2:1 mirrors, RZ 160 kOhm and CI 1.5 pF. Fast settled (0.6 % overshoot) and slow came
  close (-4.9 % across 2 to 3 us), but at cold the oscillation died after hold release. The pairs deliver up
  to 0.5 uA, so RZ kicked vctl 80 mV down when the first deep trough reached the valley hold, and since that
  hold releases at 1 V/us, the tail stayed under critical for 0.3 us. A proportional path fast enough for slow
  needs a kick of at least about 25 mV with weak-inversion pairs, and more with degeneration.
- Doubling the bleeds to 2 uA cured the collapse at cold but gave 2.9 % tail ripple and 40 % overshoot,
  because the bleed sets both the release rate and the sawtooth on the holds.
- Releasing the hold clamps 70 ns after hold with the degenerated pairs, so the release transient is not
  captured, only softened the dip at cold (to 6 uA). Removing the fast attack did not change it.
- Less degeneration (0.25 uA, 200 kOhm) and weak-inversion pairs at twice the current with RZ 200 kOhm and CI
  1 pF both ran limit cycles at cold and fast, with periods of 0.4 to 0.6 us.
- RZ of 300 kOhm with the small mirrors ran limit cycles at cold and fast. The holds respond at once to a
  rising envelope but only at the bleed rate to a falling one, and a large proportional gain turns that
  asymmetry into a limit cycle.
- Releasing the hold clamps about 70 ns after hold with the final loop. Cold sample 4 then settled in 1.68 us,
  but the agc testbench at cold moved by -4.3 % across 2 to 3 us, slow by -8.3 %, and the step overshoot at
  fast rose to 46 %. A preset 7 % or 14 % higher (MPPM 15 or 16 um) brought cold sample 4 only to 2.13 and
  2.00 us.
- CI of 1.28 pF with the final loop. The agc testbench at slow then undershot (+2.4 % across 2 to 3 us, the
  step window passed), and the step overshoot at fast rose to 79 %. CI of 2 pF made slow worse (-6.0 % and
  +4.5 %).
- 4 pF on vtail, with and without 3 pF more on s, and 8 pF on vtail. The tail ripple did not fall (see below),
  the step overshoot at fast grew to 117 % with 4 pF, and the fast corner rang with 8 pF.

### Tail ripple

The tail_ripple row reads MTR's current, and MTR's drain is srep, the source of MRP, whose gate is vref. In a
scratch osc run at fast, vref carried 3.8 mV at f0 and srep 3.2 mV, and through MTR's output conductance that
alone is 0.1 uA, or 0.37 % of MTR's 27 uA. vtail itself carried only 0.07 mV. The agc's own share is small at
fast, so there the row depends on the ripple on vref and on MTR's drain, which are in the OTA.

At cold the agc's share dominates. vtail carried 0.43 mV at f0 in phase with MTR's current, and tail_ripple
read 0.59 % against 0.27 % before this pass. The peak and valley sawtooths (23 and 15 mV at f0) are meant to
cancel where the two pairs' currents meet at dpm and dnm, but the peak side passes one mirror more. With the
old large mirrors both paths were filtered hard at f0. With the small ones the extra mirror's pole near 10 MHz
turns the peak path by an estimated 60 degrees at f0, and the cancellation is lost. Matching the sawtooths'
size (CPK 1.4 pF, 16.8 against 15.1 mV) made it worse (0.64 %), which points at the phase. Every filter that
would help at f0 (vtail, s or vctl capacitance) costs the damping at fast, so this is open.

## Cold corner

At cold (ss, -40 C, 1.08 V) the IP now runs at 15.70 MHz and 107.2 uA, but the headroom at xp and at the
CDU inputs is still short. The xp PMOS cascode MPXC sits 127 mV into triode at the xp peak
(xp_src_margin_v, -147 mV at slow), and the CDU input cascodes about 30 mV (Cold headroom of the input
cascodes, above). A PMOS source in triode lowers Rx, which raises Io2/Io1. The cold runs read a ratio of
1.173 nominal and up to 1.293 over the samples, the worst of any corner, and io2 comes out at 125.8 uA
against 107.2 uA for io1. THD is worst at cold as well, at 14.3%, and sample 8 at cold still does not
oscillate.

Lowering p and n with a wider regulating amplifier made the cold loop worse in a scratch run. The xp DC
point needs a window that still holds at 1.08 V, and that is work for the corner pass. This is open
under ratio and thd.

## Operating point of the osc testbench

With en low most bias lines float, so the osc testbench's operating point converges only through
ngspice's transient fallback, and signoff prints this as a note. The testbench starts with en low, so
the state at 0.1 us is set by the switches and the run itself is defined. The note stands all the same.
