POTQ agc: supply ramp with en tied high, then a 10% step of iref

.include spice/potq.spice

* supply ramp, en follows the supply
Vdd vdd 0 pwl(0 0 0.1u 0 0.6u {vdd})
Vsub sub! 0 0
Ren vdd en 1k

* host reference, 10 uA then 11 uA at 4 us, with 0.2 pF at the pin
* After the ramp at slow, io1 comes within 1 % of its level only at about 2.5 us, and the post takes the
* level before the step from the microsecond before it. The record runs 3 us past the step: at slow the
* loop closes on the step with a time constant of about 0.7 us, and the post takes the final amplitude
* from the last microsecond only once it has stopped moving.
Iref 0 irefsrc pwl(0 10u 4u 10u 4.01u 11u)
Rref irefsrc 0 10meg
Viref irefsrc iref 0
Cref iref 0 0.2p

Vtrim4 trim4 0 {vdd}
xdut vdd 0 en iref 0 0 0 0 trim4 io1 io2 potq

Rl1 io1 mid 500
Cl1 io1 0 0.2p
Rl2 io2 mid 500
Cl2 io2 0 0.2p
Vmid mid 0 {vmid}

.options method=gear reltol=1e-4 interp

.control
set num_threads=1
save v(io1) v(mid) i(viref)
tran 0.2n 7u 0 0.2n
let io1 = (v(io1) - v(mid))/500
let iref = i(viref)
set wr_singlescale
set wr_vecnames
wrdata agc.txt io1 iref
.endc
.end
