v {xschem version=3.4.7 file_version=1.2
* typed out by xschem/typeset.py from xschem/cells/ota.cells, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vdd dir=inout}
T {vdd} -55 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vss dir=inout}
T {vss} -55 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=en dir=inout}
T {en} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=z dir=inout}
T {z} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=xp dir=inout}
T {xp} -55 34 0 0 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=io2 dir=inout}
T {io2} 55 -46 0 1 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=vtail dir=inout}
T {vtail} 55 -26 0 1 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=hold dir=inout}
T {hold} 55 -6 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=pref dir=inout}
T {pref} 55 14 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=nref dir=inout}
T {nref} 55 34 0 1 0.15 0.15 {}
T {@symname} -60 -90 0 0 0.25 0.25 {}
T {@name} -60 65 0 0 0.2 0.2 {}
