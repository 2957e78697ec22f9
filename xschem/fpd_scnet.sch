v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
P 4 5 -100 -620 2640 -620 2640 1460 -100 1460 -100 -620 {}
T {fpd_scnet: charge-domain pair difference and sum network} 0 -590 0 0 0.6 0.6 {}
T {C_A = C_B = 3 pF, C_f1 = C_f2 = 1.5 pF, all of identical 1.5 pF cap_cmim units (31.62 um square, 1000 um^2 at 1.5 fF/um^2), so C_A/C_f1 = 2 and C_A/(C_f1 + C_f2) = 1
are ratios of unit counts. Top plates (c0) on the summing node inn; the MIM bottom plates face the low-impedance side (followers, OTA output).
Plate switches: transmission gates on the bottom-plate side (1.2-2.3 V), opened after prst (bottom-plate sampling), so their injection lands on a floating plate.
The OTA (fpd_ota) closes the loop from inn to out outside this cell.} 0 -540 0 0 0.3 0.3 {layer=13}
C {ipin.sym} 40 0 0 0 {name=p1 lab=ra}
C {ipin.sym} 40 320 0 0 {name=p2 lab=sa}
C {ipin.sym} 40 700 0 0 {name=p3 lab=rb}
C {ipin.sym} 40 1020 0 0 {name=p4 lab=sb}
C {iopin.sym} 1260 -140 0 0 {name=p5 lab=inn}
C {iopin.sym} 2020 -140 0 0 {name=p6 lab=out}
C {opin.sym} 2540 420 0 0 {name=p7 lab=vout}
C {ipin.sym} 40 -400 0 0 {name=p8 lab=prst}
C {ipin.sym} 40 -370 0 0 {name=p9 lab=prstb}
C {ipin.sym} 40 140 0 0 {name=p10 lab=par}
C {ipin.sym} 40 -60 0 0 {name=p11 lab=parb}
C {ipin.sym} 40 460 0 0 {name=p12 lab=pas}
C {ipin.sym} 40 260 0 0 {name=p13 lab=pasb}
C {ipin.sym} 40 840 0 0 {name=p14 lab=pbr}
C {ipin.sym} 40 640 0 0 {name=p15 lab=pbrb}
C {ipin.sym} 40 1160 0 0 {name=p16 lab=pbs}
C {ipin.sym} 40 960 0 0 {name=p17 lab=pbsb}
C {ipin.sym} 40 -340 0 0 {name=p18 lab=pcf2}
C {ipin.sym} 40 -310 0 0 {name=p19 lab=pcf2b}
C {ipin.sym} 40 -280 0 0 {name=p20 lab=colsel}
C {ipin.sym} 40 -250 0 0 {name=p21 lab=colselb}
C {ipin.sym} 40 -220 0 0 {name=p24 lab=vref}
C {iopin.sym} 40 -460 0 1 {name=p22 lab=vdd}
C {iopin.sym} 40 1400 0 1 {name=p23 lab=vss}
T {switch controls, to their gates by label} 60 -440 0 0 0.2 0.2 {layer=13}
T {to the OTA's inverting input} 1330 -150 0 0 0.2 0.2 {layer=13}
T {from the OTA output} 2090 -150 0 0 0.2 0.2 {layer=13}
N 40 0 200 0 {lab=ra}
N 200 0 400 0 {lab=ra}
N 400 0 620 0 {lab=ra}
C {sg13g2_pr/cap_cpara.sym} 200 60 0 0 {name=C_wra C=10f model=cparasitic spiceprefix=X}
T {C_wra: estimated
wiring of the
follower line ra
into the network} 60 15 0 0 0.18 0.18 {layer=8}
N 200 0 200 30 {lab=ra}
N 200 90 200 100 {lab=vss}
C {lab_pin.sym} 200 100 0 0 {name=l1a lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 140 0 0 {name=M_arn w=1u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_arn: par NMOS: gate at vdd so
L >= 0.6 um; carries the low end
of the follower range} 60 160 0 0 0.18 0.18 {layer=8}
N 400 0 400 110 {lab=ra}
N 40 140 360 140 {lab=par}
N 400 140 440 140 {lab=vss}
C {lab_pin.sym} 440 140 0 1 {name=l1b lab=vss}
N 400 170 400 220 {lab=na}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 140 2 0 {name=M_arp w=4u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_arp: par PMOS: gate at vdd so
L >= 0.5 um; 4 um holds the TG
under 10 kohm up to 2.3 V at
ss_cold, (2 k + 10 k) x 3 pF =
36 ns, 28 time constants in a
1 us phase} 420 12 0 0 0.18 0.18 {layer=8}
N 620 0 620 110 {lab=ra}
N 40 -60 700 -60 {lab=parb}
N 700 -60 700 140 {lab=parb}
N 700 140 660 140 {lab=parb}
N 620 140 560 140 {lab=vdd}
C {lab_pin.sym} 560 140 0 0 {name=l1c lab=vdd}
N 620 170 620 220 {lab=na}
N 400 220 620 220 {lab=na}
N 620 220 800 220 {lab=na}
N 40 320 200 320 {lab=sa}
N 200 320 400 320 {lab=sa}
N 400 320 620 320 {lab=sa}
C {sg13g2_pr/cap_cpara.sym} 200 380 0 0 {name=C_wsa C=10f model=cparasitic spiceprefix=X}
T {C_wsa: estimated
wiring of the
follower line sa} 60 335 0 0 0.18 0.18 {layer=8}
N 200 320 200 350 {lab=sa}
N 200 410 200 420 {lab=vss}
C {lab_pin.sym} 200 420 0 0 {name=l2a lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 460 0 0 {name=M_asn w=1u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_asn: pas NMOS, as par} 60 480 0 0 0.18 0.18 {layer=8}
N 400 320 400 430 {lab=sa}
N 40 460 360 460 {lab=pas}
N 400 460 440 460 {lab=vss}
C {lab_pin.sym} 440 460 0 1 {name=l2b lab=vss}
N 400 490 400 540 {lab=na}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 460 2 0 {name=M_asp w=4u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_asp: pas PMOS, as par} 420 332 0 0 0.18 0.18 {layer=8}
N 620 320 620 430 {lab=sa}
N 40 260 700 260 {lab=pasb}
N 700 260 700 460 {lab=pasb}
N 700 460 660 460 {lab=pasb}
N 620 460 560 460 {lab=vdd}
C {lab_pin.sym} 560 460 0 0 {name=l2c lab=vdd}
N 620 490 620 540 {lab=na}
N 400 540 620 540 {lab=na}
N 620 540 800 540 {lab=na}
N 40 700 200 700 {lab=rb}
N 200 700 400 700 {lab=rb}
N 400 700 620 700 {lab=rb}
C {sg13g2_pr/cap_cpara.sym} 200 760 0 0 {name=C_wrb C=10f model=cparasitic spiceprefix=X}
T {C_wrb: estimated
wiring of the
follower line rb} 60 715 0 0 0.18 0.18 {layer=8}
N 200 700 200 730 {lab=rb}
N 200 790 200 800 {lab=vss}
C {lab_pin.sym} 200 800 0 0 {name=l3a lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 840 0 0 {name=M_brn w=1u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_brn: pbr NMOS, as par} 60 860 0 0 0.18 0.18 {layer=8}
N 400 700 400 810 {lab=rb}
N 40 840 360 840 {lab=pbr}
N 400 840 440 840 {lab=vss}
C {lab_pin.sym} 440 840 0 1 {name=l3b lab=vss}
N 400 870 400 920 {lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 840 2 0 {name=M_brp w=4u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_brp: pbr PMOS, as par} 420 712 0 0 0.18 0.18 {layer=8}
N 620 700 620 810 {lab=rb}
N 40 640 700 640 {lab=pbrb}
N 700 640 700 840 {lab=pbrb}
N 700 840 660 840 {lab=pbrb}
N 620 840 560 840 {lab=vdd}
C {lab_pin.sym} 560 840 0 0 {name=l3c lab=vdd}
N 620 870 620 920 {lab=nb}
N 400 920 620 920 {lab=nb}
N 620 920 800 920 {lab=nb}
N 40 1020 200 1020 {lab=sb}
N 200 1020 400 1020 {lab=sb}
N 400 1020 620 1020 {lab=sb}
C {sg13g2_pr/cap_cpara.sym} 200 1080 0 0 {name=C_wsb C=10f model=cparasitic spiceprefix=X}
T {C_wsb: estimated
wiring of the
follower line sb} 60 1035 0 0 0.18 0.18 {layer=8}
N 200 1020 200 1050 {lab=sb}
N 200 1110 200 1120 {lab=vss}
C {lab_pin.sym} 200 1120 0 0 {name=l4a lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1160 0 0 {name=M_bsn w=1u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_bsn: pbs NMOS, as par} 60 1180 0 0 0.18 0.18 {layer=8}
N 400 1020 400 1130 {lab=sb}
N 40 1160 360 1160 {lab=pbs}
N 400 1160 440 1160 {lab=vss}
C {lab_pin.sym} 440 1160 0 1 {name=l4b lab=vss}
N 400 1190 400 1240 {lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1160 2 0 {name=M_bsp w=4u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_bsp: pbs PMOS, as par} 420 1032 0 0 0.18 0.18 {layer=8}
N 620 1020 620 1130 {lab=sb}
N 40 960 700 960 {lab=pbsb}
N 700 960 700 1160 {lab=pbsb}
N 700 1160 660 1160 {lab=pbsb}
N 620 1160 560 1160 {lab=vdd}
C {lab_pin.sym} 560 1160 0 0 {name=l4c lab=vdd}
N 620 1190 620 1240 {lab=nb}
N 400 1240 620 1240 {lab=nb}
N 620 1240 800 1240 {lab=nb}
N 800 220 800 300 {lab=na}
N 800 300 800 460 {lab=na}
N 800 460 800 540 {lab=na}
N 800 540 800 580 {lab=na}
C {lab_wire.sym} 800 380 3 0 {name=l5 lab=na}
C {sg13g2_pr/cap_cmim.sym} 1000 300 1 0 {name=C_A1 w=31.62u l=31.62u model=cap_cmim spiceprefix=X m=1 hide_texts=true}
T {C_A1 cap_cmim 31.62u x 31.62u (1.5 pF)} 880 262 0 0 0.18 0.18 {}
T {C_A1: C_A, first 1.5 pF unit: 3 pF
total sets the kT/C and frozen-noise
terms of the noise budget} 830 170 0 0 0.18 0.18 {layer=8}
N 800 300 970 300 {lab=na}
N 1030 300 1200 300 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1000 460 1 0 {name=C_A2 w=31.62u l=31.62u model=cap_cmim spiceprefix=X m=1 hide_texts=true}
T {C_A2 cap_cmim 31.62u x 31.62u (1.5 pF)} 880 422 0 0 0.18 0.18 {}
T {C_A2: C_A, second unit} 880 400 0 0 0.18 0.18 {layer=8}
N 800 460 970 460 {lab=na}
N 1030 460 1200 460 {lab=inn}
C {sg13g2_pr/cap_cpara.sym} 800 610 0 0 {name=C_pa C=26f model=cparasitic spiceprefix=X}
T {C_pa: C_A bottom plate (Metal5)
to substrate: 2 x (7.1 aF/um^2 x
1000 um^2 + 27.5 aF/um x 126 um),
kit extraction table, plus 5 fF
of switch wiring} 880 540 0 0 0.18 0.18 {layer=8}
N 800 640 800 650 {lab=vss}
C {lab_pin.sym} 800 650 0 0 {name=l6 lab=vss}
N 800 920 800 1000 {lab=nb}
N 800 1000 800 1160 {lab=nb}
N 800 1160 800 1240 {lab=nb}
N 800 1240 800 1280 {lab=nb}
C {lab_wire.sym} 800 1080 3 0 {name=l7 lab=nb}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 1 0 {name=C_B1 w=31.62u l=31.62u model=cap_cmim spiceprefix=X m=1 hide_texts=true}
T {C_B1 cap_cmim 31.62u x 31.62u (1.5 pF)} 880 962 0 0 0.18 0.18 {}
T {C_B1: C_B, first 1.5 pF unit: equal
to C_A so the A and B gains match} 830 900 0 0 0.18 0.18 {layer=8}
N 800 1000 970 1000 {lab=nb}
N 1030 1000 1200 1000 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1000 1160 1 0 {name=C_B2 w=31.62u l=31.62u model=cap_cmim spiceprefix=X m=1 hide_texts=true}
T {C_B2 cap_cmim 31.62u x 31.62u (1.5 pF)} 880 1122 0 0 0.18 0.18 {}
T {C_B2: C_B, second unit} 880 1100 0 0 0.18 0.18 {layer=8}
N 800 1160 970 1160 {lab=nb}
N 1030 1160 1200 1160 {lab=inn}
C {sg13g2_pr/cap_cpara.sym} 800 1310 0 0 {name=C_pb C=26f model=cparasitic spiceprefix=X}
T {C_pb: C_B bottom plate, as C_A} 880 1300 0 0 0.18 0.18 {layer=8}
N 800 1340 800 1350 {lab=vss}
C {lab_pin.sym} 800 1350 0 0 {name=l8 lab=vss}
N 1200 -140 1260 -140 {lab=inn}
N 1200 -140 1200 60 {lab=inn}
N 1200 60 1200 260 {lab=inn}
N 1200 260 1200 300 {lab=inn}
N 1200 300 1200 460 {lab=inn}
N 1200 460 1200 620 {lab=inn}
N 1200 620 1200 1000 {lab=inn}
N 1200 1000 1200 1160 {lab=inn}
N 1200 1160 1200 1220 {lab=inn}
C {sg13g2_pr/cap_cpara.sym} 1200 1250 0 0 {name=C_wi C=15f model=cparasitic spiceprefix=X}
T {C_wi: estimated wiring of the summing
node: six top plates, the OTA gate and
the reset switch, about 100 um} 1280 1230 0 0 0.18 0.18 {layer=8}
N 1200 1280 1200 1300 {lab=vss}
C {lab_pin.sym} 1200 1300 0 0 {name=l9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 60 3 0 {name=C_F1 w=31.62u l=31.62u model=cap_cmim spiceprefix=X m=1 hide_texts=true}
T {C_F1 cap_cmim 31.62u x 31.62u (1.5 pF)} 1280 22 0 0 0.18 0.18 {}
T {C_F1: C_f1 = one unit: difference gain C_A/C_f1 = 2;
1.5 pF: 3 pF units (read-noise attempt 3) left
the followers too slow to recharge 6 pF in the
sum phase's 1 us phi1 (docs/failures.md)} 1230 -80 0 0 0.18 0.18 {layer=8}
N 1200 60 1370 60 {lab=inn}
N 1430 60 1620 60 {lab=out}
N 1620 60 1960 60 {lab=out}
C {sg13g2_pr/cap_cpara.sym} 1620 120 0 0 {name=C_pf1 C=11f model=cparasitic spiceprefix=X}
T {C_pf1: C_f1 bottom plate
(Metal5) to substrate:
one unit, 7.1 + 3.5 fF} 1700 95 0 0 0.18 0.18 {layer=8}
N 1620 60 1620 90 {lab=out}
N 1620 150 1620 170 {lab=vss}
C {lab_pin.sym} 1620 170 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 260 3 0 {name=C_F2 w=31.62u l=31.62u model=cap_cmim spiceprefix=X m=1 hide_texts=true}
T {C_F2 cap_cmim 31.62u x 31.62u (1.5 pF)} 1280 222 0 0 0.18 0.18 {}
T {C_F2: C_f2 = one unit: with C_f1,
sum gain C_A/(C_f1 + C_f2) = 1} 1230 160 0 0 0.18 0.18 {layer=8}
N 1200 260 1370 260 {lab=inn}
N 1430 260 1480 260 {lab=nf}
N 1480 260 1580 260 {lab=nf}
N 1580 260 1760 260 {lab=nf}
C {lab_wire.sym} 1530 260 0 0 {name=l11 lab=nf}
C {sg13g2_pr/cap_cpara.sym} 1480 320 0 0 {name=C_pf2 C=14f model=cparasitic spiceprefix=X}
T {C_pf2: C_f2 bottom
plate, one unit, plus
3 fF of wiring to
its switch} 1230 300 0 0 0.18 0.18 {layer=8}
N 1480 260 1480 290 {lab=nf}
N 1480 350 1480 370 {lab=vss}
C {lab_pin.sym} 1480 370 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 400 0 0 {name=M_cfn w=2u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_cfn: pcf2 NMOS: C_f2 at
the output, 0.65-2.05 V; 2 um
so the TG stays under 5 kohm
(zero with C_f2 above 20 MHz)} 1230 430 0 0 0.18 0.18 {layer=8}
N 1580 260 1580 370 {lab=nf}
N 1540 400 1500 400 {lab=pcf2}
C {lab_pin.sym} 1500 400 0 0 {name=l13 lab=pcf2}
N 1580 400 1620 400 {lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l14 lab=vss}
N 1580 430 1580 480 {lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 400 2 0 {name=M_cfp w=4u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_cfp: pcf2 PMOS: conducts
over the upper output range} 1620 500 0 0 0.18 0.18 {layer=8}
N 1760 260 1760 370 {lab=nf}
N 1800 400 1840 400 {lab=pcf2b}
C {lab_pin.sym} 1840 400 0 1 {name=l15 lab=pcf2b}
N 1760 400 1720 400 {lab=vdd}
C {lab_pin.sym} 1720 400 0 0 {name=l16 lab=vdd}
N 1760 430 1760 480 {lab=out}
N 1580 480 1760 480 {lab=out}
N 1760 480 1960 480 {lab=out}
N 1200 620 1580 620 {lab=inn}
N 1580 620 1760 620 {lab=inn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 760 0 0 {name=M_rsn w=1u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_rsn: prst NMOS: minimum W at
L 0.6 um for low injection (it
alone sets the auto-zero residue);
8 kohm at vref at ss_cold keeps
the reset pole above the loop's
crossover} 1230 650 0 0 0.18 0.18 {layer=8}
N 1580 620 1580 730 {lab=inn}
N 1540 760 1500 760 {lab=prst}
C {lab_pin.sym} 1500 760 0 0 {name=l17 lab=prst}
N 1580 760 1620 760 {lab=vss}
C {lab_pin.sym} 1620 760 0 1 {name=l18 lab=vss}
N 1580 790 1580 840 {lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 760 2 0 {name=M_rsp w=2u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_rsp: prst PMOS: takes over where the
NMOS weakens at vref = 1.8 V (ff_hot),
and its opposite charge cancels part
of the NMOS injection} 1600 860 0 0 0.18 0.18 {layer=8}
N 1760 620 1760 730 {lab=inn}
N 1800 760 1840 760 {lab=prstb}
C {lab_pin.sym} 1840 760 0 1 {name=l19 lab=prstb}
N 1760 760 1720 760 {lab=vdd}
C {lab_pin.sym} 1720 760 0 0 {name=l20 lab=vdd}
N 1760 790 1760 840 {lab=out}
N 1580 840 1760 840 {lab=out}
N 1760 840 1960 840 {lab=out}
N 1960 -140 2020 -140 {lab=out}
N 1960 -140 1960 60 {lab=out}
N 1960 60 1960 200 {lab=out}
N 1960 200 1960 480 {lab=out}
N 1960 480 1960 840 {lab=out}
N 1960 840 1960 900 {lab=out}
C {lab_wire.sym} 1960 300 3 0 {name=l21 lab=out}
C {sg13g2_pr/cap_cpara.sym} 1960 930 0 0 {name=C_wo C=15f model=cparasitic spiceprefix=X}
T {C_wo: estimated wiring of the OTA
output to C_f1, the reset, C_f2 and
column-select switches} 2040 910 0 0 0.18 0.18 {layer=8}
N 1960 960 1960 980 {lab=vss}
C {lab_pin.sym} 1960 980 0 0 {name=l22 lab=vss}
N 1960 200 2160 200 {lab=out}
N 2160 200 2340 200 {lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 340 0 0 {name=M_csn w=2u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_csn: colsel NMOS: under 5 kohm
into the 2.5 pF next stage (tau
about 12 ns)} 2000 450 0 0 0.18 0.18 {layer=8}
N 2160 200 2160 310 {lab=out}
N 2120 340 2080 340 {lab=colsel}
C {lab_pin.sym} 2080 340 0 0 {name=l23 lab=colsel}
N 2160 340 2200 340 {lab=vss}
C {lab_pin.sym} 2200 340 0 1 {name=l24 lab=vss}
N 2160 370 2160 420 {lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 340 2 0 {name=M_csp w=4u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_csp: colsel PMOS: conducts
over the upper output range} 2280 450 0 0 0.18 0.18 {layer=8}
N 2340 200 2340 310 {lab=out}
N 2380 340 2420 340 {lab=colselb}
C {lab_pin.sym} 2420 340 0 1 {name=l25 lab=colselb}
N 2340 340 2300 340 {lab=vdd}
C {lab_pin.sym} 2300 340 0 0 {name=l26 lab=vdd}
N 2340 370 2340 420 {lab=vout}
N 2160 420 2340 420 {lab=vout}
N 2340 420 2540 420 {lab=vout}
N 2160 420 2160 610 {lab=vout}
N 2340 420 2340 610 {lab=vout}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 640 0 0 {name=M_lrn w=2u l=0.6u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_lrn: line reset NMOS, gate prst: sets
the output line to vref in each phi1 and
between rows, after the next stage has
sampled, so that every phi2 starts from
vref and not from the previous sample
(the OTA then settles a step of V - vref
alone: no memory of the previous row,
design review FC-6); as M_csn, under
5 kohm into 2.5 pF, about 12 ns} 1800 600 0 0 0.18 0.18 {layer=8}
N 2120 640 2080 640 {lab=prst}
C {lab_pin.sym} 2080 640 0 0 {name=l40 lab=prst}
N 2160 640 2200 640 {lab=vss}
C {lab_pin.sym} 2200 640 0 1 {name=l41 lab=vss}
N 2160 670 2160 720 {lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 640 2 0 {name=M_lrp w=4u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_lrp: line reset PMOS,
gate prstb} 2440 600 0 0 0.18 0.18 {layer=8}
N 2380 640 2420 640 {lab=prstb}
C {lab_pin.sym} 2420 640 0 1 {name=l42 lab=prstb}
N 2340 640 2300 640 {lab=vdd}
C {lab_pin.sym} 2300 640 0 0 {name=l43 lab=vdd}
N 2340 670 2340 720 {lab=vref}
N 2160 720 2340 720 {lab=vref}
N 2340 720 2540 720 {lab=vref}
C {lab_pin.sym} 2540 720 0 1 {name=l44 lab=vref}
