v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
P 4 5 -100 -560 1420 -560 1420 320 -100 320 -100 -560 {}
T {fpd_pixel: 4T pixel with hard reset} 40 -520 0 0 0.6 0.6 {}
T {The pinned photodiode is the bench's model at pd. Each size's reason is written beside its device.} 40 -470 0 0 0.3 0.3 {layer=13}
C {iopin.sym} 40 150 0 1 {name=p1 lab=pd}
C {iopin.sym} 1340 150 0 0 {name=p2 lab=col}
C {ipin.sym} 40 -200 0 0 {name=p3 lab=rst}
C {ipin.sym} 40 60 0 0 {name=p4 lab=tx}
C {ipin.sym} 40 210 0 0 {name=p5 lab=sel}
C {iopin.sym} 40 -340 0 1 {name=p6 lab=vrd}
C {iopin.sym} 40 280 0 1 {name=p7 lab=vss}
N 40 -340 220 -340 {lab=vrd}
N 220 -340 1020 -340 {lab=vrd}
N 40 280 660 280 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 2 1 {name=M_rst w=0.3u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_rst: hard reset to vrd = 2.0 V: its 3.6 V
gate passes the full 2.0 V; L >= 0.6 um
for the 3.3 V rating; narrowest W for the
least feedthrough onto FD} 320 -280 0 0 0.2 0.2 {layer=8}
N 220 -340 220 -230 {lab=vrd}
N 40 -200 180 -200 {lab=rst}
N 220 -200 260 -200 {lab=vss}
C {lab_pin.sym} 260 -200 0 1 {name=l1 lab=vss}
N 220 -170 220 -70 {lab=fd}
N 220 -70 220 30 {lab=fd}
C {lab_wire.sym} 420 -70 0 0 {name=l2 lab=fd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=M_tx w=0.5u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_tx: transfer gate, gate at vrg:
L >= 0.6 um; W 0.5 um empties the
5 fF well inside the 1 us pulse} 320 100 0 0 0.2 0.2 {layer=8}
N 40 60 180 60 {lab=tx}
N 220 60 260 60 {lab=vss}
C {lab_pin.sym} 260 60 0 1 {name=l3 lab=vss}
N 220 90 220 150 {lab=pd}
N 40 150 220 150 {lab=pd}
N 220 -70 660 -70 {lab=fd}
N 660 -70 940 -70 {lab=fd}
C {sg13g2_pr/cap_cpara.sym} 660 0 0 0 {name=C_fd C=1f model=cparasitic spiceprefix=X}
T {C_fd: estimated FD wiring to the
SF gate and both switches} 540 140 0 0 0.2 0.2 {layer=8}
N 660 -70 660 -30 {lab=fd}
N 660 30 660 280 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=M_sf w=4u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_sf: source follower at 6 uA: W/L 4
keeps its overdrive near 0.1 V so the
bus resets high; gm about 2x the sink's;
W L = 4 um^2: its gate is most of the
floating-diffusion capacitance (no
separate MOS capacitor), sized so that
300 pA over a row swings the bus about
0.35 V; a larger gate (10.8 um^2) cut
its 1/f noise but swung the bus only
0.20 V and capped the range at the
photodiode's full well} 1110 -290 0 0 0.2 0.2 {layer=8}
N 940 -70 940 -200 {lab=fd}
N 940 -200 980 -200 {lab=fd}
N 1020 -340 1020 -230 {lab=vrd}
N 1020 -200 1060 -200 {lab=vss}
C {lab_pin.sym} 1060 -200 0 1 {name=l4 lab=vss}
N 1020 -170 1020 -30 {lab=sfs}
C {lab_wire.sym} 1020 -100 3 0 {name=l5 lab=sfs}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M_sel w=2u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_sel: row select, gate at vdd:
L >= 0.6 um; W 2 um drops about
20 mV at 6 uA} 1110 -60 0 0 0.2 0.2 {layer=8}
N 40 210 960 210 {lab=sel}
N 960 210 960 0 {lab=sel}
N 960 0 980 0 {lab=sel}
N 1020 0 1060 0 {lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l6 lab=vss}
N 1020 30 1020 150 {lab=col}
N 1020 150 1340 150 {lab=col}
