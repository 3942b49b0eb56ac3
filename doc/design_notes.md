# POTQ design notes

The first cut of POTQ is sized at tt, at schematic level. The problems we ran into on the way are
below, each with its cause and what we changed.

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

The p current reaches z through two mirrors and the n current through one. If each mirror lags by phi
radians at w0, the extra mirror on the p path raises Io2/Io1 by about phi/2, and the lags together pull
the frequency down by about 1.5 phi. For example, a mirror pole at 2 GHz gives phi = 0.01 at 20 MHz,
which costs 0.5% of ratio and 1.5% of frequency. The mirrors are low-voltage cascodes sized for a pole
far above w0. The cdu testbench is where this lag is measured. It has not been run, because the cdu
cell is not drawn yet, so no measured figure is recorded here.
