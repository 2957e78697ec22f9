v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
P 4 5 -100 -220 1260 -220 1260 500 -100 500 -100 -220 {}
T {fpd_tsw: test switch} 40 -180 0 0 0.6 0.6 {}
T {Transmission gate from the test pin vtest to a column bus; on while en (enb its complement).} 40 -130 0 0 0.3 0.3 {layer=13}
C {iopin.sym} 40 100 0 1 {name=p1 lab=vtest}
C {iopin.sym} 1100 340 0 0 {name=p2 lab=col}
C {ipin.sym} 40 260 0 0 {name=p3 lab=en}
C {ipin.sym} 40 20 0 0 {name=p4 lab=enb}
C {iopin.sym} 40 -40 0 1 {name=p5 lab=vdd}
C {iopin.sym} 40 440 0 1 {name=p6 lab=vss}
N 40 -40 160 -40 {lab=vdd}
N 40 440 160 440 {lab=vss}
N 40 100 160 100 {lab=vtest}
N 160 100 500 100 {lab=vtest}
N 500 100 740 100 {lab=vtest}
C {sg13g2_pr/cap_cpara.sym} 160 160 0 0 {name=C_w C=20f model=cparasitic spiceprefix=X}
T {C_w: estimated wire from the
test pin along the column pair} 190 195 0 0 0.2 0.2 {layer=8}
N 160 100 160 130 {lab=vtest}
N 160 190 160 440 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 260 0 0 {name=M_n w=2u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_n: test levels 0.5-0.7 V leave about
2 V of gate drive: about 1 kohm, the bus
settles in ns; no DC current flows (sink
off, DR-3); L >= 0.6 um} 420 370 0 0 0.2 0.2 {layer=8}
N 500 100 500 230 {lab=vtest}
N 40 260 460 260 {lab=en}
N 500 260 540 260 {lab=vss}
C {lab_pin.sym} 540 260 0 1 {name=l1 lab=vss}
N 500 290 500 340 {lab=col}
N 500 340 740 340 {lab=col}
N 740 340 1100 340 {lab=col}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 260 2 0 {name=M_p w=2u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_p: complementary half for
symmetric injection; weak at
these levels; L >= 0.5 um} 870 160 0 0 0.2 0.2 {layer=8}
N 740 100 740 230 {lab=vtest}
N 740 290 740 340 {lab=col}
N 740 260 660 260 {lab=vdd}
C {lab_pin.sym} 660 260 0 0 {name=l2 lab=vdd}
N 40 20 840 20 {lab=enb}
N 840 20 840 260 {lab=enb}
N 840 260 780 260 {lab=enb}
