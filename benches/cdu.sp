POTQ cdu: input impedance and regulated-cascode loops of the differencing unit, z to io1 and io2

* The core with bias, bias-line filter and trimmed R as in potq, and a 15 uA tail in place of the agc.
* Nets inside the core are reached by their names in potq_core (xcore.p, xcore.gp), which its schematic
* and its extracted netlist share, so no net is cut. 1 F from z to ground opens the oscillator loop at AC
* for the input impedances and the cascode loops; 1 F from xp to ground opens it for the z node and the
* z to io2 path. The DC loop through R sets every level in both.

Vdd vdd 0 {vdd}
Vsub sub! 0 0
Ven en 0 {vdd}
Vhold hold 0 0
Iref 0 irefsrc 10u
Rref irefsrc 0 10meg
Viref irefsrc iref 0
Cref iref 0 0.2p
Vtrim4 trim4 0 {vdd}

xbias vdd 0 en iref ready nref pref ngm pgm bias
xrtrim xp n 0 0 0 0 trim4 vdd 0 rtrim
xbfilt vdd 0 hold nref pref nrefc prefc bfilt
xcore vdd 0 en xp n io1 io2 rep1 rep2 vtail hold nrefc prefc potq_core

* tail at its regulated value at tt, through a one-unit master as in the agc
Itail vdd vtail 15u
xtail vtail vtail 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1

* loads as in the IP
Rl1 io1 mid 500
Rl2 io2 mid 500
Vrep1 rep1 mid 0
Vrep2 rep2 mid 0
Vmid mid 0 {vmid}
Cw1 io1 0 0.23p
Cw2 io2 0 0.23p

* loop openers: z through a current sense, and xp
Vzs xcore.z zc 0
Cclamp zc 0 1e-18
Cxp xp 0 1e-18

* test currents at the inputs, the cascode gate nets and z
Iinp 0 xcore.p dc 0 ac 0
Iinn 0 n dc 0 ac 0
Igp 0 xcore.gp dc 0 ac 0
Ign 0 xcore.gn dc 0 ac 0
Iinz 0 xcore.z dc 0 ac 0

.control
set num_threads=1

* z held at AC ground: input impedances, z current to io1, and each cascode loop seen from
* its two nets, the input and the amplifier output that drives the cascode gate
alter cclamp = 1
alter iinp acmag = 1
ac dec 40 100k 10g
let zp = v(xcore.p)
let ap = v(xcore.gp)/v(xcore.p)
let zio1 = (v(io1) - v(mid))/500/i(vzs)
alter iinp acmag = 0
alter iinn acmag = 1
ac dec 40 100k 10g
let zn = v(n)
let an = v(xcore.gn)/v(n)
alter iinn acmag = 0
alter igp acmag = 1
ac dec 40 100k 10g
let bp = v(xcore.p)/v(xcore.gp)
alter igp acmag = 0
alter ign acmag = 1
ac dec 40 100k 10g
let bn = v(n)/v(xcore.gn)
alter ign acmag = 0
alter cclamp = 1e-18

* xp held at AC ground: z node impedance, C2 included, and z to io2
alter cxp = 1
alter iinz acmag = 1
ac dec 40 100k 10g
let zz = v(xcore.z)
let zio2 = (v(io2) - v(mid))/500/v(xcore.z)
alter iinz acmag = 0

* Return ratio of each loop from the two injections. With y the admittances between the input net
* and the gate net after every other net is eliminated, a = -y21/y22 and b = -y12/y11, and the loop's
* determinant is y11 y22 (1 + T) with T = -a b.
let zp = ac1.zp
let zn = ac2.zn
let zio1 = ac1.zio1
let tp = -ac1.ap*ac3.bp
let tn = -ac2.an*ac4.bn
let zz = ac5.zz
let zio2 = ac5.zio2
set wr_singlescale
set wr_vecnames
wrdata cdu.txt zp zn tp tn zio1 zio2 zz

.endc
.end
