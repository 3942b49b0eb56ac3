POTQ bias: start-up of the constant-gm core and the iref lines

* supply and enable
Vdd vdd 0 PWL(0 0 0.1u 0 0.6u {vdd})
Ven ensrc 0 PWL(0 0 1u 0 1.001u {vdd})
Ren ensrc en 1k

* host reference current, metered into the pin, with 0.2 pF at the pin
Iref 0 irefsrc 10u
Rref irefsrc 0 10meg
Viref irefsrc iref 0
Cref iref 0 0.2p

xbias vdd 0 en iref ready nref pref ngm pgm bias

* rppd substrate, the netlist declares sub! global
Vsub sub! 0 0

* Line loads are unit devices whose drains return to the opposite rail through 10 kOhm each.
* One unit per line is metered and kept at m=1. The rest of the line is lumped into one device
* with m=N-1 and a 10k/(N-1) resistor, which draws the same gate charge.

* nref: 16 units
Vmnref vdd dnref1 0
Rnref1 dnref1 dnref1x 10k
XLnref1 dnref1x nref 0 0 sg13_lv_nmos l=1u w=2u ng=1 m=1
Rnref2 vdd dnref2 {10k/15}
XLnref2 dnref2 nref 0 0 sg13_lv_nmos l=1u w=2u ng=1 m=15

* ngm: 40 units
Vmngm vdd dngm1 0
Rngm1 dngm1 dngm1x 10k
XLngm1 dngm1x ngm 0 0 sg13_lv_nmos l=1u w=2u ng=1 m=1
Rngm2 vdd dngm2 {10k/39}
XLngm2 dngm2 ngm 0 0 sg13_lv_nmos l=1u w=2u ng=1 m=39

* pref: 8 units
Vmpref dpref1 0 0
Rpref1 dpref1x dpref1 10k
XLpref1 dpref1x pref vdd vdd sg13_lv_pmos l=1u w=4u ng=1 m=1
Rpref2 dpref2 0 {10k/7}
XLpref2 dpref2 pref vdd vdd sg13_lv_pmos l=1u w=4u ng=1 m=7

* pgm: 20 units
Vmpgm dpgm1 0 0
Rpgm1 dpgm1x dpgm1 10k
XLpgm1 dpgm1x pgm vdd vdd sg13_lv_pmos l=1u w=4u ng=1 m=1
Rpgm2 dpgm2 0 {10k/19}
XLpgm2 dpgm2 pgm vdd vdd sg13_lv_pmos l=1u w=4u ng=1 m=19

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 1n 3u 0 2n

* waveforms for the start-up script
let vdd = v(vdd)
let en = v(en)
* ibias is the metered ngm consumer, because the core branches are inside the cell
let ibias = i(vmngm)
set wr_singlescale
set wr_vecnames
wrdata bias.txt vdd en ibias

* en 50% to ready past vdd/2
let vhalf = vdd[length(vdd) - 1] / 2
let t_en = -1
let t_ready = -1
meas tran t_en when v(en)=vhalf rise=1
meas tran t_ready when v(ready)=vhalf rise=1
if t_en > 0 and t_ready > t_en
  let ready_us = (t_ready - t_en) * 1e6
  echo "ready_us = $&ready_us"
else
  echo "ready_us = none, ready did not rise after en"
end

* currents at the end of the run
meas tran ibias_end avg i(vmngm) from=2.8u to=3u
meas tran inref_end avg i(vmnref) from=2.8u to=3u
meas tran ipref_end avg i(vmpref) from=2.8u to=3u
meas tran ipgm_end avg i(vmpgm) from=2.8u to=3u
meas tran ipin_end avg i(viref) from=2.8u to=3u
meas tran ready_end avg v(ready) from=2.8u to=3u
let ngm_ua = ibias_end * 1e6
let nref_ua = inref_end * 1e6
let pref_ua = ipref_end * 1e6
let pgm_ua = ipgm_end * 1e6
let iref_pin_ua = ipin_end * 1e6
echo "ngm_ua = $&ngm_ua"
echo "pgm_ua = $&pgm_ua"
echo "nref_ua = $&nref_ua"
echo "pref_ua = $&pref_ua"
echo "iref_pin_ua = $&iref_pin_ua"
.endc
.end
