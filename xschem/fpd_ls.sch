v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
P 4 5 0 -260 2100 -260 2100 760 0 760 0 -260 {}
T {fpd_ls: level shifter, 1.2 V logic to vddh: input inverter on vddd, cross-coupled HV latch, output inverters (power-on low)} 40 -230 0 0 0.6 0.6 {}
T {out follows in, outb is its complement. The NMOS pair, driven at 1.08-1.32 V, overpowers the weak PMOS pair, which sees all of vddh.
Power-on: with both NMOS off (vddd not yet up), M_cx holds x at vss and M_cxb holds xb at vddh, so out comes up low.} 40 -170 0 0 0.3 0.3 {layer=13}
C {ipin.sym} 40 325 0 0 {name=p3 lab=in}
C {opin.sym} 2020 215 0 0 {name=p5 lab=out}
C {opin.sym} 2020 300 0 0 {name=p6 lab=outb}
C {iopin.sym} 40 160 0 1 {name=p2 lab=vddd}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vddh}
C {iopin.sym} 40 480 0 1 {name=p4 lab=vss}
N 40 0 480 0 {lab=vddh}
N 480 0 580 0 {lab=vddh}
N 580 0 620 0 {lab=vddh}
N 620 0 1020 0 {lab=vddh}
N 1020 0 1060 0 {lab=vddh}
N 1060 0 1420 0 {lab=vddh}
N 1420 0 1460 0 {lab=vddh}
N 1460 0 1720 0 {lab=vddh}
N 1720 0 1760 0 {lab=vddh}
N 40 480 220 480 {lab=vss}
N 220 480 620 480 {lab=vss}
N 620 480 1020 480 {lab=vss}
N 1020 480 1160 480 {lab=vss}
N 1160 480 1420 480 {lab=vss}
N 1420 480 1720 480 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 250 0 0 {name=M_pi w=2u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=M_ni w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
N 40 325 180 325 {lab=in}
N 180 250 180 325 {lab=in}
N 180 325 180 400 {lab=in}
N 220 280 220 325 {lab=inb}
N 220 325 220 370 {lab=inb}
N 220 325 300 325 {lab=inb}
C {lab_pin.sym} 300 325 0 1 {name=l1 lab=inb}
N 220 220 220 180 {lab=vddd}
C {lab_pin.sym} 220 180 0 1 {name=l2 lab=vddd}
N 220 250 260 250 {lab=vddd}
N 260 250 260 220 {lab=vddd}
N 260 220 220 220 {lab=vddd}
N 220 400 260 400 {lab=vss}
N 260 400 260 430 {lab=vss}
N 260 430 220 430 {lab=vss}
N 220 430 220 480 {lab=vss}
T {M_pi 2/0.4: input inverter
pull-up, twice M_ni for about
equal edges on 1.08 V} 60 90 0 0 0.2 0.2 {layer=8}
T {M_ni 1/0.45: input inverter
pull-down; drain and gate at
vddd only, so minimum L} 60 500 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 30 0 1 {name=M_p1 w=0.5u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
N 620 30 580 30 {lab=vddh}
N 580 30 580 0 {lab=vddh}
N 620 60 620 120 {lab=xb}
N 620 120 620 200 {lab=xb}
N 620 200 620 370 {lab=xb}
C {lab_wire.sym} 620 290 0 0 {name=l3 lab=xb}
N 620 120 760 120 {lab=xb}
N 760 120 940 30 {lab=xb}
N 940 30 980 30 {lab=xb}
T {M_p1, M_p2 0.5/1: cross-coupled
pull-ups; weak (long) so that M_n1
and M_n2 win at 3.6 V; L >= 0.5 um} 700 -100 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M_n1 w=6u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 580 400 0 0 {name=l4 lab=in}
N 620 400 660 400 {lab=vss}
N 660 400 660 430 {lab=vss}
N 660 430 620 430 {lab=vss}
N 620 430 620 480 {lab=vss}
T {M_n1 6/0.6: pulls xb low when in
is high; drain swings to vddh, so
L >= 0.6 um; wide because its gate
gets only 1.08 V at ss_cold} 680 350 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 200 0 1 {name=M_cxb w=2u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
N 560 200 620 200 {lab=xb}
N 520 170 480 170 {lab=vddh}
N 480 170 480 0 {lab=vddh}
N 520 200 480 200 {lab=vddh}
N 480 200 480 170 {lab=vddh}
N 520 230 480 230 {lab=vddh}
N 480 230 480 200 {lab=vddh}
T {M_cxb 2/1: MOS capacitor of xb
to vddh (about 5 fF): xb follows
vddh while it ramps; L >= 0.5 um} 300 -60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 30 0 0 {name=M_p2 w=0.5u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
N 1020 30 1060 30 {lab=vddh}
N 1060 30 1060 0 {lab=vddh}
N 1020 60 1020 120 {lab=x}
N 1020 120 1020 215 {lab=x}
N 1020 215 1020 300 {lab=x}
N 1020 300 1020 370 {lab=x}
C {lab_wire.sym} 1020 90 0 0 {name=l5 lab=x}
N 1020 120 880 120 {lab=x}
N 880 120 700 30 {lab=x}
N 700 30 660 30 {lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=M_n2 w=6u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 980 400 0 0 {name=l6 lab=inb}
N 1020 400 1060 400 {lab=vss}
N 1060 400 1060 430 {lab=vss}
N 1060 430 1020 430 {lab=vss}
N 1020 430 1020 480 {lab=vss}
T {M_n2 6/0.6: pulls x low
when in is low; same as M_n1} 840 500 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=M_cx w=2u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
N 1020 300 1080 300 {lab=x}
N 1120 270 1160 270 {lab=vss}
N 1160 270 1160 300 {lab=vss}
N 1120 300 1160 300 {lab=vss}
N 1160 300 1160 330 {lab=vss}
N 1120 330 1160 330 {lab=vss}
N 1160 330 1160 480 {lab=vss}
T {M_cx 2/1: MOS capacitor of x
to vss (about 5 fF): x stays low
while vddh ramps; gate swings
to vddh, L >= 0.6 um} 1180 330 0 0 0.2 0.2 {layer=8}
N 1020 215 1380 215 {lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 30 0 0 {name=M_pob w=6u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=M_nob w=3u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
N 1380 30 1380 215 {lab=x}
N 1380 215 1380 400 {lab=x}
N 1420 30 1460 30 {lab=vddh}
N 1460 30 1460 0 {lab=vddh}
N 1420 60 1420 215 {lab=outb}
N 1420 215 1420 370 {lab=outb}
N 1420 215 1500 215 {lab=outb}
C {lab_pin.sym} 1500 215 0 1 {name=l7 lab=outb}
N 1420 400 1460 400 {lab=vss}
N 1460 400 1460 430 {lab=vss}
N 1460 430 1420 430 {lab=vss}
N 1420 430 1420 480 {lab=vss}
T {M_pob 6/0.5, M_nob 3/0.6:
outb = not x, sized as
M_po and M_no} 1240 -100 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 30 0 0 {name=M_po w=6u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 400 0 0 {name=M_no w=3u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1 hide_texts=true}
C {lab_pin.sym} 1640 215 0 0 {name=l8 lab=xb}
N 1640 215 1680 215 {lab=xb}
N 1680 30 1680 215 {lab=xb}
N 1680 215 1680 400 {lab=xb}
N 1720 30 1760 30 {lab=vddh}
N 1760 30 1760 0 {lab=vddh}
N 1720 60 1720 215 {lab=out}
N 1720 215 1720 370 {lab=out}
N 1720 215 2020 215 {lab=out}
N 1720 400 1760 400 {lab=vss}
N 1760 400 1760 430 {lab=vss}
N 1760 430 1720 430 {lab=vss}
N 1720 430 1720 480 {lab=vss}
T {M_po 6/0.5: out pull-up,
twice M_no for PMOS mobility;
L >= 0.5 um} 1780 20 0 0 0.2 0.2 {layer=8}
T {M_no 3/0.6: out pull-down:
300 fF with edges of a few ns
at ss_cold (delay under 6 ns);
L >= 0.6 um} 1780 350 0 0 0.2 0.2 {layer=8}
T {Estimated wire loads (connected by label)} 40 580 0 0 0.3 0.3 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 300 670 0 0 {name=C_x C=2f model=cparasitic spiceprefix=X hide_texts=true}
C {lab_pin.sym} 300 640 0 1 {name=l10 lab=x}
C {lab_pin.sym} 300 700 0 1 {name=l11 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 670 0 0 {name=C_xb C=2f model=cparasitic spiceprefix=X hide_texts=true}
C {lab_pin.sym} 440 640 0 1 {name=l12 lab=xb}
C {lab_pin.sym} 440 700 0 1 {name=l13 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 670 0 0 {name=C_i C=1f model=cparasitic spiceprefix=X hide_texts=true}
C {lab_pin.sym} 580 640 0 1 {name=l14 lab=inb}
C {lab_pin.sym} 580 700 0 1 {name=l15 lab=vss}
T {C_x, C_xb 2f: estimated wire load of x and xb;
C_i 1f: estimated wire load of inb} 680 650 0 0 0.2 0.2 {layer=8}
