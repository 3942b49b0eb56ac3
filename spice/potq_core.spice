* POTQ core: differencing unit, z copies, OTA, C1 and C2 (hand-written)
* C1 runs from xp to p with its bottom plate on p, the low-impedance node. The rtrim resistor
* from xp to n sits outside the core, in potq.

.subckt potq_core vdd vss en xp n io1 io2 rep1 rep2 vtail hold nref pref
xcdu vdd vss en p n z dn gnf vcp vcn nref pref gp gp gn gn cdu
xzcopy vdd vss dn gnf vcp vcn io1 rep1 rep2 zcopy
xota vdd vss en z xp io2 vtail hold pref nref ota

xc1 xp p cap_cmim w={c1_side} l={c1_side} m=1
xc2 z vss cap_cmim w={c2_side} l={c2_side} m=1
.ends

* C1 1.37 pF and C2 = 1.5 C1, square cmim; the cdu testbench builds the same core from these
.param c1_side=30.2u c2_side=37u
