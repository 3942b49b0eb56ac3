POTQ osc: whole IP at trim code 16, en raised at 0.1 us

.include spice/potq_core.spice
.include spice/potq.spice

Vdd vdd 0 {vdd}
Vsub sub! 0 0

* en edge at 0.1 us through 1 kOhm
Vensrc ensrc 0 pwl(0 0 0.1u 0 0.101u {vdd})
Ren ensrc en 1k

* host reference
Iref 0 irefsrc 10u
Rref irefsrc 0 10meg
Viref irefsrc iref 0

* trim code 16
Vtrim4 trim4 0 {vdd}

xdut vdd 0 en iref 0 0 0 0 trim4 io1 io2 potq

* equal loads, 500 Ohm to the bench mid-rail and the estimated pin capacitance
Rl1 io1 mid 500
Cl1 io1 0 0.2p
Rl2 io2 mid 500
Cl2 io2 0 0.2p
Vmid mid 0 {vmid}

.options method=gear reltol=1e-4 interp

.control
set num_threads=1
save v(en) v(io1) v(io2) v(mid) i(vdd) v(xdut.xp)
+ @n.xdut.xcore.xota.xmcx.nsg13_lv_nmos[vds] @n.xdut.xcore.xota.xmcx.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xota.xmpxc.nsg13_lv_pmos[vds] @n.xdut.xcore.xota.xmpxc.nsg13_lv_pmos[vdss]
+ @n.xdut.xcore.xota.xmci.nsg13_lv_nmos[vds] @n.xdut.xcore.xota.xmci.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xota.xmpic.nsg13_lv_pmos[vds] @n.xdut.xcore.xota.xmpic.nsg13_lv_pmos[vdss]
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

* output devices' Vds above Vdsat over the last microsecond
let mcx = @n.xdut.xcore.xota.xmcx.nsg13_lv_nmos[vds] - @n.xdut.xcore.xota.xmcx.nsg13_lv_nmos[vdss]
let mpxc = abs(@n.xdut.xcore.xota.xmpxc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xota.xmpxc.nsg13_lv_pmos[vdss])
let mci = @n.xdut.xcore.xota.xmci.nsg13_lv_nmos[vds] - @n.xdut.xcore.xota.xmci.nsg13_lv_nmos[vdss]
let mpic = abs(@n.xdut.xcore.xota.xmpic.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xota.xmpic.nsg13_lv_pmos[vdss])
meas tran xp_out_margin_v min mcx from=3u to=4u
meas tran xp_src_margin_v min mpxc from=3u to=4u
meas tran io2_out_margin_v min mci from=3u to=4u
meas tran io2_src_margin_v min mpic from=3u to=4u
.endc
.end
