v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
P 4 5 -100 -460 1520 -460 1520 470 -100 470 -100 -460 {}
T {fpd_hold: sample-and-hold} 40 -430 0 0 0.6 0.6 {}
T {Transmission-gate switch, 1 pF cap_cmim hold capacitor, PMOS source follower with its well on its source.} 40 -380 0 0 0.3 0.3 {layer=13}
C {iopin.sym} 40 20 0 1 {name=p1 lab=col}
C {ipin.sym} 40 100 0 0 {name=p2 lab=sh}
C {ipin.sym} 40 -100 0 0 {name=p3 lab=shb}
C {opin.sym} 1400 -60 0 0 {name=p4 lab=out}
C {ipin.sym} 40 -150 0 0 {name=p5 lab=vbsf}
C {iopin.sym} 40 -300 0 1 {name=p6 lab=vdd}
C {iopin.sym} 40 420 0 1 {name=p7 lab=vss}
N 40 -300 1020 -300 {lab=vdd}
N 1020 -300 1060 -300 {lab=vdd}
N 40 420 600 420 {lab=vss}
N 600 420 720 420 {lab=vss}
N 720 420 840 420 {lab=vss}
N 840 420 1020 420 {lab=vss}
N 1020 420 1280 420 {lab=vss}
N 40 20 220 20 {lab=col}
N 220 20 500 20 {lab=col}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M_sw w=1u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_sw: sample switch: bus at 0.4-0.9 V
leaves over 1.8 V of gate drive at 2.7 V;
L >= 0.6 um (gate at vdd); 1 pF settles
in a few ns} 70 -85 0 0 0.2 0.2 {layer=8}
N 220 20 220 70 {lab=col}
N 40 100 180 100 {lab=sh}
N 220 100 260 100 {lab=vss}
C {lab_pin.sym} 260 100 0 1 {name=l1 lab=vss}
N 220 130 220 200 {lab=h}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 100 2 0 {name=M_swp w=1u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_swp: complementary half: cancels
part of the NMOS charge injection;
L >= 0.5 um (gate at vdd)} 610 70 0 0 0.2 0.2 {layer=8}
N 500 20 500 70 {lab=col}
N 40 -100 580 -100 {lab=shb}
N 580 -100 580 100 {lab=shb}
N 580 100 540 100 {lab=shb}
N 500 100 420 100 {lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l2 lab=vdd}
N 500 130 500 200 {lab=h}
N 220 200 500 200 {lab=h}
N 500 200 600 200 {lab=h}
N 600 200 720 200 {lab=h}
N 720 200 840 200 {lab=h}
N 840 200 940 200 {lab=h}
C {lab_wire.sym} 380 200 0 0 {name=l3 lab=h}
C {sg13g2_pr/cap_cmim.sym} 600 260 0 0 {name=C_h1 w=18.26u l=18.26u model=cap_cmim spiceprefix=X m=1 hide_texts=true}
T {C_h1: half of C_H = 1 pF (two
0.5 pF units for the common-
centroid layout); kT/C and
droop set 1 pF} 290 240 0 0 0.2 0.2 {layer=8}
N 600 200 600 230 {lab=h}
T {C_h1 cap_cmim
18.26u x 18.26u
(0.5 pF)} 615 232 0 0 0.2 0.2 {}
N 600 290 600 420 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 260 0 0 {name=C_h2 w=18.26u l=18.26u model=cap_cmim spiceprefix=X m=1 hide_texts=true}
T {C_h2: other
half of C_H} 730 320 0 0 0.2 0.2 {layer=8}
N 720 200 720 230 {lab=h}
T {C_h2 cap_cmim
18.26u x 18.26u
(0.5 pF)} 735 232 0 0 0.2 0.2 {}
N 720 290 720 420 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 260 0 0 {name=C_hw C=5f model=cparasitic spiceprefix=X}
T {C_hw: estimated
wiring of the
hold node} 850 320 0 0 0.2 0.2 {layer=8}
N 840 200 840 230 {lab=h}
N 840 290 840 420 {lab=vss}
N 940 200 940 0 {lab=h}
N 940 0 980 0 {lab=h}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M_fol w=20u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_fol: follower: well tied to
source removes body effect,
gain near 1; W L = 80 um^2
quarters its 1/f noise (frozen
on C_A, C_B in phi1) and halves
its mismatch (R/S offset near
0.5 mV)} 1080 80 0 0 0.2 0.2 {layer=8}
N 1020 30 1020 420 {lab=vss}
N 1020 -30 1020 -60 {lab=out}
N 1020 0 1060 0 {lab=out}
N 1060 0 1060 -60 {lab=out}
N 1020 -60 1060 -60 {lab=out}
N 1060 -60 1280 -60 {lab=out}
N 1280 -60 1400 -60 {lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -150 0 0 {name=M_ld w=16u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_ld: load: four bias units (4u/4u
at 2.5 uA) give 10 uA; L 4 um for
output resistance and a quarter of
the first cut's 1/f noise} 1110 -230 0 0 0.2 0.2 {layer=8}
N 40 -150 980 -150 {lab=vbsf}
N 1020 -180 1020 -300 {lab=vdd}
N 1020 -120 1020 -60 {lab=out}
N 1020 -150 1060 -150 {lab=vdd}
N 1060 -150 1060 -300 {lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1280 0 0 0 {name=C_ow C=30f model=cparasitic spiceprefix=X}
T {C_ow: estimated wire
from the follower to
the SC stage} 1290 60 0 0 0.2 0.2 {layer=8}
N 1280 -60 1280 -30 {lab=out}
N 1280 30 1280 420 {lab=vss}
