POTQ inner: whole IP with the core built from its leaf schematics, for the devices' saturation margin and the tail current

* The drawn core's extracted netlist renumbers its devices, so these device figures come from the
* schematic, wired as potq and potq_core are but with no wire loads.

.include build/netlist/cdu.spice
.include build/netlist/zcopy.spice
.include build/netlist/ota.spice
.include benches/ip_drive.inc

* en edge at 0.1 us through 1 kOhm
Vensrc ensrc 0 pwl(0 0 0.1u 0 0.101u {vdd})
Ren ensrc en 1k

.param c_unit=21.36u

xbias vdd 0 en iref ready nref pref ngm pgm bias
xagc vdd 0 en ready rep1 rep2 vtail hold nref pref trim0 trim1 trim2 trim3 trim4 agc
xrtrim xp n trim0 trim1 trim2 trim3 trim4 vdd 0 rtrim
xbfilt vdd 0 hold nref pref nrefc prefc bfilt
xcdu vdd 0 en p n z dn gnf vcp vcn nrefc prefc gp gp gn gn cdu
xzcopy vdd 0 dn gnf vcp vcn io1 rep1 rep2 zcopy
xota vdd 0 en z xp io2 vtail hold prefc nrefc ota
xc1 xp p cap_cmim w={c_unit} l={c_unit} m=2
xc2 z 0 cap_cmim w={c_unit} l={c_unit} m=3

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

save v(io1) v(mid)
* tail replica unit, whose drain sits at a quiet node
save @n.xota.xmtr.nsg13_lv_nmos[ids]
foreach device $devices
  save @n.{$device}[vds] @n.{$device}[vdss]
end

tran 0.2n 4u 0 0.2n

let io1 = (v(io1) - v(mid))/500
let itail = @n.xota.xmtr.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata inner.txt io1 itail

* worst saturation margin, each device logged
let early = 10*(time lt 3u)
let worst = 10000
foreach device $devices
  let margin = abs(@n.{$device}[vds]) - abs(@n.{$device}[vdss]) + early
  let device_worst = 1000*vecmin(margin)
  echo "margin of $device: $&device_worst mV"
  if device_worst < worst
    let worst = device_worst
  end
end
echo "sat_margin_mv = $&worst"
.endc
.end
