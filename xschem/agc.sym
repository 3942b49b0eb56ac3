v {xschem version=3.4.7 file_version=1.2
* typed out by xschem/typeset.py from xschem/cells/agc.cells, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=vdd dir=inout}
T {vdd} -55 -76 0 0 0.15 0.15 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=vss dir=inout}
T {vss} -55 -56 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=en dir=inout}
T {en} -55 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=ready dir=inout}
T {ready} -55 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=rep1 dir=inout}
T {rep1} -55 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=rep2 dir=inout}
T {rep2} -55 24 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=vtail dir=inout}
T {vtail} -55 44 0 0 0.15 0.15 {}
B 5 57.5 -72.5 62.5 -67.5 {name=hold dir=inout}
T {hold} 55 -76 0 1 0.15 0.15 {}
B 5 57.5 -52.5 62.5 -47.5 {name=nref dir=inout}
T {nref} 55 -56 0 1 0.15 0.15 {}
B 5 57.5 -32.5 62.5 -27.5 {name=pref dir=inout}
T {pref} 55 -36 0 1 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=trim0 dir=inout}
T {trim0} 55 -16 0 1 0.15 0.15 {}
B 5 57.5 7.5 62.5 12.5 {name=trim1 dir=inout}
T {trim1} 55 4 0 1 0.15 0.15 {}
B 5 57.5 27.5 62.5 32.5 {name=trim2 dir=inout}
T {trim2} 55 24 0 1 0.15 0.15 {}
B 5 57.5 47.5 62.5 52.5 {name=trim3 dir=inout}
T {trim3} 55 44 0 1 0.15 0.15 {}
B 5 57.5 67.5 62.5 72.5 {name=trim4 dir=inout}
T {trim4} 55 64 0 1 0.15 0.15 {}
T {@symname} -60 -120 0 0 0.25 0.25 {}
T {@name} -60 95 0 0 0.2 0.2 {}
