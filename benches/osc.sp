POTQ osc: whole IP, trim code 16 unless a run sets another, en raised at 0.1 us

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

* trim code, 16 unless a run sets another
.param code=16
Vtrim0 trim0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtrim4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}

xdut vdd 0 en iref trim0 trim1 trim2 trim3 trim4 io1 io2 potq

* equal loads, 500 Ohm to the bench mid-rail and the estimated pin capacitance
Rl1 io1 mid 500
Cl1 io1 0 0.2p
Rl2 io2 mid 500
Cl2 io2 0 0.2p
Vmid mid 0 {vmid}

.options method=gear reltol=1e-4 interp

.control
set num_threads=1

* signal-path devices whose Vds - Vdsat is judged over the last microsecond
set devices = ( xcdu.xmsp.nsg13_lv_nmos xcdu.xmsn.nsg13_lv_nmos xcdu.xmsx.nsg13_lv_nmos
+ xcdu.xmcp.nsg13_lv_nmos xcdu.xmcn.nsg13_lv_nmos xcdu.xmnf1.nsg13_lv_nmos xcdu.xmnf2.nsg13_lv_nmos
+ xcdu.xmnz1.nsg13_lv_nmos xcdu.xmnz2.nsg13_lv_nmos xcdu.xmpp1.nsg13_lv_pmos xcdu.xmpp2.nsg13_lv_pmos
+ xcdu.xmpn1.nsg13_lv_pmos xcdu.xmpn2.nsg13_lv_pmos xcdu.xmpf1.nsg13_lv_pmos xcdu.xmpf2.nsg13_lv_pmos
+ xcdu.xmpz1.nsg13_lv_pmos xcdu.xmpz2.nsg13_lv_pmos
+ xzcopy.xmno1a.nsg13_lv_nmos xzcopy.xmno2a.nsg13_lv_nmos xzcopy.xmpo1a.nsg13_lv_pmos xzcopy.xmpo2a.nsg13_lv_pmos
+ xota.xmxa.nsg13_lv_nmos xota.xmxb.nsg13_lv_nmos xota.xmtxa.nsg13_lv_nmos xota.xmtxb.nsg13_lv_nmos
+ xota.xmcx.nsg13_lv_nmos xota.xmia.nsg13_lv_nmos xota.xmib.nsg13_lv_nmos xota.xmtia.nsg13_lv_nmos
+ xota.xmtib.nsg13_lv_nmos xota.xmci.nsg13_lv_nmos xota.xmpxt.nsg13_lv_pmos xota.xmpxs.nsg13_lv_pmos
+ xota.xmpxc.nsg13_lv_pmos xota.xmpit.nsg13_lv_pmos xota.xmpic.nsg13_lv_pmos )

save v(en) v(io1) v(io2) v(mid) i(vdd) v(xdut.xp)
* tail replica unit, whose drain sits at a quiet node
save @n.xdut.xcore.xota.xmtr.nsg13_lv_nmos[ids]
foreach device $devices
  save @n.xdut.xcore.{$device}[vds] @n.xdut.xcore.{$device}[vdss]
end

tran 0.2n 4u 0 0.2n

* currents positive out of the pin into the load
let io1 = (v(io1) - v(mid))/500
let io2 = (v(io2) - v(mid))/500
let en = v(en)
let idd = -i(vdd)
let xp = v(xdut.xp)
let itail = @n.xdut.xcore.xota.xmtr.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata osc.txt en io1 io2 idd xp itail

* worst saturation margin, each device logged
let early = 10*(time lt 3u)
let worst = 10000
foreach device $devices
  let margin = abs(@n.xdut.xcore.{$device}[vds]) - abs(@n.xdut.xcore.{$device}[vdss]) + early
  let device_worst = 1000*vecmin(margin)
  echo "margin of $device: $&device_worst mV"
  if device_worst < worst
    let worst = device_worst
  end
end
echo "sat_margin_mv = $&worst"
.endc
.end
