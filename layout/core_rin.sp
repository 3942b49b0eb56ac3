POTQ drawn core: input impedance of the n input

* The core is biased as in the cdu testbench (bias cell, trim code 16, a 15 uA tail) with the
* outputs on their 500 Ohm loads. z cannot be reached from outside the drawn core, so the loop
* is opened at xp instead: 1 F there takes the OTA's AC output current to ground, while the DC
* loop through R still sets every level.

.include build/netlist/bias.spice
.include build/netlist/rtrim.spice

Vdd vdd 0 {vdd}
Vsub sub! 0 0
Ven en 0 {vdd}
Vhold hold 0 0
Iref 0 iref 10u

xbias vdd 0 en iref ready nref pref ngm pgm bias
xrtrim xp n 0 0 0 0 trim4 vdd 0 rtrim
Vtrim4 trim4 0 {vdd}
xcore vdd 0 en xp n io1 io2 rep1 rep2 vtail hold nref pref potq_core
Cxp xp 0 1

Itail vdd vtail 15u
xtail vtail vtail 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1

Rl1 io1 mid 500
Rl2 io2 mid 500
Vrep1 rep1 mid 0
Vrep2 rep2 mid 0
Vmid mid 0 {vdd/2}

Iinn 0 n dc 0 ac 1

.control
set num_threads=1
ac dec 40 100k 100meg
meas ac rin_n_ohm max vm(n) from=100k to=60meg
.endc
.end
