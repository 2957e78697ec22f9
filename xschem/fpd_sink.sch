v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
P 4 5 -100 -200 1340 -200 1340 440 -100 440 -100 -200 {}
T {fpd_sink: column current sink, 6 uA from vbsnk} 40 -160 0 0 0.6 0.6 {}
T {M_on passes vbsnk to the sink gate g while en; M_off holds g at vss while the bus is test-driven.} 40 -110 0 0 0.3 0.3 {layer=13}
C {iopin.sym} 1060 40 0 0 {name=p1 lab=col}
C {ipin.sym} 40 0 0 0 {name=p2 lab=vbsnk}
C {ipin.sym} 40 80 0 0 {name=p3 lab=en}
C {ipin.sym} 40 300 0 0 {name=p4 lab=enb}
C {iopin.sym} 40 400 0 1 {name=p5 lab=vss}
N 40 400 500 400 {lab=vss}
N 500 400 560 400 {lab=vss}
N 560 400 640 400 {lab=vss}
N 640 400 780 400 {lab=vss}
N 780 400 840 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 80 2 1 {name=M_on w=0.5u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_on: passes vbsnk to the sink gate
while en; gate at vdd, so L >= 0.6 um} 440 50 0 0 0.2 0.2 {layer=8}
N 40 0 320 0 {lab=vbsnk}
N 320 0 320 50 {lab=vbsnk}
N 40 80 280 80 {lab=en}
N 320 80 380 80 {lab=vss}
C {lab_pin.sym} 380 80 0 1 {name=l1 lab=vss}
N 320 110 320 180 {lab=g}
N 320 180 500 180 {lab=g}
N 500 180 640 180 {lab=g}
N 640 180 740 180 {lab=g}
C {lab_wire.sym} 580 180 0 0 {name=l2 lab=g}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 300 0 0 {name=M_off w=0.5u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_off: holds the sink gate at vss
while this bus is test-driven (DR-3);
L >= 0.6 um} 110 320 0 0 0.2 0.2 {layer=8}
N 500 180 500 270 {lab=g}
N 40 300 460 300 {lab=enb}
N 500 330 500 400 {lab=vss}
N 500 300 560 300 {lab=vss}
N 560 300 560 400 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 260 0 0 {name=C_g C=2f model=cparasitic spiceprefix=X}
T {C_g: estimated
gate wiring} 650 300 0 0 0.2 0.2 {layer=8}
N 640 180 640 230 {lab=g}
N 640 290 640 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 180 0 0 {name=M_snk w=2u l=8u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_snk: twice the bias unit (1u/8u at 3 uA)
gives 6 uA (4.8 at ss_cold); overdrive
0.65-0.77 V (sink_block bench), so gm is
only 17-20 uA/V, under a quarter of the
pixel SF's (DR-6, low noise); it leaves
saturation at 0.48 V at ss_cold, below the
bottom of the linear range (0.88 V reset
level less 0.35 V); L 8 um for output
resistance} 880 70 0 0 0.2 0.2 {layer=8}
N 780 210 780 400 {lab=vss}
N 780 180 840 180 {lab=vss}
N 840 180 840 400 {lab=vss}
N 780 150 780 40 {lab=col}
N 780 40 1060 40 {lab=col}
