POTQ reenable: whole IP settled, en taken low for toff at 3 us and raised again

.include spice/potq.spice
.include benches/ip_drive.inc

* en high at 0.1 us, low from 3 us for toff, 1 ns edges through 1 kOhm
.param toff=500n
Vensrc ensrc 0 pwl(0 0 0.1u 0 0.101u {vdd} 3u {vdd} 3.001u 0 {3u + toff} 0 {3.001u + toff} {vdd})
Ren ensrc en 1k

xdut vdd 0 en iref trim0 trim1 trim2 trim3 trim4 io1 io2 potq

.options method=gear reltol=1e-4 interp

.control
set num_threads=1
save v(en) v(io1) v(io2) v(mid)
tran 0.2n 7.4u 0 0.2n

* currents positive out of the pin into the load
let io1 = (v(io1) - v(mid))/500
let io2 = (v(io2) - v(mid))/500
let en = v(en)
set wr_singlescale
set wr_vecnames
wrdata reenable.txt en io1 io2
.endc
.end
