v {xschem version=3.4.7 file_version=1.2
* typed out by xschem/typeset.py from xschem/cells/rtrim.cells, do not edit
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
B 5 -62.5 -42.5 -57.5 -37.5 {name=xp dir=inout}
T {xp} -55 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=n dir=inout}
T {n} -55 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=trim0 dir=inout}
T {trim0} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=trim1 dir=inout}
T {trim1} -55 14 0 0 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=trim2 dir=inout}
T {trim2} 55 -46 0 1 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=trim3 dir=inout}
T {trim3} 55 -26 0 1 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=trim4 dir=inout}
T {trim4} 55 -6 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=vdd dir=inout}
T {vdd} 55 14 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=vss dir=inout}
T {vss} 55 34 0 1 0.15 0.15 {}
T {@symname} -60 -90 0 0 0.25 0.25 {}
T {@name} -60 65 0 0 0.2 0.2 {}
