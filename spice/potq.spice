* POTQ: core, bias, bias-line filter, amplitude loop and trimmed R, with estimated loads on the top-level wires (hand-written)

.subckt potq vdd vss en iref trim0 trim1 trim2 trim3 trim4 io1 io2
xbias vdd vss en iref ready nref pref ngm pgm bias
xagc vdd vss en ready rep1 rep2 vtail hold nref pref trim0 trim1 trim2 trim3 trim4 agc
xrtrim xp n trim0 trim1 trim2 trim3 trim4 vdd vss rtrim
xbfilt vdd vss hold nref pref nrefc prefc bfilt
xcore vdd vss en xp n io1 io2 rep1 rep2 vtail hold nrefc prefc potq_core

* top-level wires between the blocks, not drawn yet; the core's own wiring comes from its extraction
cwxp xp vss 5f
cwn n vss 5f
cwvtail vtail vss 20f
cwhold hold vss 5f
cwrep1 rep1 vss 5f
cwrep2 rep2 vss 5f
cwnref nref vss 20f
cwpref pref vss 20f
cwnrefc nrefc vss 20f
cwprefc prefc vss 20f
cwio1 io1 vss 30f
cwio2 io2 vss 30f
.ends
