v {xschem version=3.4.7 file_version=1.2
* typed out by xschem/typeset.py from xschem/cells/bfilt.cells, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vdd dir=inout}
T {vdd} -55 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=vss dir=inout}
T {vss} -55 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=hold dir=inout}
T {hold} -55 4 0 0 0.15 0.15 {}
B 5 57.5 -32.5 62.5 -27.5 {name=nref dir=inout}
T {nref} 55 -36 0 1 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=pref dir=inout}
T {pref} 55 -16 0 1 0.15 0.15 {}
B 5 57.5 7.5 62.5 12.5 {name=nrefc dir=inout}
T {nrefc} 55 4 0 1 0.15 0.15 {}
B 5 57.5 27.5 62.5 32.5 {name=prefc dir=inout}
T {prefc} 55 24 0 1 0.15 0.15 {}
T {@symname} -60 -80 0 0 0.25 0.25 {}
T {@name} -60 55 0 0 0.2 0.2 {}
