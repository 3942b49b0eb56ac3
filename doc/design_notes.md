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

## Saturation margin at slow

At slow (ss, 1.08 V, 125 C) the osc testbench reads sat_margin_mv -96.9 at nominal. Nearly every stack
is short, not one device. The worst devices are MPXC (-96.9 mV), MNZ1 (-54.4), MNO1A (-53.7), MNF1
(-50.4), MTIA (-43.6), MTXA (-41.0), MPZ2 (-38.7), MPO1A (-38.4), MPZ1 and MPN1 (-35.9), MCI (-32.3),
MNF2 (-29.8), MPF1 (-28.1) and MPP1 (-26.6). In the xp stack the tail, pair and cascode, xp's swing of
0.23 V peak to peak, MPXC and MPXS need about 0.11 V more than the supply, and the z and flip stacks
are short as well. Moving a bias line only trades one device of a stack against another.

We tried the self-biased cascode for the NMOS flip in a scratch run at slow, not committed. MPF2 fed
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

## Operating point of the osc testbench

With en low most bias lines float, so the osc testbench's operating point converges only through
ngspice's transient fallback, and signoff prints this as a note. The testbench starts with en low, so
the state at 0.1 us is set by the switches and the run itself is defined. The note stands all the same.
