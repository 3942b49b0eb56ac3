# POTQ design notes

The first cut of POTQ is sized at tt, at schematic level. The problems we ran into on the way are
below, each with its cause and what we changed. A figure given under its testbench name (settle_us,
lag_io2_deg and so on) comes from `signoff sim` at tt on the netlists as built. The other figures come
from scratch runs at tt that are not committed, unless a section says otherwise.

## Floating rppd body

The kit's rppd symbol ties its body terminal to the global net `sub!`. One testbench left `sub!`
unconnected, which made the operating-point matrix singular. ngspice then fell back to a transient
operating point without stopping, so the run looked normal. Every testbench now ties the net to ground
with `Vsub sub! 0 0`.

## Output resistance at xp

The first PMOS DC sources at xp used L = 0.5 um. Their output resistance pulled Rx far below the
500 kOhm that the ratio budget needs. For scale, R/Rx raises Io2/Io1 by about half its value, so
Rx = 500 kOhm against R = 5 kOhm already costs 0.5%. We replaced them with cascoded PMOS sources.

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
opposite of the estimate above, and the osc testbench now reads a ratio of 0.980 at tt, below 1.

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
ptail and vtail). The lines now swing by 4 to 5% and lag_io2_deg reads 5.2 deg. That is still far above
the 0.7 deg that the phase budget gives the z to io2 path, and it stays open.

## z hold level

While hold is asserted, MHZ pulls z to a hold level a little under vref. The level first came through
3 kOhm from a 10 uA replica, and the hold switch pulled it from 0.65 V down to 0.32 V. The hold level
now hangs 60 mV under vref, on the 20 uA replica that also makes vref.

## agc preset

The agc presets its integrator while hold is asserted, but the bias cell's ready rose about 30 ns after
en, before the preset could charge the integrator capacitor. The loop then started from 0 V and took
2 us to ramp up. ready now passes through an RC of 200 kOhm and 1.5 pF inside the agc (about 300 ns)
before it releases hold, and the preset switch is a transmission gate.

## agc loop filter

With a 5 pF integrator and the zero above the crossover, the amplitude loop ran a limit cycle at about
1.2 MHz. With 1.5 pF it settled, but slowly, because below the threshold only the 0.25 uA up current
moves the filter. The first cut uses 1 pF with 80 kOhm, 0.5 uA up and 5 uA down. The osc testbench reads
a settle_us of 1.10 at tt, but 2 of the 8 mismatch samples at tt are still moving at 3 us, and the
measurement refuses their window. This is open, and it leaves the phase and ratio rows without a figure.

## Gm ceiling at Rs = 2 kOhm

With Rs = 2 kOhm the pair's Gm saturated near the critical value. Even the largest tail grew the
oscillation by only 2 to 3% per cycle-time constant, and start-up took 2 us. We went to Rs = 1.5 kOhm
(375 Ohm in the x4 io2 pair). The agc now settles the tail near 70 uA, where the pair runs at a
modulation of about 0.4, and THD reads 5 to 7% (thd_pct 7.06 at tt). The pair-alone sweep above
promised under 1% at 83 mV and 85 uA, so the pair in the loop does much worse than the pair alone. THD
is open.

## Cold headroom of the input cascodes

A scratch operating point at cold (ss, -40 C, 1.08 V), not committed, puts p and n at 0.37 V and the
PMOS masters' diode node at 0.45 V. That leaves the input cascodes 0.08 V of Vds, 30 mV under Vdsat,
and the PMOS masters sit 20 mV into triode. The xp PMOS cascode (MPXC) has 0.05 V of Vds at cold, and
at tt it already dips 64 mV into triode at the xp peak (xp_src_margin_v). No fix is in this cut. The
corners are not closed.
