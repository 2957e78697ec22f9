v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
L 4 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 100 0 80 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vddd dir=inout}
L 4 100 20 80 20 {}
T {vddd} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vddh dir=inout}
L 4 100 40 80 40 {}
T {vddh} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vmid dir=inout}
L 4 100 60 80 60 {}
T {vmid} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
L 4 100 80 80 80 {}
T {vss} 75 74 0 1 0.2 0.2 {}
T {@symname} 0 125 0 0 0.25 0.25 {}
T {@name} 0 -40 0 0 0.25 0.25 {}
