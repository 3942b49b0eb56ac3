* POTQ core: differencing unit, z copies, OTA, C1 and C2 (hand-written)
* C1 runs from xp to p with its bottom plate on p, the low-impedance node. The rtrim resistor
* from xp to n sits outside the core, in potq.

.subckt potq_core vdd vss en xp n io1 io2 rep1 rep2 vtail hold nref pref
xcdu vdd vss en p n z dn gnf vcp vcn nref pref gp gp gn gn cdu
xzcopy vdd vss dn gnf vcp vcn io1 rep1 rep2 zcopy
xota vdd vss en z xp io2 vtail hold pref nref ota

* C1 and C2 from one array of equal units, two for C1 and three for C2
xc1a xp p cap_cmim w={c_unit} l={c_unit} m=1
xc1b xp p cap_cmim w={c_unit} l={c_unit} m=1
xc2a z vss cap_cmim w={c_unit} l={c_unit} m=1
xc2b z vss cap_cmim w={c_unit} l={c_unit} m=1
xc2c z vss cap_cmim w={c_unit} l={c_unit} m=1
.ends

* 0.68 pF square cmim unit, so C1 is 1.37 pF and C2 2.05 pF; the cdu testbench builds the same core from it
.param c_unit=21.36u
