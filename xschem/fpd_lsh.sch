v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
P 4 5 0 -320 2500 -320 2500 1200 0 1200 0 -320 {}
T {fpd_lsh: rst/tx row driver, 1.2 V logic to vddh = vrg (3.6 V), cascoded from vmid = vrd (2.0 V)} 40 -290 0 0 0.6 0.6 {}
T {out follows in. With all supplies up no oxide sees more than vrg - vddd (2.3-2.5 V): the PMOS cascodes (gate vddd) stop x, xb
and pg at about 1.6 V, and the NMOS cascodes and the output cascodes (gate vmid) keep the low side and the output stack within 2 V.
Power-on low in either supply order (M_cx, M_cg). vddd and vmid reach the cascode gates by label. While vddd is absent and vrg is up,
the gates of M_k1, M_k2, M_k3 sit at 0 V and their oxides see vrg.} 40 -220 0 0 0.3 0.3 {layer=13}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vddh}
C {iopin.sym} 40 300 0 1 {name=p2 lab=vddd}
C {ipin.sym} 40 475 0 0 {name=p3 lab=in}
C {iopin.sym} 40 640 0 1 {name=p4 lab=vss}
C {iopin.sym} 40 720 0 1 {name=p5 lab=vmid}
C {opin.sym} 2300 325 0 0 {name=p6 lab=out}
N 40 0 780 0 {lab=vddh}
N 780 0 820 0 {lab=vddh}
N 820 0 1220 0 {lab=vddh}
N 1220 0 1260 0 {lab=vddh}
N 1260 0 1620 0 {lab=vddh}
N 1620 0 1660 0 {lab=vddh}
N 1660 0 2020 0 {lab=vddh}
N 2020 0 2060 0 {lab=vddh}
N 40 640 220 640 {lab=vss}
N 220 640 480 640 {lab=vss}
N 480 640 820 640 {lab=vss}
N 820 640 1220 640 {lab=vss}
N 1220 640 1620 640 {lab=vss}
N 1620 640 2020 640 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=M_pi w=2u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 550 0 0 {name=M_ni w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
N 40 475 180 475 {lab=in}
N 180 400 180 475 {lab=in}
N 180 475 180 550 {lab=in}
N 220 430 220 475 {lab=inb}
N 220 475 220 520 {lab=inb}
N 220 475 300 475 {lab=inb}
C {lab_pin.sym} 300 475 0 1 {name=l1 lab=inb}
N 220 370 220 330 {lab=vddd}
C {lab_pin.sym} 220 330 0 1 {name=l2 lab=vddd}
N 220 400 260 400 {lab=vddd}
N 260 400 260 370 {lab=vddd}
N 260 370 220 370 {lab=vddd}
N 220 550 260 550 {lab=vss}
N 260 550 260 580 {lab=vss}
N 260 580 220 580 {lab=vss}
N 220 580 220 640 {lab=vss}
T {M_pi 2/0.4: input inverter
pull-up, twice M_ni for
even edges at 1.08 V;
vddd only: shortest L} 60 330 0 0 0.2 0.2 {layer=8}
T {M_ni 1/0.45: input
inverter pull-down,
inb for M_n2;
vddd only} 60 560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 400 0 0 {name=M_pd w=4u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 550 0 0 {name=M_nd w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 400 475 0 0 {name=l3 lab=in}
N 400 475 440 475 {lab=in}
N 440 400 440 475 {lab=in}
N 440 475 440 550 {lab=in}
N 480 430 480 475 {lab=gn}
N 480 475 480 520 {lab=gn}
N 480 475 560 475 {lab=gn}
C {lab_pin.sym} 560 475 0 1 {name=l4 lab=gn}
N 480 370 480 330 {lab=vddd}
C {lab_pin.sym} 480 330 0 1 {name=l5 lab=vddd}
N 480 400 520 400 {lab=vddd}
N 520 400 520 370 {lab=vddd}
N 520 370 480 370 {lab=vddd}
N 480 550 520 550 {lab=vss}
N 520 550 520 580 {lab=vss}
N 520 580 480 580 {lab=vss}
N 480 580 480 640 {lab=vss}
T {M_pd 4/0.4, M_nd 2/0.45:
gn = not in, drives the
10 um gate of M_no
in about 1 ns; vddd only} 400 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 30 0 1 {name=M_p2 w=0.5u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
N 820 30 780 30 {lab=vddh}
N 780 30 780 0 {lab=vddh}
N 820 60 820 120 {lab=x}
N 820 120 820 220 {lab=x}
C {lab_wire.sym} 820 180 0 0 {name=l6 lab=x}
N 820 120 960 120 {lab=x}
N 960 120 1140 30 {lab=x}
N 1140 30 1180 30 {lab=x}
T {M_p2, M_p1 0.5/0.5: weak
latch pull-ups (W/L 1 against
6 for M_k1, M_k2); twice as
wide still writes at ss_cold} 600 -80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 250 0 0 {name=M_k1 w=3u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 780 250 0 0 {name=l7 lab=vddd}
N 820 250 860 250 {lab=x}
N 860 250 860 220 {lab=x}
N 860 220 820 220 {lab=x}
N 820 280 820 370 {lab=z1}
C {lab_wire.sym} 820 330 0 0 {name=l8 lab=z1}
T {M_k1 3/0.5: PMOS cascode,
gate at vddd: stops x at
vddd + |Vtp| (about 1.6 V);
own n-well at x} 880 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=M_c1 w=4u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 780 400 0 0 {name=l9 lab=vmid}
N 820 400 860 400 {lab=vss}
C {lab_pin.sym} 860 400 0 1 {name=l10 lab=vss}
N 820 430 820 520 {lab=y1}
C {lab_wire.sym} 820 480 0 0 {name=l11 lab=y1}
T {M_c1 4/0.6: NMOS cascode,
gate at vmid: drain to vrg
with |VGD| 1.6 V; L 0.6} 900 335 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 550 0 0 {name=M_n1 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 780 550 0 0 {name=l12 lab=in}
N 820 550 860 550 {lab=vss}
N 860 550 860 580 {lab=vss}
N 860 580 820 580 {lab=vss}
N 820 580 820 640 {lab=vss}
T {M_n1 4/0.45: pulls x down
while in is high; drain under
vmid - Vth: shortest L} 880 510 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 30 0 0 {name=M_p1 w=0.5u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
N 1220 30 1260 30 {lab=vddh}
N 1260 30 1260 0 {lab=vddh}
N 1220 60 1220 120 {lab=xb}
N 1220 120 1220 180 {lab=xb}
N 1220 180 1220 220 {lab=xb}
C {lab_wire.sym} 1220 90 0 0 {name=l13 lab=xb}
N 1220 120 1080 120 {lab=xb}
N 1080 120 900 30 {lab=xb}
N 900 30 860 30 {lab=xb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=M_k2 w=3u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 1180 250 0 0 {name=l14 lab=vddd}
N 1220 250 1260 250 {lab=xb}
N 1260 250 1260 220 {lab=xb}
N 1260 220 1220 220 {lab=xb}
N 1220 280 1220 370 {lab=z2}
C {lab_wire.sym} 1220 330 0 0 {name=l15 lab=z2}
T {M_k2, M_c2, M_n2: as
M_k1, M_c1, M_n1, for xb
(pulled down while in is
low)} 1300 335 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M_c2 w=4u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 1180 400 0 0 {name=l16 lab=vmid}
N 1220 400 1260 400 {lab=vss}
C {lab_pin.sym} 1260 400 0 1 {name=l17 lab=vss}
N 1220 430 1220 520 {lab=y2}
C {lab_wire.sym} 1220 480 0 0 {name=l18 lab=y2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 550 0 0 {name=M_n2 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 1180 550 0 0 {name=l19 lab=inb}
N 1220 550 1260 550 {lab=vss}
N 1260 550 1260 580 {lab=vss}
N 1260 580 1220 580 {lab=vss}
N 1220 580 1220 640 {lab=vss}
N 1220 180 1540 180 {lab=xb}
N 1540 180 1540 30 {lab=xb}
N 1540 30 1580 30 {lab=xb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 30 0 0 {name=M_u w=4u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
N 1620 30 1660 30 {lab=vddh}
N 1660 30 1660 0 {lab=vddh}
T {M_u 4/0.5: pre-driver pull-up
of pg: turns M_po off within
about 1 ns of xb falling; off
once the latch has flipped} 1340 -90 0 0 0.2 0.2 {layer=8}
N 1620 60 1620 140 {lab=pg}
N 1620 140 1620 220 {lab=pg}
C {lab_wire.sym} 1620 100 0 0 {name=l20 lab=pg}
N 1620 140 1940 140 {lab=pg}
N 1940 140 1940 30 {lab=pg}
N 1940 30 1980 30 {lab=pg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 250 0 0 {name=M_k3 w=2u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 1580 250 0 0 {name=l21 lab=vddd}
N 1620 250 1660 250 {lab=pg}
N 1660 250 1660 220 {lab=pg}
N 1660 220 1620 220 {lab=pg}
N 1620 280 1620 370 {lab=z3}
C {lab_wire.sym} 1620 330 0 0 {name=l22 lab=z3}
T {M_k3 2/0.5, M_c3 4/0.6,
M_n3 4/0.45: the pg branch
(as M_k1, M_c1, M_n1): pulls
pg down while in is high} 1700 335 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=M_c3 w=4u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 1580 400 0 0 {name=l23 lab=vmid}
N 1620 400 1660 400 {lab=vss}
C {lab_pin.sym} 1660 400 0 1 {name=l24 lab=vss}
N 1620 430 1620 520 {lab=y3}
C {lab_wire.sym} 1620 480 0 0 {name=l25 lab=y3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 550 0 0 {name=M_n3 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 1580 550 0 0 {name=l26 lab=in}
N 1620 550 1660 550 {lab=vss}
N 1660 550 1660 580 {lab=vss}
N 1660 580 1620 580 {lab=vss}
N 1620 580 1620 640 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 30 0 0 {name=M_po w=20u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
N 2020 30 2060 30 {lab=vddh}
N 2060 30 2060 0 {lab=vddh}
T {M_po 20/0.5: output pull-up:
300 fF in a few ns with pg
at about 1.6 V (|VGS| 2 V)} 2100 -10 0 0 0.2 0.2 {layer=8}
N 2020 60 2020 220 {lab=mp}
C {lab_wire.sym} 2020 120 0 0 {name=l27 lab=mp}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 250 0 0 {name=M_pc w=20u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 1980 250 0 0 {name=l28 lab=vmid}
N 2020 250 2060 250 {lab=mp}
N 2060 250 2060 220 {lab=mp}
N 2060 220 2020 220 {lab=mp}
T {M_pc 20/0.5: output cascode,
gate at vmid: |VGD| 2.0 V
with out at 0; own n-well
at mp} 2100 160 0 0 0.2 0.2 {layer=8}
N 2020 280 2020 325 {lab=out}
N 2020 325 2020 370 {lab=out}
N 2020 325 2300 325 {lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=M_nc w=10u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 1980 400 0 0 {name=l29 lab=vmid}
N 2020 400 2060 400 {lab=vss}
C {lab_pin.sym} 2060 400 0 1 {name=l30 lab=vss}
T {M_nc 10/0.6: output NMOS
cascode, gate at vmid;
drain to vrg: L 0.6} 2110 335 0 0 0.2 0.2 {layer=8}
N 2020 430 2020 520 {lab=mn}
C {lab_wire.sym} 2020 480 0 0 {name=l31 lab=mn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 550 0 0 {name=M_no w=10u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 1980 550 0 0 {name=l32 lab=gn}
N 2020 550 2060 550 {lab=vss}
N 2060 550 2060 580 {lab=vss}
N 2060 580 2020 580 {lab=vss}
N 2020 580 2020 640 {lab=vss}
T {M_no 10/0.45: output
pull-down, gate at vddd;
drain under vmid - Vth:
shortest L} 2100 510 0 0 0.2 0.2 {layer=8}
T {Floor clamps, power-on capacitors and estimated wire loads (connected by label)} 40 760 0 0 0.3 0.3 {layer=13}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 880 0 0 {name=M_d1 w=0.3u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
N 280 880 280 830 {lab=vmid}
N 280 830 320 830 {lab=vmid}
N 320 830 320 850 {lab=vmid}
C {lab_pin.sym} 280 830 0 0 {name=l33 lab=vmid}
N 320 880 360 880 {lab=vss}
C {lab_pin.sym} 360 880 0 1 {name=l34 lab=vss}
N 320 910 320 940 {lab=x}
C {lab_pin.sym} 320 940 0 1 {name=l35 lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 880 0 0 {name=M_d2 w=0.3u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
N 540 880 540 830 {lab=vmid}
N 540 830 580 830 {lab=vmid}
N 580 830 580 850 {lab=vmid}
C {lab_pin.sym} 540 830 0 0 {name=l36 lab=vmid}
N 580 880 620 880 {lab=vss}
C {lab_pin.sym} 620 880 0 1 {name=l37 lab=vss}
N 580 910 580 940 {lab=xb}
C {lab_pin.sym} 580 940 0 1 {name=l38 lab=xb}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 880 0 0 {name=M_d3 w=0.3u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
N 800 880 800 830 {lab=vmid}
N 800 830 840 830 {lab=vmid}
N 840 830 840 850 {lab=vmid}
C {lab_pin.sym} 800 830 0 0 {name=l39 lab=vmid}
N 840 880 880 880 {lab=vss}
C {lab_pin.sym} 880 880 0 1 {name=l40 lab=vss}
N 840 910 840 940 {lab=pg}
C {lab_pin.sym} 840 940 0 1 {name=l41 lab=pg}
T {M_d1, M_d2, M_d3 0.3/0.6: floor clamps (diodes from
vmid): hold x, xb and pg above vmid - Vth (about 1 V)
against leakage; off in the normal swing; L 0.6 as
their sources go to vrg} 240 970 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 880 0 0 {name=M_cx w=4u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 1160 880 0 0 {name=l42 lab=x}
N 1200 850 1240 850 {lab=vddh}
N 1240 850 1240 880 {lab=vddh}
N 1240 880 1200 880 {lab=vddh}
N 1240 880 1240 910 {lab=vddh}
N 1240 910 1200 910 {lab=vddh}
N 1200 850 1200 830 {lab=vddh}
C {lab_pin.sym} 1200 830 0 1 {name=l43 lab=vddh}
T {M_cx 4/1: MOS capacitor:
x follows vrg when vrg comes
before vddd, so the latch and
out come up low (2 um lost)} 1080 940 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 880 0 0 {name=M_cg w=2u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 1480 880 0 0 {name=l44 lab=pg}
N 1520 850 1560 850 {lab=vddh}
N 1560 850 1560 880 {lab=vddh}
N 1560 880 1520 880 {lab=vddh}
N 1560 880 1560 910 {lab=vddh}
N 1560 910 1520 910 {lab=vddh}
N 1520 850 1520 830 {lab=vddh}
C {lab_pin.sym} 1520 830 0 1 {name=l45 lab=vddh}
T {M_cg 2/1: MOS capacitor:
pg follows vrg at
power-up: M_po off} 1420 940 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1780 880 0 0 {name=C_x C=4f model=cparasitic spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1780 850 0 1 {name=l46 lab=x}
C {lab_pin.sym} 1780 910 0 1 {name=l47 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 880 0 0 {name=C_xb C=4f model=cparasitic spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1880 850 0 1 {name=l48 lab=xb}
C {lab_pin.sym} 1880 910 0 1 {name=l49 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 880 0 0 {name=C_pg C=5f model=cparasitic spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1980 850 0 1 {name=l50 lab=pg}
C {lab_pin.sym} 1980 910 0 1 {name=l51 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 880 0 0 {name=C_mp C=8f model=cparasitic spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2080 850 0 1 {name=l52 lab=mp}
C {lab_pin.sym} 2080 910 0 1 {name=l53 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2180 880 0 0 {name=C_i C=1f model=cparasitic spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2180 850 0 1 {name=l54 lab=inb}
C {lab_pin.sym} 2180 910 0 1 {name=l55 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 880 0 0 {name=C_g C=1f model=cparasitic spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2280 850 0 1 {name=l56 lab=gn}
C {lab_pin.sym} 2280 910 0 1 {name=l57 lab=vss}
T {C_x, C_xb 4f, C_pg 5f: estimated wiring plus
the n-well of M_k1, M_k2, M_k3 (own wells);
C_mp 8f: wiring and the n-well of M_pc;
C_i, C_g 1f: estimated wiring of inb and gn} 1760 970 0 0 0.2 0.2 {layer=8}
