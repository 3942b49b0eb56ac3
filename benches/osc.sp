POTQ osc: whole IP, trim code 16 unless a run sets another, en raised at 0.1 us

.include spice/potq.spice
.include benches/ip_drive.inc

* en edge at 0.1 us through 1 kOhm
Vensrc ensrc 0 pwl(0 0 0.1u 0 0.101u {vdd})
Ren ensrc en 1k

xdut vdd 0 en iref trim0 trim1 trim2 trim3 trim4 io1 io2 potq

.options method=gear reltol=1e-4 interp

.control
set num_threads=1
save v(en) v(io1) v(io2) v(mid) i(vdd) v(xdut.xp)
tran 0.2n 4u 0 0.2n

* currents positive out of the pin into the load
let io1 = (v(io1) - v(mid))/500
let io2 = (v(io2) - v(mid))/500
let en = v(en)
let idd = -i(vdd)
let xp = v(xdut.xp)
set wr_singlescale
set wr_vecnames
wrdata osc.txt en io1 io2 idd xp
.endc
.end
