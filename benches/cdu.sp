POTQ cdu: input impedance and regulated-cascode loops of the differencing unit, z to io2 lag

* The core is wired as in potq_core, with its capacitor sizes, except that the OTA gate reaches z through 1 kH and sits on
* 1 F, so the oscillator loop is open at AC while the DC loop through R still sets every level.

.include spice/potq_core.spice

Vdd vdd 0 {vdd}
Vsub sub! 0 0
Ven en 0 {vdd}
Iref 0 irefsrc 10u
Rref irefsrc 0 10meg
Viref irefsrc iref 0
Vtrim4 trim4 0 {vdd}

xbias vdd 0 en iref ready nref pref ngm pgm bias
xrtrim xp n 0 0 0 0 trim4 vdd 0 rtrim
xcdu vdd 0 en p n zi dn gnf vcp vcn nref pref gpa gpc gna gnc cdu
* z current sense
Vzs zi z 0
xzcopy vdd 0 dn gnf vcp vcn io1 rep1 rep2 zcopy
xota vdd 0 en zg xp io2 vtail 0 pref nref ota
xc1a xp p cap_cmim w={c_unit} l={c_unit} m=1
xc1b xp p cap_cmim w={c_unit} l={c_unit} m=1
xc2a z 0 cap_cmim w={c_unit} l={c_unit} m=1
xc2b z 0 cap_cmim w={c_unit} l={c_unit} m=1
xc2c z 0 cap_cmim w={c_unit} l={c_unit} m=1

* oscillator loop opened at the OTA gate
Lz z zg 1k
Cz zg zac 1
Vzac zac 0 dc 0 ac 0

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

* input injection, and a test current at z
Iinp 0 p dc 0 ac 0
Iinn 0 n dc 0 ac 0
Iinz 0 z dc 0 ac 0

* z held at AC ground while the z to io1 lag is measured, so the z devices' own output
* conductance does not enter the reference current
Cclamp z 0 1e-18

* loop-breaking sources at the cascode gates, amplifier side x, cascode side y
Vtp gpc gpa dc 0 ac 0
Itp 0 gpa dc 0 ac 0
Vtn gnc gna dc 0 ac 0
Itn 0 gna dc 0 ac 0

.control
set num_threads=1

* junction areas reach the devices: drain capacitance of the xp cascode at its operating point
op
let cjd_ff = 1e15*@n.xota.xmcx.nsg13_lv_nmos[cjd]
echo "mcx_cjd_ff = $&cjd_ff"

* input impedances
alter iinp acmag = 1
ac dec 40 100k 10g
let zp = v(p)
alter iinp acmag = 0
alter iinn acmag = 1
ac dec 40 100k 10g
let zn = v(n)
alter iinn acmag = 0

* p loop, voltage then current injection
alter vtp acmag = 1
ac dec 40 100k 10g
let vy = v(gpc)
alter vtp acmag = 0
alter itp acmag = 1
ac dec 40 100k 10g
let ix = -i(vtp)
alter itp acmag = 0

* n loop
alter vtn acmag = 1
ac dec 40 100k 10g
let vy = v(gnc)
alter vtn acmag = 0
alter itn acmag = 1
ac dec 40 100k 10g
let ix = -i(vtn)
alter itn acmag = 0

* z to io2
alter vzac acmag = 1
ac dec 40 100k 10g
let zio2 = (v(io2) - v(mid))/500/v(zg)
alter vzac acmag = 0

* z node impedance, C2 included
alter iinz acmag = 1
ac dec 40 100k 10g
let zz = v(z)
alter iinz acmag = 0

* z current to io1, z clamped
alter cclamp = 1
alter iinp acmag = 1
ac dec 40 100k 10g
let zio1 = (v(io1) - v(mid))/500/i(vzs)
alter iinp acmag = 0
alter cclamp = 1e-18

* return ratio from the two injections at each break
let zp = ac1.zp
let zn = ac2.zn
let zio2 = ac7.zio2
let zz = ac8.zz
let tp = (1 - ac3.vy - ac4.ix)/(ac3.vy + ac4.ix)
let tn = (1 - ac5.vy - ac6.ix)/(ac5.vy + ac6.ix)
set wr_singlescale
set wr_vecnames
wrdata cdu.txt zp zn tp tn zio1 zio2 zz

.endc
.end
