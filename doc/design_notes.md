# POTQ design notes

The first cut of POTQ was sized at tt and run at all four corners, and the corner pass that followed
rebuilt the CDU inputs, the OTA and the agc detector. The problems we ran into on the way are below, in
the order we met them, each with its cause and what we changed. Where a later section changed the
outcome, the earlier one says so in its last paragraph. A figure given under its testbench name
(settle_us, lag_io2_deg and so on) or under a row name comes from the last full run recorded in the
README's results table, unless a section names an earlier run. The other figures come from scratch runs
that are not committed.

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
at its operating point. With MCX at W 16 um it read 5.18 fF at tt (4.70 to 5.80 fF over the corners),
with the drain area of 5.44 um^2 that the kit's subcircuit computes from the width. MCX is now 12 um.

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
opposite of the estimate above, and the first tt runs read a ratio of 0.980, below 1.

The first cut then went to L = 0.13 um at half the width (8 um), which brought the lags to 2.6 deg on
the p path and 3.7 deg on the n path, and C1 and C2 were scaled by 0.86 to bring the frequency back up,
to C1 = 1.37 pF and C2 = 2.05 pF. The matching of those short mirrors was poor (Mirror sizes from the
mismatch figures, below), and the masters are now 12 um at L = 0.25 um with their copies, and the NMOS
flip 4 um at 0.5 um. The cdu testbench prints lag_io1_deg, the z to io1 lag at 20 MHz, which reads 1.10
to 1.13 deg over the corners.

## Tail replica Vds

The PMOS sources that cancel the tails' DC at xp and io2 are set by a replica tail unit through the
ptail diode. At first the replica's drain sat at 0.57 V while the tails sit near 0.2 V, so its current
ran 27% high and z settled 150 mV below vref. The replica branch now has one pair finger on vref above
its tail unit (MRP), so it sits at the tails' Vds. The first replica was also narrow (W = 5 um against
20 um tails), and its threshold differed from the tails' by 37 mV. Every tail is therefore made of
fingers of the same 5 um unit, four for each xp tail and sixteen for each io2 tail.

The ptail diode MPTD itself sat at a larger Vsd than its copies MPXT and MPIT, which matters at cold
(Where the THD comes from, below). It now has a cascode on vco (MPTC) at MPXC's current density, so it
sits at its copies' Vsd.

## vref coupling

vref drives the reference side of both pairs. With 0.5 pF of decoupling and a 6 kOhm source, vref
swung by 4.6% of z through the pairs' gate capacitance, which cost about 3 deg of phase error. vref
now has 2 pF (CV) and comes from a 20 uA replica (MPV).

## Cascode gate lines

The cascode gate lines swung with the signal through the gate capacitance of the 64 um and 128 um
cascodes, vcx by 26% of z and vco by 28%. On that scratch netlist the cdu testbench read a lag_io2_deg
of 6.7 deg at 26 MHz. We put 1 pF on each bias line (vcx and vco in the OTA, vcp and vcn in the CDU,
ptail and vtail). The lines then swung by 4 to 5%, and lag_io2_deg read 5.13 deg at tt. The rest of that
lag came from the tails' coupling into vtail, and a neutralization now cancels it (Tail coupling into
vtail, below).

## z hold level

While hold is asserted, MHZ pulls z to a hold level a little under vref. The level first came through
3 kOhm from a 10 uA replica, and the hold switch pulled it from 0.65 V down to 0.32 V. The hold level
now hangs under vref on the 20 uA replica that also makes vref. At first it sat 60 mV under vref. We
moved it to 0.2 V under (now RVH, 20.8 kOhm on 10 uA), so releasing hold kicks z and the oscillation
starts near its final amplitude.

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
are still refused. The loop was not stable enough either. agc_stable read 150.9% at tt, 198.7% at fast
and 75.1% at slow against 25%. The comparator and charge pump have since given way to a linear detector
(Peak and valley detector, below).

## Gm ceiling at Rs = 2 kOhm

With Rs = 2 kOhm the pair's Gm saturated near the critical value. Even the largest tail grew the
oscillation by only 2 to 3% per cycle-time constant, and start-up took 2 us. We went to Rs = 1.5 kOhm
(375 Ohm in the x4 io2 pair). The agc then settled the tail near 70 uA, where the pair runs at a
modulation of about 0.4, and THD read 5 to 7% at tt. The pair-alone sweep above promised under 1% at
83 mV and 85 uA, so the pair in the loop does much worse than the pair alone. A later scratch run points
at the agc ripple instead of the pair or xp (THD and the agc ripple, below). The OTA now has four tail
units a side and 1.07 kOhm between the sources, and regulates at a modulation near 0.5.

## Cold headroom of the input cascodes

A scratch operating point at cold (ss, -40 C, 1.08 V), not committed, puts p and n at 0.37 V and the
PMOS masters' diode node at 0.45 V. That leaves the input cascodes 0.08 V of Vds, 30 mV under Vdsat,
and the PMOS masters sit 20 mV into triode. The inputs were later lowered to about 0.25 V (Input
stack at cold, below).

## THD and the agc ripple

We first blamed THD on xp clipping. The PMOS cascode MPXC was 64 mV into triode at the xp peak, so we
widened the xp headroom. The xp DC source became a 1:7 PMOS mirror of one nref unit (MNXD, MPXD, MPXS),
which needs less Vdsat than the pref line, the tail-tracking sources doubled in width (MPXT 32 um,
MPIT 128 um, MPTD 8 um) and vco moved up (20 kOhm). xp_src_margin_v now reads -0.4 mV at tt, but THD
did not follow (thd_pct 9.40 at tt, 11.36 at fast, 4.94 at slow and 14.3 at cold).

A scratch run, not committed, points elsewhere. vctl ripples by 100 mV peak to peak at w0, and vtail
by 8.8 mV, which moves the tail current, and with it the OTA's gm, by several percent once a cycle. This
led to the linear detector (Peak and valley detector, below).

## agc filter trials

We tried a slower, better filtered PI in scratch runs: 400 kOhm with 2.5 to 5 pF, and a 50 kOhm, 1 pF
filter on vtail. It cut the ripple but ran a limit cycle at slow and fast, with periods near 1 to 2 us.
The vtail filter alone made the committed loop cycle at every corner. We kept the faster loop. The
comparator has a dead zone below the threshold and gives one pulse per cycle, so there is little room
between ripple and phase margin, and we went to a linear detector (Peak and valley detector, below).

## Where the THD comes from

With the ripple down (tail_ripple_pct 0.19 at tt), the osc testbench at tt still read thd_pct 2.29, with
h2 at 1.86% and h3 at 1.33% of io1's fundamental. To split it we used scratch copies of the osc
testbench, not committed, which print the harmonics of every branch current in the signal path, and
variants in which one block was made ideal.

| scratch osc run at tt | thd_pct | h2 (%) | h3 (%) |
|---|---|---|---|
| as built | 2.29 | 1.86 | 1.33 |
| xp tails replaced by ideal sources that follow the tail replica | 2.45 | 2.00 | 1.43 |
| CDU and z copies replaced by ideal current arithmetic, xp pair balanced | 0.95 | 0.30 | 0.90 |
| every CDU mirror master and copy at half its W and L | 1.50 | 1.08 | 1.04 |
| RXS at 1.36 kOhm and RIS scaled with it, MPTC in place | 1.96 | 1.83 | 0.71 |
| ideal unity-gain buffers from dn, dp and gnf to the copies' gates, MPTC in place | 1.43 | 1.00 | 1.01 |
| the same buffers with RXS at 1.36 kOhm | 1.10 | 1.00 | 0.46 |

Note that the all-pass passes the harmonics of the xp current to io1 at full size, and the loop gain at
k w0 is 1/k of that at w0, so a harmonic made anywhere in the loop comes round again. At tt the loop
raises h2 by about 1.5 and h3 by about 1.2.

Most of h2 comes from the CDU mirrors. A diode node such as dn swings by 47 mV with 5 to 6% of h2,
because the input current is modulated by 47% and Vgs follows its square root. The gates on the node
(the master, the z copy, four io1 copies and two replicas, 21 um^2 of PMOS gate at dn) draw C dV/dt from the input before it reaches the master, and the
copies reproduce the master's current. The linear part of that current is the mirror lag, and the h2
part comes to about 0.85% of the signal on the n path and 0.9% on the p path. It shows as the step in
h2 between MCN and MPN2, which carry the same branch current (0.91% and 1.64%). The n and p currents are
in quadrature, so their squares are in antiphase and the two errors add in io1. The error goes with
the gate area on the node times the modulation. Halving W and L quarters the area and cuts h2 to 1.08%,
but it doubles the mirror sigma, which the ratio and phase rows cannot take. Shorter and wider devices
at the same area (L 0.72 times, W 1.39 times) changed nothing (2.27% at tt). A lower modulation needs
more bias in every copy.

Most of h3 comes from the xp pair. The agc sets the tail where Gm reaches its critical value, which
puts the pair at a modulation of 0.49 at tt and 0.58 at cold, and the pair alone then gives about 1.3%
of h3. A larger RXS makes the agc settle at a larger tail (72 uA against 56 uA at tt), so the tails carry
about 160 uA more in all and sit 15 mV into triode at tt. It was not kept.

We also tried to give only the loop's pair the lower modulation, in scratch runs. With RXS at
1.36 kOhm and the io2 tails cut to 13 units (RIS 0.27 kOhm, MPIT scaled with them), thd_pct read 1.93
at tt, 1.48 at cold and 2.28 at fast. The io2 pair then compressed more than the xp pair, so io2/io1
read 1.087 at tt, the phase error moved by about -0.9 deg (-1.9 deg at cold nominal), and MTXA sat
20 mV into triode at tt. With five-unit xp tails, RXS at 1.51 kOhm and RIS at 0.38 kOhm, the ratio came
back (0.99 at tt) and cold read 1.01%, but the agc settled the tails at 88 uA (xp) and 285 uA (io2) at
tt, far over the supply budget and 31 mV into triode. Neither was kept.

At cold the pair itself also made about 1.8% of h2, because it sat off balance. Its z side carried
6.4 uA more than its reference side, which is the error of the xp DC sources against the n input's
sink. Most of that error came from MPXT, which ran 9% under two replica units at cold (5% at tt),
because MPTD sat at 0.50 V of Vsd against 0.18 V for MPXT. MPTD now has a cascode of its own on vco
(MPTC), MPXS was trimmed to 64 uA and MPIT to 2% under four MPXT. The cold imbalance fell to 3.9 uA and
thd_pct at cold from 2.71 to 2.37 (osc testbench, nominal), while tt reads 2.31 and fast 2.81.
An ideal servo that held the pair balanced at every corner (scratch runs) read 2.40 at tt, 2.33 at
cold and 2.83 at fast, because the h3 of the lower tail took back what the h2 gave, so a DC correction
loop for the balance would not pay for itself.

Within the supply and matching budgets no sizing we found brings thd_pct under 1%, and the row stays open.
The buffer runs show what it takes. With the copies' gates driven from a buffer, so that only the
master's own gate loads each diode node, thd_pct reads 1.43 at tt, 1.92 at cold and 1.65 at fast. With
the larger tail as well it reads 1.10, 1.00 and 1.19, and the tail then sits at 89 uA at tt, far over
the supply budget. Gate-driven mirrors and a transconductor that is linear at a modulation of 0.5 are
both needed, and the residual h2 of about 1% then comes from the masters' own gates and from the
second mirror on the p path.

## Fast attack threshold

The fast attack first tripped at 10.5 uA (1.3 times the threshold) and sank 20 uA. With that, 4 of the
8 mismatch samples at tt and several at fast had envelopes jumping by 50% or more, because a replica
offset of a few uA let the fast attack fight the main loop. It now trips at 12.8 uA (1.6 times) and
sinks 10 uA. Scratch reruns of the sign-off's sample decks show the same seeds settling, and over the
32 sample runs of the sign-off the runs without a phase or ratio figure fell from 15 to 7, and to 4 once
the agc tail moved to iref.

The step response paid for it. agc_stable read 10.9% at tt with the fast attack at 1.3 times, 54% at
1.6 times, and 151% after the iref change. With the linear detector the fast attack trips at 1.4 times
the regulated replica peak (MPF, 17.5 uA) and sinks 2.5 uA, because a stronger pull ran that loop into a
limit cycle.

## Replica offset

The agc replicas copy the z mirror devices at half size (L 0.13 um, 0.26 to 0.52 um^2 of gate), so
their DC offset against the 8 uA threshold is several uA. Over the tt samples the regulated amplitude
spreads from 97 to 139 uA, and the samples of the other corners stay inside that span, while the
nominal runs read 98.6 to 110.0 uA. The replicas are now sized from the mismatch figures (1.5 um^2
PMOS, 1 um^2 NMOS), and the detector's reference follows rep1's own DC (Peak and valley detector, below).
The own amp_samples row judges every sample.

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
trim code in R7 of the same review was never built either. At slow the preset sat under the critical
tail, and the loop still settled in 0.40 us. The IP then oscillated at all four corners. The tail drive
has since moved to the PI output alone (Tail drive and iref steps, below).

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
On the extracted core with the bias-line filter the slow run gives its figure (see Bias-line filter).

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

In the first cut, at cold (ss, -40 C, 1.08 V), the IP ran at 15.70 MHz and 107.2 uA, but the headroom at xp and at the
CDU inputs is still short. The xp PMOS cascode MPXC sits 127 mV into triode at the xp peak
(xp_src_margin_v, -147 mV at slow), and the CDU input cascodes about 30 mV (Cold headroom of the input
cascodes, above). A PMOS source in triode lowers Rx, which raises Io2/Io1. The cold runs read a ratio of
1.173 nominal and up to 1.293 over the samples, the worst of any corner, and io2 comes out at 125.8 uA
against 107.2 uA for io1. THD is worst at cold as well, at 14.3%, and sample 8 at cold still does not
oscillate.

Lowering p and n with a wider regulating amplifier made the cold loop worse in a scratch run, because
the amplifier's own output could not reach the cascode gate (Input stack at cold, below).

## Input stack at cold

At cold the first cut's input stack did not fit 1.08 V. p and n sat one Vgs of the regulating
amplifier up (0.37 V), and the diode-plus-cascode PMOS master took the rest. Over the last us of the cold
run MCN and MCP sat 108 and 84 mV under Vdsat, the PMOS masters and copies 66 to 93 mV under, for about
half of every cycle.

The regulating amplifiers now have PMOS input pairs, so p and n can sit near 0.25 V (set by vri, 5 uA
into RBR), and MCP and MCN are wide (16 um at L 0.13 um) to run in weak inversion with a low Vgs. Our
first version of that amplifier had a plain NMOS load, and its output reached only 0.625 V at cold,
while the cascode gates need 0.74 to 0.76 V. The amplifiers are now folded cascodes (MFP, MKP, MLP and
the n side), whose output reaches about 0.82 V at cold. The PMOS masters went to L 0.25 um, and each
stack's cold sum is written beside it in cdu.cells.

## Input resistance at slow

With 5 uA in each regulating amplifier, rin_p and rin_n read 279 and 310 ohm at tt and 440 and 504 ohm at
slow. The amplifier's loop gain at 60 MHz was about 7. We raised the amplifier tails to 60 uA, split
40/20 between the input device and the dummy half (MAP1, MAP2), so the input side gets most of the gm,
and put 5 pF on each tail node (CSP, CSN) to hold it above 20 MHz. MCP at 30 uA gave only 0.61 to 0.79 mS
and left rin over 100 ohm at slow whatever the amplifier did, so the inputs now run at 42 uA. The p
amplifier's pair is narrower than the n one (MAP1 5.5 um, MAN1 8 um), because C1 puts xp's capacitance
on p and cost the p loop its margin. rin_p now reads 57 to 95 ohm and rin_n 53 to 87 ohm, with pm_p at
least 46.9 deg and pm_n at least 50.4 deg.

## Input resistance at the crossing corners

The crossing runs (`make crossings`) read rin_p 101.9 ohm at ss, 125 C, 1.08 V with low rppd and cmim,
where |Zp| rises from 68 ohm at 20 MHz to its peak at the 60 MHz band edge. The low rppd pulled the fold
cascode bias vkn down and left MFP about 40 mV less Vds. A wider MAP1 (6 um) gave 99.7 ohm but only 45.4
deg of pm_p at ff, -40 C with high rppd, and a 70 uA amplifier tail or a lighter load (MLP 2 um at
0.25 um) pushed pm_p under 45 deg at cold. A narrower fold cascode (MKP 4 um) read 112 ohm. RBK now is
73 kOhm, which gives MFP 75 mV over Vdsat at that corner, and rin_p reads 97.0 ohm there, with pm_p at
least 46.2 deg over the corners in the cdu testbench.

## Mirror sizes from the mismatch figures

The first cut's mirrors, z copies and replicas were L 0.13 um with 0.26 to 1 um^2 of gate, and over the
tt samples the ratio spread from 0.971 to 1.079 and the phase from 0.31 to 4.65 deg. Each matched
device is now sized from the kit's mismatch parameters, with sigma(dI/I) = sqrt((gm/I dVt)^2 + dbeta^2),
where dVt is 3.9 mV um (NMOS) or 2.2 mV um (PMOS) over sqrt(W L), and dbeta 0.5 or 0.33 % um. With gm/I
of 10.7 for the PMOS mirrors and 9.6 for the NMOS flip at tt, a 3 um^2 PMOS master gives 1.4 % and a
2 um^2 NMOS flip 2.7 %. The area and sigma stand beside each device. The ratio now reads 0.948 to 1.03
and the phase -1.99 to +1.1 deg over the 32 sample runs.

## Peak and valley detector

The comparator and charge pump of the first cut put one charge packet per cycle into the filter, which
modulated the tail at f0 (THD and the agc ripple, above). The agc now follows rep1's crests with a
linear peak follower (MNPK into CPK, 1 pF with a 1 uA bleed) and a valley follower (MPVL into CVL). The
two are recharged in opposite half-cycles, so their summed ripple sits at 2 f0. rep1 works into 16 kOhm
(RD) around vr, which follows rep1's own DC through 200 kOhm and 0.5 pF (RF, CF), so the replica's DC
offset drops out.

Three things went wrong on the way. An NMOS difference pair on the peak hold had no headroom at cold, so
the peak side compares through a PMOS pair (MPQ1, MPQ2) and the valley side through an NMOS pair (MNQ1,
MNQ2), summed crosswise into vctl. The followers' own Vgs put the held crests 45 to 60 mV off, which
regulated io1 to 124 uA at slow. The threshold levels now pass through followers of the same size and
bleed (MNPR, MPVR), so the Vgs cancels. Hold capacitors released from a rail recovered at about 0.1 V/us,
too slow for the 2 us settle, so during hold they are clamped to the threshold followers (MNCP, MNCV,
MPCV).

The loop gain is set by the tails of the two pairs, and the PI filter is 100 kOhm and 1.6 pF. How the
loop was damped, and why the tail ripple is still over 0.1%, is in Amplitude loop dynamics, above. The
threshold followers' bleeds and the threshold current changed later (Amplitude over temperature and
supply, below).

## Tail drive and iref steps

With the tail master taking a base from nref and a steered part from vctl, an iref step reached the tail
at once, ahead of the loop, and the envelope overshot. The tail drive now follows vctl alone (MNV over
RV, mirrored 1:2 into the master MNTM), so an iref step reaches the amplitude only through the threshold,
which is filtered by RPT and CPT (0.3 us) to stay slower than the PI zero. At slow the step still lifts
io1 by 15% and then dips by 18% in the agc testbench.

## Tail coupling into vtail

The z-side sources of the pairs follow z and pull the tail gates through the tails' Cgd, and the one-unit
agc master cannot hold vtail at 20 MHz. That put a few percent of f0 ripple on every tail and lag on io2.
The z-side drains swing against z, so a cmim from each of them feeds the opposite charge back to the tail
gates (CNX, CNI). MOS capacitors tracked the Cgd better, but their voltage dependence put about 1% of h2
into the tail currents. The io2 tails then moved to their own gate node behind 10 kOhm (RTI), and CNI
drives that node past neutral, so it takes about 1.2 deg of lag off io2 while the loop's own tails stay
quiet. lag_io2_deg reads 0.25 to 1.86 deg over the corners, against 5.13 deg in the first cut.
CNI was raised once more for the drawn core (see Phase and ratio on the drawn core), and it is now the
overlap capacitance of an NMOS, MNI (see Phase error over the corners).

## Output DC

io2 carries four times the error between the xp DC source (MPXS) and the n input's sink (MSX), and the
first cut put -31 uA into the io2 load at tt. MPXS is now a mirror of four nref units whose master sits at
MPXS's own Vds (MNXC, MPDC), and MPIT is 3% over four MPXT. io2_dc_ua reads -1.9 uA at tt and -3.5 uA at
fast. Over the mismatch samples it spreads from -25.5 to +16.1 uA, which no row judges.

## Trim code and the preset

At trim code 0, R is 0.744 of nominal and the critical gm rises by 34%, so a fixed preset either starts
code 0 too low or code 31 too high. A 10 uA line into fixed units plus the code's binary-weighted units
(MNK, MNK0 to MNK4) sets the preset current, and vpre comes from a replica of the tail drive, so it
follows rppd too. The first version used 24 fixed units, so the preset scaled as 1/(24 + code), like 1/R,
and left code 0 without a start at slow and cold. Raising the preset by 9% with wider preset switches was
the first attempt.

The trim runs of `make trim` then showed that the regulated tail does not follow 1/R. Scratch runs with
8 us of record, not committed, read the replica tail current (MTR) at regulation:

| corner | code 16 | code 0 |
|---|---|---|
| slow | 34 uA | none, no start with the tail at its 90 uA limit |
| cold | 21.1 uA | about 47 uA |
| fast | 27.2 uA | about 57 uA |

So 34% more gm takes 2.1 to 2.2 times the tail, because the pair's gm rises only as about the 0.4th
power of its tail once the tails and MPXC lose their headroom. At slow the tail never reaches the
critical gm of code 0, and the decaying kick is gone by 1 us. The second attempt uses 12 fixed units, so
the preset doubles from code 16 to code 0 (MNKP 27 units keeps code 16 at 9.6 uA). Code 31 still starts
and settles at slow, cold and fast, but code 0 does not settle within the 4 us record at cold and fast
and does not start at slow. The figures are in the long runs record. This needs more headroom in the OTA
at high tail currents, which is the same shortfall as the slow saturation margin. The crossing runs show
it once more: at 125 C and 1.08 V with low rppd the IP does not start at ss or ff (long runs record,
Crossing corners).

## Saturation margin at slow

At slow (ss, 1.08 V, 125 C) the osc testbench reads sat_margin_mv -96.9 at nominal. Nearly every stack
is short, not one device. The worst devices are MPXC (-96.9 mV), MNZ1 (-54.4), MNO1A (-53.7), MNF1
(-50.4), MTIA (-43.6), MTXA (-41.0), MPZ2 (-38.7), MPO1A (-38.4), MPZ1 and MPN1 (-35.9), MCI (-32.3),
MNF2 (-29.8), MPF1 (-28.1) and MPP1 (-26.6). In the xp stack the tail, pair and cascode, xp's swing of
0.23 V peak to peak, MPXC and MPXS need about 0.11 V more than the supply, and the z and flip stacks
are short as well. Moving a bias line only trades one device of a stack against another.

A first scratch probe at slow, not committed, drove the flip mirror alone with 20 to 60 uA, because the
flip current swings from about 21 to 57 uA. With a fixed cascode bias on vcn, no size of MNF1 and MNF2
and no RBN kept both devices above Vdsat over the whole swing (best about -41 mV), because MNF1's margin
falls as MNF2's rises. A self-biased cascode, with an rppd resistor between the cascode gate node and the
master gate so that Vds1 = Vgs1 + I R - Vgs2, did better on the bench: MNF2 at 48 um and L 0.25 um with
rppd w 0.5 um, l 6 um gave -9.5 mV at slow and +6.9 mV at cold.

We then tried the self-biased cascode in the whole loop, in a scratch osc run at slow, not committed. MPF2 fed
the cascode gate node, an rppd resistor ran from there to gnf, vcn became that node for every NMOS
cascode, and the vcn bias and CBN were removed. The cascodes stayed at 12 um, like the copies'.

| resistor | MNF1 margin | MPF2 margin | thd_pct |
|---|---|---|---|
| none (as built) | -50.4 mV | 99.4 mV | 1.37 |
| 2.1 kOhm | -79.6 mV | above -41 mV | 1.61 |
| 3.1 kOhm | -61.2 mV | -92.0 mV | 1.75 |
| 4.2 kOhm | -41.7 mV | -138.1 mV | 3.26 |

The resistor's drop lifts the drain of MPF2, so the PMOS flip copy loses what MNF1 gains, and the cascode
gates of the copies load the p path's input, which adds h2. It was not kept.

Together with the earlier rebalancing of the cascode bias lines (vcp, vcn and vco, which only moved the
deficit between devices), these are three recorded attempts on sat_margin at slow. The xp stack alone is
about 0.11 V short of 1.08 V, so the row needs fewer stacked devices or less swing at xp, which is a change
of architecture. The CDU's cold figure (MPZ2, -19.5 mV) has no slack either: splitting vcp leaves both
MPZ devices near -4 mV, and a lower vref pushes the tails at tt under zero.

## Operating point of the osc testbench

With en low most bias lines floated, so the osc testbench's operating point converged only through
ngspice's transient fallback, and signoff printed this as a note. Every bias line of every block is now
pulled to a rail while en is low, and the operating point converges by gmin stepping. The osc testbench
prints idd_off_ua, the supply current before en rises.

## Core layout

The core (cdu, zcopy, ota, C1 and C2) is drawn by a Magic script that reads every device's size and nets
from the leaf netlists, so a resized device needs no edit in the layout. The script holds only the rows,
the matching groups and the wiring, and it stops with the device's name when a netlist gains a device
that no row places. `make layout` writes the GDS, and the core measures 247.2 by 591.4 um.

The rows run from the OTA at the bottom to the cdu and the z copies at the top, with the C1 and C2 array
between them. The OTA's tail sources and input pairs are ABBA groups with a dummy at each end, and the
tail replica sits between the two tail groups. The ptail diode MPTD and its cascode MPTC sit beside the
copies MPXT and MPIT. C1 and C2 are five equal MIM units of 21.36 um, interleaved in one row (C2, C1, C2,
C1, C2) and closed in by a ring of dummy units. In the cdu each input stage's amplifier device is split
around its dummy half (MAP1, MAP2 and the n side) in the cascode row, beside its fold devices, and the
gnf, dn and dp mirrors keep their masters in the middle of their copies, with the vcn and vcp cascodes in
rows of the same order beside them. Every MOS has its own guard ring, and every rppd is folded into
segments of at most 25 um.

Each terminal rises or falls on a metal3 strap to a metal4 track in the channel above or below its row.
A net with more than one track joins them on a metal5 spine. Since the MIM units use metal5 for their
bottom plates, a spine that would cross a MIM row, and every port, runs in a column at the left of the
rows, and every other spine runs over its own devices. The nets of the cascode loops and the oscillator
(gn, gp, p, n, z, xp and the OTA's inner nodes) take the tracks nearest their rows.

The input impedance of the drawn core is checked in the core's own sign-off configuration, with the
oscillator loop opened at xp (the rin_n row, at most 100 ohm). The figures below come from
`signoff sim signoff/core.toml rin --corner tt,slow,cold,fast --samples 0` (with `--schematic` for the
second column). rin_p and the cascode loops come from the cdu testbench, as described under "Cascode loops
on the drawn core" below.

| corner | rin_n drawn | rin_n schematic |
|---|---|---|
| tt | 63.9 ohm | 61.6 ohm |
| slow | 88.0 ohm | 83.5 ohm |
| cold | 56.6 ohm | 55.6 ohm |
| fast | 52.3 ohm | 51.4 ohm |

The wiring adds about 5 ohm to rin_n at slow, and about as much to rin_p in the cdu testbench. Before the
steps in that subsection, a scratch copy of this testbench with the test current moved to p read 104.4
ohm for rin_p at slow on the drawn core. The cascode gate nodes gp and gn are the nets that matter. In
the same scratch deck, 20 fF more on gp raises rin_p at slow by 39 ohm and 20 fF on the fold node fap by
2.8 ohm, while 20 fF more or less on p moves it by under 0.1 ohm. So for rin the p node's 73 fF of
wiring, which runs from the C1 units along the array's channel to the left column and up to the cdu rows,
can stay as it is, and gp (6.6 fF) and gn (6.3 fF) are the nets to keep short. The cascode loops' margins
depend on p and on the fold nodes as well, as described under "Cascode loops on the drawn core" below.

The problems we met while drawing the core are below, in the order we met them. The figures given for
the older layouts come from scratch variants of the script as it stood before the last step below
(rin_n 92.8 ohm at slow), with only that one change put back, each built, extracted and run through the
same testbench at slow. They are not committed.

### Integer finger width

The first device table gave total widths as whole numbers, and Tcl divides two integers as integers, so
the finger width of a device whose total did not divide evenly by its finger count was cut down. The
width is now taken as a real number in microns before the division and passed to the generator with two
decimals.

### Stale cells

Magic's `load` picks up any .mag file of the same name in its working folder, so a rerun brought back
cells of the previous run. The script now deletes every .mag and GDS file in build/layout before it
loads the top cell.

### EXTBlock over the guard contacts

Magic writes rppd without the EXTBlock layer, so it is added to the GDS afterwards. Our first EXTBlock
covered the whole resistor cell, guard ring included. The DRC deck takes every contact under an
EXTBlock that covers an rppd for a resistor contact, so the ring's contacts broke Rppd.c. The EXTBlock
now covers only the resistor's poly and marker, grown by 0.18 um.

### DRC errors of the generated devices

The kit's device generators, used as they are, gave several metal errors once the straps were added.
On long gates the full-length source and drain vias came within 0.15 um of the metal2 gate strap
(M2.b), so the vias are shortened at each end. A single finger's gate pads, and the source and drain
strips of a narrow finger, are under metal2's minimum area (M2.d), so the script adds its own metal2
pads there. The gate via of a narrow finger steps out, clear of the source and drain straps (M3.b).
Short metal4 tracks grow to the minimum area, and every spine is at least a micron long for the same
reason on metal5.

### Long spines

The first wiring ran every spine in the column at the left of the rows, and rin_n read 166 ohm in the
core's rin_n row (`signoff run -j 1 signoff/core.toml`). Spines that cross no MIM row now run over
their own devices. With every spine in the column again, the script reads 98.6 ohm at slow, against
92.8 ohm without that change. The rest of the gain from 166 ohm came with later steps (the nearest tracks for the
critical nets and the ones below), which we did not measure one by one.

### Bias resistors far from the cdu

The cdu's bias resistors and caps first shared the OTA's resistor and cap rows at the bottom, so vkn, vcp
and vcn ran from the bottom rows up to the cdu. With them back in those rows, vkn carries 148.9 fF of wiring
(37.8 fF as built) and vcp 172.9 fF (65.7 fF), with 43.2 fF between the two, and rin_n reads 94.8 ohm at
slow. They now sit in two rows just below the cdu devices they bias.

### pref spine beside z

With the spines in port order, pref, the last port, got a column 4 um from z, the first signal net that
crosses the array, with only the OTA's vti spine between them. The 3.6 fF between pref and z closes a loop from z through pref into the tails of the cdu's
amplifiers, and rin_n read 133.8 ohm at slow with its peak at 0.75 MHz, far below the band edge where it
peaks otherwise. The bias lines now take the first columns, each beside a supply (nref, vss, pref, vdd),
and the static controls en, hold and vtail keep them apart from the signal spines. pref and z now share
0.11 fF.

### Neutralization caps far from the OTA

CNX and CNI first sat at the far end of the OTA's cap row, so the pair drains dxa and dia ran the length
of the row to reach them. dxa carried 53.6 fF of wiring, 20.6 fF of it to dia, against 24.3 fF and less
than 1.1 fF to dia with the caps at the near end, nearest the pairs, where they are now. rin_n does not
move with this (92.8 ohm at slow either way).

### Long straps on the cascode gates

The cdu's cascode row first had its devices' bottoms aligned. gp and gn rise to the channel above the
row, so the straps from the short devices on them (MKP, MLP, MXA and the n side) climbed past the tall
cascodes MCP and MCN, and gp carried 8.6 fF and gn 8.3 fF of wiring. Moving the gp track nearest the
row only traded 0.3 fF between the two nets. The row now aligns its devices' tops, which brought gp to
6.6 fF and gn to 6.3 fF, rin_n at slow from 92.8 to 89.5 ohm and rin_p from 108.3 to 104.4 ohm.

The agc's pair-tail reference (qb, qp, qn) later came in without switches of its own, and three of the
eight cold samples fell back to the transient operating point again. One of them read a ratio of 1.063,
which the same seed no longer gives once the reference is held at the rails while en is low (MNX17, MPX18,
MNX19).

### Cascode loops on the drawn core

The cdu testbench reaches the core's nets by name, so its input impedances and its two regulated-cascode
loops can be run on the extracted core as well as on the schematic. The figures below come from
`make layout` followed by `signoff sim signoff/potq.toml cdu --corner tt,slow,cold,fast --samples 0`
(with `--schematic` for the last two columns), before and after the steps in this subsection.

| corner | pm_p before | pm_p after | pm_n before | pm_n after | pm_p schematic | pm_n schematic |
|---|---|---|---|---|---|---|
| tt | 31.5 deg | 55.4 deg | 47.8 deg | 56.1 deg | 66.3 deg | 60.5 deg |
| slow | 33.5 deg | 57.9 deg | 50.7 deg | 60.1 deg | 68.3 deg | 64.5 deg |
| cold | 28.7 deg | 53.8 deg | 48.6 deg | 57.4 deg | 66.0 deg | 61.5 deg |
| fast | 30.6 deg | 53.9 deg | 44.6 deg | 52.5 deg | 64.7 deg | 56.5 deg |

| corner | rin_p before | rin_p after | rin_n before | rin_n after | rin_p schematic | rin_n schematic |
|---|---|---|---|---|---|---|
| tt | 72.5 ohm | 65.8 ohm | 66.5 ohm | 65.6 ohm | 62.5 ohm | 62.8 ohm |
| slow | 99.5 ohm | 90.8 ohm | 91.5 ohm | 89.9 ohm | 85.3 ohm | 84.9 ohm |
| cold | 59.9 ohm | 55.9 ohm | 54.9 ohm | 55.7 ohm | 55.4 ohm | 55.1 ohm |
| fast | 59.1 ohm | 54.0 ohm | 54.5 ohm | 54.0 ohm | 52.1 ohm | 52.5 ohm |

Before these steps the p loop crossed unity near 840 MHz at cold and the n loop near 470 MHz. Above a
few hundred MHz both loops show the same phase, so the p loop lost its margin simply by crossing higher.
The n loop crosses lower because n carries more load (the rtrim array's capacitance to the substrate and
the larger sinks MSN and MSX), which lowers that loop's gain above about 100 MHz with little phase lag at
the crossover. At 840 MHz every femtofarad counts. In scratch copies of the extracted netlist, dropping
all wiring capacitance of the fold node fap gave 7 degrees at cold, of p 6 degrees, and of xp 4 degrees,
since C1 ties xp to p at those frequencies. Even with every wiring capacitor removed, pm_p only reached
46 degrees, so the layout alone could not reach the target.

The fix came in three steps:

- Each input pair now sits in the cascode row beside its current source and fold key (MFP and MKP, MFN
  and MKN), and the keys take their sources up with their drains. The fold node is one 21 um track in
  one channel instead of three tracks and a spine, and pm_p at cold gained 2 degrees. fap still carries
  13.3 fF, most of it inside the devices, to MAP1's well (sap) and between MKP's source and drain straps.
- A series RC on each input (RDP and CDP on p, RDN and CDN on n) acts as a resistive shunt above its
  corner. It lowers the loop gain there, so the p loop now crosses below 600 MHz, where the wiring costs
  less phase. Since the corner sits well above 60 MHz, rin barely moves.
- With that margin, MAP1 and MAP2 take MAN1's and MAN2's widths, which brings rin_p at slow under
  91 ohm. MLP and MLN have two fingers with the drain between them, which takes about 1 ohm off rin_p
  at slow.

The shunt also loads p at 20 MHz, and that loss shows up in thd. In the osc
testbench at tt on the extracted core (scratch copies with single resistors taken out), thd_pct read
2.03 without either RC, 2.01 with RDN and CDN alone, and 2.26 with a first RDP and CDP of 1.2 kOhm and
2 pF (about 70 uS of loss at 20 MHz). With 1 pF it read 2.12. RDP at 0.8 kOhm and CDP at 1 pF bring the
loss down to 12 uS and still give the p loop more margin than the first pair, since a smaller resistor
damps more above the corner. thd_pct then reads 2.11 at tt in the committed testbench.

We tried a few other things that did not work out:

- With C1's bottom plate on xp, p's capacitance to vss fell from 47.8 to 24.1 fF. However, p then took
  C1's top-plate track beside z in the array's channel (p to z rose from 6.0 to 14.4 fF), and xp, which
  C1 couples back to p, took the bottom plate. pm_p at cold rose by only 0.9 degrees, so the bottom
  plate stays on p.
- Letting MKP and MKN keep the split style (sources down) in the new row cut gp from 7.1 to 5.7 fF but
  split fap again (14.5 fF). rin_p at slow rose from 97.9 to 98.7 ohm and pm_p at cold fell by 0.9
  degrees, so the keys take their sources up.
- An extra 10 fF on gp gave 5.7 degrees at cold but added 17 ohm to rin_p at slow. Twice the fold
  current, tried with ideal sources, gave 6.8 degrees, but to keep gp's resistance, MLP would need four
  times its area, and the extra gp capacitance would cost rin.
- MAP1 at MAN1's width with RDP at 1.5 kOhm and CDP at 2 pF gave 88.9 ohm at slow but only
  46.3 degrees at cold, which a smaller RDP then recovered.

Over the eight mismatch samples at slow and at cold (`--samples 8`), pm_p stays at 52.1 degrees or more,
pm_n at 55.9 degrees or more, rin_p at 94.3 ohm or less and rin_n at 95.2 ohm or less. The osc testbench
on the extracted core (`signoff sim signoff/potq.toml osc --corner tt,slow,cold,fast --samples 0`, run
as two pairs of corners) reads:

| corner | freq_mhz | io1_amp_ua | amp_ratio | phase_err_deg | thd_pct | settle_us | idd_ma |
|---|---|---|---|---|---|---|---|
| tt | 20.04 | 101.3 | 0.995 | 0.25 | 2.11 | 1.37 | 1.417 |
| slow | 16.61 | 99.2 | 1.024 | -0.52 | 1.51 | 2.06 | 1.542 |
| cold | 17.25 | 89.3 | 1.014 | -0.03 | 1.91 | 1.72 | 1.193 |
| fast | 24.32 | 107.0 | 0.977 | 1.05 | 2.44 | 0.89 | 1.412 |

At slow, settle_us is over its 2 us limit on the extracted core, and the damping is not the cause. A
scratch copy of the slow run without RDP and RDN reads 2.28 us (thd_pct 1.41), and one with RDN alone has not
settled to 1% by the end of the run. The operating point of the osc testbench at cold is also marginal on
the extracted core. Our first cold run (RDP and CDP at 2 kOhm and 2 pF) and a scratch copy of the final
one without the RCs both failed to find it, and ngspice's gmin and source stepping failed on every cold
run we made before the transient operating point took over.

## The drawn core in the IP's sign-off

signoff/potq.toml lists the core (cdu, zcopy, ota, C1 and C2) as one cell with its layout, so every
testbench that instantiates potq or potq_core simulates the extracted netlist. That netlist is flat and
renumbers the devices, but it keeps the net names of potq_core (p, n, z, gp, gn, xp), so the testbenches
now reach the core only through those nets.

### Loops without a cut

The cdu testbench used to cut gp and gn between the amplifier and the cascode gate and inject a voltage and a
current there. The extracted netlist has no such cut, so the testbench now injects a test current at each
of the loop's two nets in turn, the input (p) and the gate net (gp), with the oscillator loop opened at
AC by 1 F from z to ground. With y the 2 by 2 admittance matrix between the two nets, once every other
net is eliminated, the injection at p gives a = v(gp)/v(p) = -y21/y22 and the one at gp gives
b = v(p)/v(gp) = -y12/y11. The loop's determinant is y11 y22 (1 + T) with T = -a b. This T counts the
coupling between the two nets (the cascode's Cgs and the wiring between them) as part of the loop, where
the cut left it outside. We ran both methods on the schematic at the four corners and, with a scratch
netlist whose cascode gates were cut by hand, on the extracted core at tt and cold:

| corner | pm_p cut | pm_p two currents | pm_n cut | pm_n two currents |
|---|---|---|---|---|
| tt, schematic | 49.6 deg | 47.7 deg | 53.8 deg | 53.5 deg |
| slow, schematic | 51.2 deg | 48.8 deg | 56.2 deg | 56.3 deg |
| cold, schematic | 46.3 deg | 44.7 deg | 53.7 deg | 54.0 deg |
| fast, schematic | 48.5 deg | 46.9 deg | 50.5 deg | 50.1 deg |
| tt, extracted | 32.3 deg | 31.5 deg | 48.3 deg | 47.8 deg |
| cold, extracted | 29.3 deg | 28.7 deg | 48.8 deg | 48.6 deg |

The two-current figure reads up to 2.4 degrees lower on the p loop, where MCP's gate and source nets are
coupled most, and within 0.5 degrees on the n loop. The rin figures did not move. The z to io1 lag
clamps z through a 0 V source and 1 F, and the z node and the z to io2 path are measured with xp held at
AC ground instead of z. These ran on the design as it stood before the steps of "Cascode loops on the
drawn core".

### Device figures

sat_margin_mv and tail_ripple_pct need device quantities (Vdsat, and the current of the tail replica
MTR), which the renumbered extracted devices do not give by name. The inner testbench builds the IP from
the leaf schematics of the core's cells, with bias, agc and rtrim as in potq, and prints these two. Their
rows are therefore judged on the schematic, and say so.

### Floating rppd bodies

In the extracted core, Magic leaves the body of every rppd segment as a net of its own, joined to the
rest only through wiring capacitors (the nets named after the body's corner, such as net_43_4_52_19). At
cold the osc testbench's operating point then failed in gmin stepping, source stepping and the transient
fallback. With `rshunt=1e12` (1 TOhm from every net to ground, set for every simulation in
signoff/potq.toml) the same deck converges at once. The shunts carry well under a nanoampere in all.

### Start-up at slow on the drawn core

On the extracted core the osc testbench at slow did not settle within its record: io1 rose to 122 uA
after hold was released, fell to 38 uA by 1 us, and was still moving by 1.06 % over the last
microsecond. The loop also needed 1.548 mA against 1.446 mA on the schematic. We took wiring capacitors
out of scratch copies of the extracted slow deck (`signoff sim signoff/potq.toml osc --corner slow
--samples 0`, before the steps of "Cascode loops on the drawn core"):

| wiring capacitors removed | idd | io1 after hold, then its dip |
|---|---|---|
| none | 1.548 mA | 122, 38 uA |
| all | 1.508 mA | 116, 69 uA |
| those of z and xp | 1.477 mA | 125, 59 uA |
| only z and xp to the supplies | 1.491 mA | 125, 54 uA |
| only xp to z | 1.547 mA | 122, 39 uA |
| z and xp to the OTA's inner nets | 1.528 mA | 123, 43 uA |
| p to z and p to xp | 1.554 mA | 121, 37 uA |

z carries 92 fF of wiring (58 fF to vss) and xp 49 fF (25 fF to vss). On z this adds to C2, and on xp it
takes OTA current that should reach C1 and R, so the loop needs a few percent more gm. At slow the xp
pair is already near its gm ceiling (see Saturation margin at slow), and those few percent cost about
100 uA of supply current and most of the excess gain that regrows the oscillation after the first
overshoot. The rest of the difference from the schematic (about 60 uA) stays with every wiring capacitor
removed, so it comes from the extracted devices themselves, which we did not take further apart.

Two changes took this back. RXS is 10 % lower (0.96 kOhm, RIS 0.27 kOhm with it), which raises the
ceiling. On the extracted core at slow io1 then settles in 1.09 us and idd falls to 1.453 mA, at a cost
in thd of 0.15 points at tt (2.04 to 2.19 %) and 0.19 at fast (2.37 to 2.56 %). Two of the eight slow
samples (4 and 5) still fell to 27 and 21 uA after hold and crept by 1.08 % over the last microsecond.
In both, the preset held vctl 0.04 and 0.02 V under the level that regulation settled at. MNVT is now
0.75 um long, which raises the preset most where the triode is hot and vdd low. Scratch runs of those
two samples then dipped only to 54 and 59 uA and settled flat, and the nominal slow run did not dip.

### Phase and ratio on the drawn core

The drawn core's wiring on the io2 path (the pair's cascode node and the pin) added lag to io2, and
its share of the ratio moved with it. CNI went from 55 to 61 fF, so it drives vti further past neutral
and takes that lag off too, and RIS went from 8.05 to 8.2 um. In `signoff sim` runs of osc with eight
samples on the extracted core after this change, the fast samples read a phase of -0.35 to +0.98 deg and
a ratio of 0.965 to 1.009, and the slow samples -1.39 to -0.63 deg and 1.019 to 1.043. The figures
before the change were not kept. RIS moved once more with the bias-line filter (see Bias-line filter).

### The iref step on the drawn core

The agc testbench's overshoot after the 10 % iref step read 1.0 % at tt on the schematic of the same
design, but 99.7 % at tt, 30.8 % at cold and 125 % at fast on the extracted core (full run of
signoff/potq.toml on the design with the damped inputs), and the slow run was still refused before the
step (-2.13 % across the microsecond). A scratch copy of the tt deck that also saves the core's nets
shows why. The step moves every bias current by 10 % within about 50 ns, and the DC levels follow within
about 150 ns: xp rises by 50 mV (R carries MPXS's pref-derived DC), z by 28 mV, vcp falls by 33 mV and
vcn rises by 30 mV. On both netlists these moves are the same to within a few millivolts. They act on
the oscillator as a kick, and its sign depends on where in the cycle the step lands. On the extracted
core, whose frequency is 0.1 MHz lower, the step at 3 us took io1's envelope from 102 to 90 uA in two
cycles, the loop pulled vctl up, and the envelope then overshot to 116 uA before settling at 109 uA. In
two more scratch runs with the step a quarter and a half period later, the envelope first fell to 91 uA
and first rose to 115 uA, and the figure read 85.4 % and 90.2 %. On the schematic the step happened to
land where the kick adds, and the envelope rose to 110 uA at once.

So the figure mostly measures the kick, not ringing in the loop, which settles without a second
overshoot in every run. A cure needs the xp and z levels to move more slowly than the loop, or not to
follow iref at all. A bias-line filter slow enough for that would also slow the start-up after en,
which the settle row bounds at 2 us, unless it is bypassed while the lines come up.

### Bias-line filter

The core now takes nref and pref through bfilt, 400 kOhm of rppd on each line with the core's own gates
(about 0.6 pF a line) as the capacitor, which gives about 240 ns. The agc keeps the unfiltered lines. A
transmission gate across each resistor is on while hold is high and for about 0.7 us after it falls, so
the start-up sees the bias block's lines directly and the filter joins once they have settled. The
delay is a 1 pF node that hold resets to vdd and a copy of nref discharges. That copy was meant as
1/16 of a unit (0.6 uA, 1.1 us), but W 0.5 um at L 4 um carries about 0.9 uA, and a scratch run at tt
shows the bypass ending 0.72 us after hold.

The table lists what we tried on the way. The third and the sixth row are
`signoff sim signoff/potq.toml agc osc --corner tt,slow,cold,fast --samples 0` on the extracted core,
the last row is scratch copies of the sixth row's decks with the filter changed, and the others are
scratch runs at tt.

| filter | bypass | agc overshoot_pct | osc start-up |
|---|---|---|---|
| ideal 50 kOhm and 2 pF | ideal 1 kOhm while hold is high | 0.96 at tt | not recorded |
| ideal 100 kOhm and 2 pF | none | 1.07 at tt | dies after hold and grows again, settled near 2.2 us |
| 50 kOhm and 2 pF of cmim on each line | while hold is high | 1.02 tt, 0.60 fast, slow and cold die | does not oscillate at any corner |
| 200 kOhm and 0.5 pF | while hold is high | 0.58 at tt | falls to 38 uA, settled near 1.4 us at tt |
| 100 kOhm and 1 pF | while hold is high | 1.79 at tt | does not start at tt |
| 200 kOhm and 0.5 pF | about 0.7 us past hold | 0.63 tt, 2.51 cold, 0.38 fast, slow refused | settle_us 1.48 tt, 1.76 slow, 1.73 cold, 1.08 fast |
| 400 kOhm, no capacitor | about 0.7 us past hold | 0.37 tt, 2.32 cold, 0.03 fast, slow refused | settle_us 0.80 tt, 1.26 slow, 1.28 cold, 0.69 fast |

Every added capacitor loads the lines while hold is high, because the bypass ties both ends together.
With 2.6 pF on pref, pref still sat near 0.9 V when hold fell at about 0.33 us. The core came up with
too little bias, the first io1 crest reached 481 uA, and the agc drove vtail down to about 0.04 V, where
it stayed for the rest of the 4 us record. We did not take that lock-out further, because it needs a
start with the core's lines far off their levels, which no run of the present design shows. With 0.5 pF
the effect is smaller but still there. At 0.2 us pref read 0.76 V against 0.66 V without the filter,
the preset current came up late, and vtail read 0.11 V at 0.3 us against 0.28 V. The first overshoot
then pulled the loop under critical and io1 fell to 23 uA at tt before it grew again. Without an added
capacitor the lines come up as they did before the filter, and only the resistor's value sets the
filter's time constant.

At slow the agc testbench was still refused in the fifth step, this time after the step. The envelope
first falls by about 2 % and then closes on the new level with a time constant of about 0.7 us, so it
still moved by 3.9 % over the last microsecond of the 5 us record. Without the filter the step's kick
drove the loop hard enough to hide this. The loop's small-signal gain at slow is the one described under
Amplitude loop dynamics, and raising it rang the loop at cold and fast, so the testbench's record now
runs to 6 us. In a scratch copy of the slow deck with the longer record the envelope moved by 0.3 % over
the last microsecond and the overshoot read 1.9 %.

The filter costs tail ripple. The core's gates now see 400 kOhm instead of the bias cell's diodes, so
the drains' f0 swing coupled through the gate-drain capacitance moves the lines more. In the inner
testbench (`signoff sim signoff/potq.toml agc cdu inner bias --corner tt,slow,cold,fast --samples 0`)
tail_ripple_pct reads 0.30 at tt, 0.36 at slow, 0.81 at cold and 0.26 at fast, against 0.18, 0.23, 0.63
and 0.27 before the filter. The same run gives agc overshoot_pct 0.008 at tt, 1.93 at slow, 0.16 at
cold and 0.03 at fast. Against the last full run before the filter (which also predates the last CNI
and RIS change), rin_p and rin_n at cold rose from 55.9 and 55.7 ohm to 61.7 and 58.8 ohm, and the
other rin, pm and bias_start figures moved by less than 3 %.

The mismatch samples changed with the filter, because its devices enter the netlist ahead of the core
and take their own draws (on the same core, cold sample 5 read a ratio of 1.019 with the filter and
0.997 without it). With the filter the ratio over the eight samples read 0.986 to 1.023 at tt, 1.017 to
1.043 at slow, 1.004 to 1.052 at cold and 0.964 to 1.012 at fast (`signoff sim signoff/potq.toml osc`
at each corner), so cold sample 7 missed the row by 0.002. The spread across the corners is centred on
1.008. Scratch copies of the four nominal decks with RIS 8.4 um long instead of 8.2 um moved every
corner's ratio by -1.0 %, and RIS is now 8.35 um. In the full run of signoff/potq.toml that followed,
the nominal ratios moved by -0.74 to -0.81 % and the samples read 0.957 (fast sample 4) to 1.044 (cold
sample 7).

In that run cold sample 4 took 2.37 us to settle. After hold its io1 reaches about 100 uA, the loop
pulls the tail under critical, and the oscillation falls to 4 uA within 0.6 us before it grows again,
which is the release transient described under Amplitude loop dynamics. A scratch copy of the same deck
with the filter taken out (whose draws then differ, as above) took 2.06 us, so slow samples at cold
are older than the filter. The settle row judges the nominal run, which reads 1.27 us at cold, and the
other 31 samples settle within 1.89 us.

## en returning after a power-down

The osc testbench raises en once, from the operating point, where the agc's ready delay (RRD, CRD) is
empty, so the hold always had its full length. The reenable testbench settles the IP, takes en low at
3 us and raises it again. Before the repair (`signoff sim signoff/potq.toml reenable --corner
tt,slow,cold,fast` on the extracted core) only fast after 500 ns low settled in time (1.04 us). tt after
500 ns took 2.17 us, slow after 500 ns and fast after 20 ns were still moving at the end of the record,
and tt, slow and cold after 20 ns and cold after 500 ns did not oscillate at all.

CRD was never emptied while en was low. It only leaked back through RRD into ready, so when en returned
rdd still held a good part of its charge and hold was released early. While en is low the hold switches
tie vint to vpre, which sits at vss, so vint falls from its regulated level to 0 V whatever the off
time. A short hold then leaves vpre, and with it vint and the tails, near zero at release. The
oscillation dies after the kick of the release, and the integrator has to wind vint up from 0 V.

MNRD (W 2 um, L 0.13 um) now empties CRD whenever ready is low, through its own inverter on ready (MPRI,
MNRI). We gated it from ready rather than from en, because the bias cell holds ready low for another 5 to 12 ns
after en returns, which stretches a short en pulse, and because a drop of ready while en stays high
then restarts the delay as well. In scratch copies of the reenable decks with inner nets saved, rdd falls
under 50 mV within 3 ns at fast and 7 ns at slow, and the hold after the second en edge lasts exactly as
long as after the first one at every corner (183 ns at fast, 228 ns tt, 271 ns cold, 286 ns slow), for
every off time we ran from 5 ns to 2 us. vint and vpre at the release match the first start within
30 mV. A 3 ns pulse at cold is not seen by the bias cell. ready stays high, hold follows en for 1 ns,
and the oscillation runs on.

The start is still not identical to the first one, because xp and n float while en is low. At the
operating point xp sits at 0.49 V at cold, but after en has been low for 100 ns to 2 us it reads 0.13 to
0.14 V at the edge, and after 5 ns 0.26 V. The core then comes up differently during the hold, and the
hold switch MHZ does not keep z at its level against the CDU's current in either case. In the scratch
runs the second start settled in 0.60 to 1.30 us at cold (first start 1.27 us), 0.42 to 1.40 us at slow
(1.26 us), 0.62 to 0.64 us at tt (0.80 us) and 0.48 to 0.49 us at fast (0.68 us). Tying n to vss while en is
low would define this too, but it needs an en pin on rtrim and changes the first start, so we left it.

MNRD, MPRI and MNRI enter the agc ahead of the core, so every later device takes another mismatch
draw, as with the bias-line filter. The nominal figures of the full run of signoff/potq.toml that
followed are those of the run before to the last digit printed, but the samples changed. Fast samples 4
and 5 now read a ratio of 0.941 and 0.94998, and cold sample 8 regulates io1 at 67.1 uA, so the ratio and
amp_samples rows are missed and listed (potq:spec:ratio, potq:spec:amp_samples). Neither comes from
the repair, which is idle while ready is high. The fast nominal ratio sits at 0.969, about 1.5 sigma of
the ratio's mismatch above 0.95, and the cold nominal amplitude at 89.4 uA, so a set of eight draws
meets such a sample often. The earlier draws had read 0.957 and 81.1 uA at worst. The draws moved
again with the agc's threshold current (Amplitude over temperature and supply, below).

## Amplitude over temperature and supply

The amp row held at the four corners (89.4 uA at cold to 107.1 uA at fast), but at ff, 1.32 V, 125 C
with low passives io1 regulated at 126.7 uA, over the 120 uA of the row. That case lies inside the
temperature and supply range of the specification, while the project's corners put fast transistors
only at -40 C and make crossings ran ff at 125 C only at 1.08 V. It is now the crossing corner
ff_hot_high_vdd of make crossings, where the amp row is judged with the others. Scratch copies of the osc
decks with the agc's nets saved, and DC runs of single devices, gave two causes.

- The peak follower MNPK conducts only near the crest, in pulses several times its 1 uA mean, so while
  it recharges CPK its Vgs exceeds that of the threshold follower MNPR, which ran at a steady 1 uA. The
  excess grows with temperature as a subthreshold log term does. With the ladder at 0.10 V, rep1's crest
  sat 98 mV (peak) and 86 mV (valley) beyond it at ff_hot_high_vdd, and 88 and 68 mV at cold, so nearly
  half of the regulated swing came from the followers. Being a voltage, that part did not scale with RD
  either, so io1 also rose where rppd is low.
- The threshold current came from pref. The bias cell's pref copy (MR2) has vdd less MR3's Vsg on its
  drain, and an operating point of the whole IP reads pref at 9.73 uA at cold, 10.52 uA at tt and
  11.36 uA at fast for the 10 uA of iref.

The threshold followers now run at four (MNPT) and three (MPVT) times their hold's bleed, near the
current at which the hold's follower peaks, so the two drops grow alike with temperature. The threshold
current comes from four stacked nref units (MNIS1 to MNIS4) through a diode (MPID), and the ladder sits
0.16 V either side of vrf instead of 0.10 V. In DC runs at ff, -40 C the stack moves 5 % as its drain goes
from 0.4 to 0.8 V, where one unit moves 15 %. The attempts, as io1 in uA from scratch copies of the osc
decks:

| threshold followers (peak, valley bleeds) | threshold current | cold | tt | fast | ff_hot_high_vdd |
|---|---|---|---|---|---|
| 1, 1 (before) | pref, 2.9 uA | 89.4 | 101.6 | 107.1 | 126.7 |
| 5, 5 | pref, 2.9 uA | still moving | still moving | 50.9 | no oscillation |
| 4, 4 | pref, 4.6 uA | 84.9 | 89.1 | 100.6 | 95.9 |
| 4, 2 | nref stack, 3.8 um units | 103.1 | 106.1 | 109.6 | 116.3 |
| 4, 3 | nref stack, 3.8 um units | 94.7 | not run | 100.2 | 101.9 |
| 4, 3, as built (full run and make crossings) | nref stack, 3.9 um units | 97.3 | 98.7 | 103.2 | 105.6 |

With five times the bleed on both sides and the old ladder, the threshold followers' Vgs at 5 uA exceeded
that at 1 uA by 74 mV (NMOS) and 112 mV (PMOS) at ff, 125 C in the DC runs. On the valley side that is
more than the 0.10 V of the ladder, so zero amplitude read as too large and the loop switched the
oscillation off. With the current from pref, io1 still followed pref's error. Two bleeds on the valley
side let io1 rise with temperature and four let it fall.

The first cut of the nref stack kept the filter of the old threshold line (RPT and CPT, 0.3 us) on the
PMOS side, between MPID and the gates of MPIT and MPIS, with CPT to vdd. In the agc testbench, where en
follows the supply ramp, CPT dragged the filtered gate up with vdd while the stack was still off. After
the hold the gate sat 24 mV off the diode's level, and io1 was still moving by 2.6 % at slow and 1.7 % at
cold in the microsecond before the iref step, so agc_stable gave no value there. Wider hold switches (4
um) left 1.0 %, and RPT at 100 kOhm left 0.8 % but raised the step's overshoot at tt from 0.06 % to 9.4 %.
The filter now sits on the NMOS side, between nref and the stack's gates, with CPT to vss, where the ramp
does not couple into it, and RPT is 200 kOhm again.

In the full run of signoff/potq.toml that followed, io1 reads 98.7 uA at tt, 94.9 uA at slow, 97.3 uA at
cold and 103.2 uA at fast, and make crossings gives 105.6 uA at ff_hot_high_vdd. Scratch runs of the osc
testbench at tt, ss and ff, each at -40 and 125 C and at 1.08 and 1.32 V with typical passives, read 92.3
uA (ss, 125 C, 1.08 V) to 109.4 uA (ff, 125 C, 1.32 V). A 10 % step of iref now moves io1 by 9.7 to
10.7 % (agc_step_pct), where it moved 6.8 to 7.4 %, because the whole threshold follows iref. settle
reads 0.64 to 1.24 us over the corners, where it read 0.68 to 1.27 us.

The thd row's worst figure fell from 2.77 % (fast) to 2.63 % (cold), but cold's own figure rose from
2.34 % to 2.63 %, because io1 there rose from 89.4 to 97.3 uA. sat_margin at cold went from -14.9 to
-22.2 mV (MPZ2 of the CDU) with the larger swing, while the row's worst, at slow, moved from -81.8 to
-77.0 mV. At ff_hot_high_vdd the IP draws 1.688 mA and io2 carries -10.03 uA of DC, over the idd and
io2_dc rows. Both were over before the change as well (1.699 mA and -10.35 uA), and we did not follow
them further (crossings_hot_high_vdd in signoff/pending).

The new agc devices come ahead of the core, so the mismatch draws moved again. Over the 32 draws of the
full run the ratio now reads 0.952 to 1.041 and meets its row, and io1 reads 87.9 to 120.4 uA. Sample 8
sits 13 to 21 % over its corner's nominal, and at fast it regulates io1 at 120.4 uA, so amp_samples stays
listed.

## Phase error over the corners

The nominal phase error was not centred over the corners. On the extracted core it read -0.01 deg at tt,
-0.76 at slow, -0.34 at cold and +0.81 at fast, so at fast 0.8 deg of the 2 deg limit was gone before
mismatch. We took it apart in scratch copies of the osc decks on the core's schematic, with sense
sources in series with the cdu's z output and the OTA's xp output, and fitted each wave at f0 over the
last microsecond. At fast and at slow the z to io1 copy lagged by 1.86 and 1.64 deg (about 1.0 and 0.7
deg of that is the load's own pole, which io2 shares), and the z node's loss cost under 0.1 deg. The
spread came from z to io2, which lagged by 2.05 deg at fast and 0.20 deg at slow.

Most of that spread is the io2 tails' neutralization. Without CNI the phase error read +5.52 deg at fast
and +4.06 at slow, and with vti tied to vtail through an ideal buffer (no coupling and no CNI) +0.91 and
+0.31. So the tails' Cgd coupling and CNI together gave 0.80 deg of lead at fast and 1.84 deg at slow.
CNI was a cmim, which follows the passives and sits 10 % low at fast (bcs) and 10 % high at slow and
cold (wcs), while the Cgd that it cancels is a MOS overlap, which the kit's ff corner raises by about
2 %. Holding CNI at its typical value at every corner moved the phase by -0.41 deg at fast, +0.38 at
slow and +0.40 at cold, and left tt where it was.

CNI is now MNI, an NMOS of W 70 um, L 0.13 um in 8 fingers with its drain and source on dia and its gate
on vti. Its gate sits about 0.9 V under dia, so the channel stays off and its 52 fF at tt is overlap
capacitance, which tracks the tails' Cgd over the MOS corners and hardly moves with dia's swing. The
earlier MOS capacitors (Tail coupling into vtail) had their channel on and put h2 into the tails. A
feedforward cmim from z to io2's cascode node (dib) was also tried, but its lead came out the same at
every corner.

| variant | tt | slow | cold | fast | core |
|---|---|---|---|---|---|
| CNI, 61 fF cmim (before) | -0.79 | -1.53 | -1.19 | +0.11 | schematic |
| no CNI | | +4.06 | | +5.52 | schematic |
| vti tied to vtail by an ideal buffer, no CNI | | +0.31 | | +0.91 | schematic |
| CNI, and 100 fF from z to dib | -1.25 | -1.99 | -1.66 | -0.32 | schematic |
| CNI held at 61 fF at every corner | -0.79 | -1.15 | -0.79 | -0.30 | schematic |
| MNI, W 56 um (41 fF) | +0.65 | +0.25 | +0.67 | +1.15 | schematic |
| MNI, W 84 um (62 fF) | -0.87 | -1.20 | -0.92 | -0.37 | schematic |
| CNI, 61 fF cmim (before, full run) | -0.01 | -0.76 | -0.34 | +0.81 | extracted |
| MNI, W 82 um (60 fF) | -0.69 | -1.05 | -0.67 | -0.26 | extracted |
| MNI, W 70 um (52 fF), as built | -0.05 | -0.42 | -0.01 | +0.37 | extracted |

The figures are phase_err_deg in degrees from the osc testbench without mismatch. The extracted runs are
`signoff sim signoff/potq.toml osc --samples 0`, the schematic ones scratch copies of those decks. On the
drawn core the cmim had read about 0.77 deg above the schematic at every corner, while MNI of 82 um read
within 0.1 deg of a schematic of the same size (interpolated from the two schematic rows), which is why
the built device is smaller than the cmim it replaces. We did not isolate where the drawn CNI's extra
lag came from.

Centring alone did not hold the fast samples. MNI comes ahead of other devices in the extracted core, so
the mismatch draws moved, and on that netlist `make phase` (48 samples at fast) read a mean of +0.23 deg
with a sigma of 0.79 deg, and +2.08 deg (sample 6) and +2.21 deg (sample 46) at worst. Sample 6 is one of
the eight draws of the phase row. In scratch runs at fast on the schematic, MNZ1 made 3 % wider moved the
phase error by +0.91 deg and MPZ1 made 3 % wider by -0.63 deg, while the ratio moved by 0.2 % at most. z
carries the two input currents, which sit 45 deg either side of z's own current, and io1 copies each of
them on its own device, so a gain error between z's copy and io1's copy of one input shows up as phase.
By the kit's figures the NMOS flip's pair (MNZ1 at 2.7 % against io1's four units at 1.3 %) gave most of
it.

Every device on gnf (MNF1, MNZ1, MNO1A to MNO1D, MNR1 and MNS1) is now 1.5 times the area, 4.3 um at L 0.7
um for the full units. Scaling W and L alike (5.6 um at 0.7 um) lowered gnf by 28 mV, and on the inner
testbench the flip's cascode MNF2 then sat 14.5 mV into triode at tt and 12.2 mV at fast, where the row
had held with +13.2 mV. 4.3 um keeps the diode's Vgs at 42 uA within 14 mV of the old device at every
corner (DC runs of one diode), and its gm/I at tt falls from 10.2 to 9.3. By the kit's figures the
z-to-io1 match of the flip goes from 3.0 % to 2.3 %. The larger gate on gnf lags the p path a little
more, which raised the ratio by about 1.3 % and lowered the frequency by about 1 % on the schematic.
RIS went from 8.35 to 8.65 um to take that off io2, and then to 8.5 um to centre the ratio between fast
and slow.

In the full run of signoff/potq.toml on the built netlists the nominal phase error reads -0.04 deg at tt,
-0.48 at slow, +0.03 at cold and +0.40 at fast, and the 32 sample runs -0.86 to +1.89 deg (fast sample
3). make phase reads a sigma of 0.57 deg over its 48 fast draws, against 0.79 deg on the netlists with
MNI alone. The draws differ between the two, so that figure mixes the device change with the draws. The
ratio reads 0.983 at fast and 1.022 at slow nominal, and 0.9505 at worst over the 32 sample runs (fast
sample 5). That draw read 0.9438 in a partial run with RIS at 8.65 um, and RIS at 8.5 um brings it to
0.9505. thd at fast rose from 2.63 to 2.70 %, and the inner testbench's sat_margin at slow went from
-77.0 to -79.3 mV and at tt from -0.2 to -6.0 mV (MNZ1), while tail_ripple fell at every
corner but fast (0.76 to 0.32 % at cold, 0.18 to 0.20 % at fast).

After the supply ramp of the agc testbench at slow, io1 came down from its start-up peak about 0.25 us
later than before the change (97 uA at 2 us against 95 uA), so it still moved by -1.6 % in the
microsecond before the iref step at 3 us and agc_stable gave no value there. We did not find which of
the changes slowed that descent. The settle row, timed from en, moved from 1.24 to 1.28 us at slow. The
testbench now steps iref at 4 us, in steady state as the row asks, and agc_stable reads 1.71 % at slow.

## Amplitude over mismatch

make phase's sample 26 regulates io1 at 46.1 uA at fast, and its seed, run in scratch copies of the cold
and tt sample decks, reads 45.9 uA at cold and 57.3 uA at tt. Cold sample 8 reads 120.6 uA. Node voltages
saved in scratch copies of the two cold runs (seeds 26 and 8) give the cause. The threshold ladder (RTP1
to RTN2) takes its current from MPIT at the top and MNIT at the bottom, and whatever the two copies
differ by flows through RF into rep1, so vrf sits off rep1's DC: 67 mV above it with seed 26 (0.33 uA
through 200 kOhm, 6 % of the ladder current), 35 mV below it with seed 8. A shift common to both
thresholds would cancel between the peak and valley sides only while both difference pairs stay linear.
On their tens of nA they are fully steered by about 0.1 V: with seed 26 the peak pair sits at -127 mV,
and the loop settles where the valley pair's current cancels the peak pair's whole tail, so io1 follows
the valley threshold and its offset. Not mended yet: the cure is a ladder whose ends carry one current by
construction, or a much smaller RF, together with pairs that stay linear over the remaining shift.
amp_samples in signoff/pending holds the figures.
