v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=xp dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=n dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=trim0 dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=trim1 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=trim2 dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=trim3 dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=trim4 dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {xp} -75 -6 0 0 0.15 0.15 {}
T {n} 75 -6 0 1 0.15 0.15 {}
T {vdd} 4 -56 0 0 0.15 0.15 {}
T {vss} 75 34 0 1 0.15 0.15 {}
T {trim[4:0]} -40 40 0 0 0.15 0.15 {}
T {@symname} -30 -30 0 0 0.3 0.3 {}
T {@name} -80 -80 0 0 0.2 0.2 {}
