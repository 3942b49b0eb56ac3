* POTQ: core, bias, amplitude loop and trimmed R, with estimated wire loads (hand-written)

.subckt potq vdd vss en iref trim0 trim1 trim2 trim3 trim4 io1 io2
xbias vdd vss en iref ready nref pref ngm pgm bias
xagc vdd vss en ready rep1 rep2 vtail hold nref pref trim0 trim1 trim2 trim3 trim4 agc
xrtrim xp n trim0 trim1 trim2 trim3 trim4 vdd vss rtrim
xcore vdd vss en xp n io1 io2 rep1 rep2 vtail hold nref pref potq_core

* estimated wire loads, no layout yet
cwxp xp vss 5f
cwn n vss 5f
cwvtail vtail vss 20f
cwhold hold vss 5f
cwrep1 rep1 vss 5f
cwrep2 rep2 vss 5f
cwnref nref vss 20f
cwpref pref vss 20f
cwio1 io1 vss 30f
cwio2 io2 vss 30f
.ends
