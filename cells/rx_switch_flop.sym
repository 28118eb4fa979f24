v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 -80 30 -60 30 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=d dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ck dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=ckb dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=master dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=q dir=out}
B 5 -82.5 27.5 -77.5 32.5 {name=vdd dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {d} -55 -36 0 0 0.15 0.15 {}
T {ck} -55 -16 0 0 0.15 0.15 {}
T {ckb} -55 4 0 0 0.15 0.15 {}
T {q} 45 -36 0 0 0.15 0.15 {}
T {master} 25 -16 0 0 0.15 0.15 {}
T {vdd} -55 24 0 0 0.15 0.15 {}
T {vss} -55 34 0 0 0.15 0.15 {}
T {@symname} -50 -70 0 0 0.2 0.2 {}
T {@name} -20 55 0 0 0.2 0.2 {}
