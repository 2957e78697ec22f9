v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 380 -80 380 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ra dir=in}
L 4 -100 0 -80 0 {}
T {ra} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=sa dir=in}
L 4 -100 20 -80 20 {}
T {sa} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=rb dir=in}
L 4 -100 40 -80 40 {}
T {rb} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=sb dir=in}
L 4 -100 60 -80 60 {}
T {sb} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=inn dir=inout}
L 4 100 0 80 0 {}
T {inn} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=out dir=inout}
L 4 100 20 80 20 {}
T {out} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vout dir=out}
L 4 100 40 80 40 {}
T {vout} 75 34 0 1 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=prst dir=in}
L 4 -100 80 -80 80 {}
T {prst} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=prstb dir=in}
L 4 -100 100 -80 100 {}
T {prstb} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=par dir=in}
L 4 -100 120 -80 120 {}
T {par} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=parb dir=in}
L 4 -100 140 -80 140 {}
T {parb} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=pas dir=in}
L 4 -100 160 -80 160 {}
T {pas} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=pasb dir=in}
L 4 -100 180 -80 180 {}
T {pasb} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=pbr dir=in}
L 4 -100 200 -80 200 {}
T {pbr} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=pbrb dir=in}
L 4 -100 220 -80 220 {}
T {pbrb} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=pbs dir=in}
L 4 -100 240 -80 240 {}
T {pbs} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=pbsb dir=in}
L 4 -100 260 -80 260 {}
T {pbsb} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=pcf2 dir=in}
L 4 -100 280 -80 280 {}
T {pcf2} -75 274 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=pcf2b dir=in}
L 4 -100 300 -80 300 {}
T {pcf2b} -75 294 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=colsel dir=in}
L 4 -100 320 -80 320 {}
T {colsel} -75 314 0 0 0.2 0.2 {}
B 5 -102.5 337.5 -97.5 342.5 {name=colselb dir=in}
L 4 -100 340 -80 340 {}
T {colselb} -75 334 0 0 0.2 0.2 {}
B 5 -102.5 357.5 -97.5 362.5 {name=vref dir=in}
L 4 -100 360 -80 360 {}
T {vref} -75 354 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vdd dir=inout}
L 4 100 60 80 60 {}
T {vdd} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
L 4 100 80 80 80 {}
T {vss} 75 74 0 1 0.2 0.2 {}
T {@symname} 0 385 0 0 0.25 0.25 {}
T {@name} 0 -40 0 0 0.25 0.25 {}
