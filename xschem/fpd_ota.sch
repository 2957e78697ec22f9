v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
P 4 5 -280 -620 2380 -620 2380 660 -280 660 -280 -620 {}
T {fpd_ota: NMOS-input folded-cascode OTA, 45 uA} -200 -590 0 0 0.6 0.6 {}
T {inp is vref, inn the summing node. Input pair and tail in the middle, each input under an NMOS cascode (M_ic1, M_ic2) whose
gate vcas rides one diode (M_cb) above the tail; each folding branch stacks source (vbp), PMOS cascode (vbpc), NMOS cascode
(vbnc) and the low-voltage cascode mirror (M_ns1, M_ns2, gates on m).} -200 -540 0 0 0.3 0.3 {layer=13}
C {ipin.sym} -200 90 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 360 0 0 {name=p2 lab=inn}
C {opin.sym} 2280 -90 0 0 {name=p3 lab=out}
C {ipin.sym} -200 520 0 0 {name=p4 lab=vbn}
C {ipin.sym} -200 -10 0 0 {name=p5 lab=vbnc}
C {ipin.sym} -200 -330 0 0 {name=p6 lab=vbp}
C {ipin.sym} -200 -180 0 0 {name=p7 lab=vbpc}
C {iopin.sym} -200 -420 0 1 {name=p8 lab=vdd}
C {iopin.sym} -200 600 0 1 {name=p9 lab=vss}
N -200 -420 220 -420 {lab=vdd}
N 220 -420 320 -420 {lab=vdd}
N 320 -420 920 -420 {lab=vdd}
N 920 -420 1020 -420 {lab=vdd}
N 1020 -420 1520 -420 {lab=vdd}
N 1520 -420 1620 -420 {lab=vdd}
N -200 600 120 600 {lab=vss}
N 120 600 220 600 {lab=vss}
N 220 600 360 600 {lab=vss}
N 360 600 1620 600 {lab=vss}
N 1620 600 1720 600 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -330 0 0 {name=M_ps1 w=16u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_ps1: folding source: 4 vbp units (w=4u l=2u, 5 uA each) = 20 uA,
10 uA for the input and 10 uA for the branch} -180 -390 0 0 0.2 0.2 {layer=8}
N -200 -330 180 -330 {lab=vbp}
N 220 -420 220 -360 {lab=vdd}
N 220 -330 320 -330 {lab=vdd}
N 320 -330 320 -420 {lab=vdd}
N 220 -300 220 -250 {lab=f1}
N 220 -250 220 -210 {lab=f1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -180 0 0 {name=M_pc1 w=32u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_pc1: PMOS cascode at 10 uA, weak inversion: its low saturation
voltage lets the output reach 2.05 V at 2.7 V; gate vbpc} -180 -240 0 0 0.2 0.2 {layer=8}
N -200 -180 180 -180 {lab=vbpc}
N 220 -180 290 -180 {lab=vdd}
C {lab_pin.sym} 290 -180 0 1 {name=l1 lab=vdd}
N 220 -150 220 -60 {lab=m}
N 220 -60 220 -40 {lab=m}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -10 0 0 {name=M_nc1 w=16u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_nc1: NMOS cascode at 10 uA, weak inversion: low saturation
voltage so the output reaches 0.65 V; gate vbnc} -180 -60 0 0 0.2 0.2 {layer=8}
N -200 -10 180 -10 {lab=vbnc}
N 220 -10 290 -10 {lab=vss}
C {lab_pin.sym} 290 -10 0 1 {name=l2 lab=vss}
N 220 20 220 410 {lab=s1}
C {lab_wire.sym} 220 240 3 0 {name=l3 lab=s1}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 440 0 1 {name=M_ns1 w=8u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_ns1: low-voltage cascode mirror, diode side
at 10 uA, W/L 2 as two vbn units so its gate
sits near vbn and vbnc's margin holds; L 4 um
(32 um^2) quarters its mismatch power, which
reaches the input times gm_ns/gm_in} -180 390 0 0 0.2 0.2 {layer=8}
N 220 440 120 440 {lab=vss}
N 120 440 120 600 {lab=vss}
N 220 470 220 600 {lab=vss}
N 220 -60 340 -60 {lab=m}
N 340 -60 340 440 {lab=m}
N 260 440 340 440 {lab=m}
N 340 440 360 440 {lab=m}
N 360 440 1580 440 {lab=m}
C {lab_wire.sym} 700 440 0 0 {name=l4 lab=m}
C {sg13g2_pr/cap_cpara.sym} 360 470 0 0 {name=C_m C=5f model=cparasitic spiceprefix=X}
T {C_m: estimated wiring of
the mirror gate line} 380 520 0 0 0.2 0.2 {layer=8}
N 360 500 360 600 {lab=vss}
N 220 -250 380 -250 {lab=f1}
N 380 -250 660 -250 {lab=f1}
N 660 -250 660 -140 {lab=f1}
C {lab_wire.sym} 300 -250 0 0 {name=l5 lab=f1}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -110 0 0 {name=M_ic1 w=16u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_ic1: input cascode at 10 uA, as M_nc1
(weak inversion): holds M_in1's drain at
vcas - VGS, so the folding node, which
follows vdd with vbpc, reaches the inputs
only through this device (FC-7)} 330 -140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 620 -110 0 0 {name=l25 lab=vcas}
N 660 -110 760 -110 {lab=vss}
C {lab_pin.sym} 760 -110 0 1 {name=l24 lab=vss}
N 660 -80 660 -30 {lab=d1}
N 660 -30 660 60 {lab=d1}
C {lab_wire.sym} 660 20 3 0 {name=l23 lab=d1}
C {sg13g2_pr/cap_cpara.sym} 720 0 0 0 {name=C_d1 C=2f model=cparasitic spiceprefix=X}
T {C_d1: estimated
wiring of the
cascode source} 800 -25 0 0 0.2 0.2 {layer=8}
N 660 -30 720 -30 {lab=d1}
N 720 30 720 40 {lab=vss}
C {lab_pin.sym} 720 40 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 -210 0 0 {name=C_f1 C=5f model=cparasitic spiceprefix=X}
T {C_f1: estimated
wiring of the
folding node} 460 -240 0 0 0.2 0.2 {layer=8}
N 380 -250 380 -240 {lab=f1}
N 380 -180 380 -170 {lab=vss}
C {lab_pin.sym} 380 -170 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 90 0 0 {name=M_in1 w=40u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_in1: input at vref: W/L 20 at 10 uA puts it
near weak inversion, gm about 150 uA/V (>= 100
needed for 0.05 % in 2 us); W L = 80 um^2 holds
its Vth mismatch to 0.8 mV (the OTA's offset
reaches V_d once) and its 1/f noise low} 360 105 0 0 0.2 0.2 {layer=8}
N -200 90 620 90 {lab=inp}
N 660 90 760 90 {lab=vss}
C {lab_pin.sym} 760 90 0 1 {name=l7 lab=vss}
N 660 120 660 170 {lab=tail}
N 660 170 780 170 {lab=tail}
N 780 170 920 170 {lab=tail}
N 920 170 1180 170 {lab=tail}
N 1180 120 1180 170 {lab=tail}
C {lab_wire.sym} 740 170 0 0 {name=l8 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -330 0 0 {name=M_pb w=4u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_pb: one vbp unit,
5 uA into M_cb} 700 -365 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 880 -330 0 0 {name=l31 lab=vbp}
N 920 -420 920 -360 {lab=vdd}
N 920 -330 1020 -330 {lab=vdd}
N 1020 -330 1020 -420 {lab=vdd}
N 920 -300 920 -270 {lab=vcas}
N 920 -270 920 -220 {lab=vcas}
N 920 -220 920 -200 {lab=vcas}
C {lab_wire.sym} 920 -275 3 0 {name=l34 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -170 0 0 {name=M_cb w=1u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_cb: cascode gate diode on the
tail, W/L 0.25 at 5 uA: it sits
one VGS above the tail and about
0.4 V (0.38-0.58 V over the
corners) more than the cascodes'
VGS, so the inputs keep that
much VDS and vcas follows the
input common mode (vref =
vdd/2) instead of vdd} 675 -290 0 0 0.2 0.2 {layer=8}
N 880 -170 860 -170 {lab=vcas}
N 860 -170 860 -220 {lab=vcas}
N 860 -220 920 -220 {lab=vcas}
N 920 -140 920 170 {lab=tail}
N 920 -170 1020 -170 {lab=vss}
C {lab_pin.sym} 1020 -170 0 1 {name=l35 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 -240 0 0 {name=C_vc C=3f model=cparasitic spiceprefix=X}
T {C_vc: estimated
wiring of vcas} 1065 -185 0 0 0.2 0.2 {layer=8}
N 920 -270 1060 -270 {lab=vcas}
N 1060 -210 1060 -200 {lab=vss}
C {lab_pin.sym} 1060 -200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 200 0 0 {name=C_t C=3f model=cparasitic spiceprefix=X}
T {C_t: estimated
wiring of the
tail node} 685 185 0 0 0.2 0.2 {layer=8}
N 780 230 780 240 {lab=vss}
C {lab_pin.sym} 780 240 0 1 {name=l9 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 260 0 0 {name=M_tail w=10u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_tail: 5 vbn units (w=2u l=2u,
5 uA each) = 25 uA: 5 uA from
M_cb and 10 uA for each input} 1070 215 0 0 0.2 0.2 {layer=8}
N 920 170 920 230 {lab=tail}
C {lab_pin.sym} 880 260 0 0 {name=l10 lab=vbn}
N 920 290 920 320 {lab=vss}
N 920 260 1020 260 {lab=vss}
N 1020 260 1020 320 {lab=vss}
N 920 320 1020 320 {lab=vss}
C {lab_pin.sym} 1020 320 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 90 0 1 {name=M_in2 w=40u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_in2: input at the
summing node (inverting):
matched to M_in1} 1240 105 0 0 0.2 0.2 {layer=8}
N 1180 90 1080 90 {lab=vss}
C {lab_pin.sym} 1080 90 0 0 {name=l12 lab=vss}
N -200 360 1520 360 {lab=inn}
N 1520 360 1520 90 {lab=inn}
N 1520 90 1220 90 {lab=inn}
N 1620 -250 1460 -250 {lab=f2}
N 1460 -250 1180 -250 {lab=f2}
N 1180 -250 1180 -140 {lab=f2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -110 0 1 {name=M_ic2 w=16u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_ic2: input cascode of the summing-node
side, matched to M_ic1: without it M_in2's
gate-drain overlap (W = 40 um) joined inn
to f2, which moved 98 mV with a 100 mV
supply step and put 0.9 mV on V_d} 1275 -140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1220 -110 0 1 {name=l29 lab=vcas}
N 1180 -110 1080 -110 {lab=vss}
C {lab_pin.sym} 1080 -110 0 0 {name=l28 lab=vss}
N 1180 -80 1180 -30 {lab=d2}
N 1180 -30 1180 60 {lab=d2}
C {lab_wire.sym} 1180 20 3 0 {name=l27 lab=d2}
C {sg13g2_pr/cap_cpara.sym} 1120 0 0 1 {name=C_d2 C=2f model=cparasitic spiceprefix=X}
T {C_d2: estimated
wiring of the
cascode source} 947 -25 0 0 0.2 0.2 {layer=8}
N 1180 -30 1120 -30 {lab=d2}
N 1120 30 1120 40 {lab=vss}
C {lab_pin.sym} 1120 40 0 0 {name=l30 lab=vss}
C {lab_wire.sym} 1540 -250 0 0 {name=l13 lab=f2}
C {sg13g2_pr/cap_cpara.sym} 1460 -210 0 1 {name=C_f2 C=5f model=cparasitic spiceprefix=X}
T {C_f2: estimated
wiring of the
folding node} 1290 -240 0 0 0.2 0.2 {layer=8}
N 1460 -250 1460 -240 {lab=f2}
N 1460 -180 1460 -170 {lab=vss}
C {lab_pin.sym} 1460 -170 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -330 0 1 {name=M_ps2 w=16u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_ps2: folding source,
matched to M_ps1} 1760 -350 0 0 0.2 0.2 {layer=8}
N 1620 -420 1620 -360 {lab=vdd}
N 1620 -330 1520 -330 {lab=vdd}
N 1520 -330 1520 -420 {lab=vdd}
N 1660 -330 1700 -330 {lab=vbp}
C {lab_pin.sym} 1700 -330 0 1 {name=l15 lab=vbp}
N 1620 -300 1620 -250 {lab=f2}
N 1620 -250 1620 -210 {lab=f2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -180 0 1 {name=M_pc2 w=32u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_pc2: PMOS cascode of the
output branch, matched to M_pc1} 1760 -200 0 0 0.2 0.2 {layer=8}
N 1620 -180 1550 -180 {lab=vdd}
C {lab_pin.sym} 1550 -180 0 0 {name=l16 lab=vdd}
N 1660 -180 1700 -180 {lab=vbpc}
C {lab_pin.sym} 1700 -180 0 1 {name=l17 lab=vbpc}
N 1620 -150 1620 -90 {lab=out}
N 1620 -90 1620 -40 {lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -10 0 1 {name=M_nc2 w=16u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_nc2: NMOS cascode of the
output branch, matched to M_nc1} 1760 -20 0 0 0.2 0.2 {layer=8}
N 1620 -10 1550 -10 {lab=vss}
C {lab_pin.sym} 1550 -10 0 0 {name=l18 lab=vss}
N 1660 -10 1700 -10 {lab=vbnc}
C {lab_pin.sym} 1700 -10 0 1 {name=l19 lab=vbnc}
N 1620 20 1620 410 {lab=s2}
C {lab_wire.sym} 1620 240 3 0 {name=l20 lab=s2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 440 0 0 {name=M_ns2 w=8u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_ns2: mirror output side,
matched to M_ns1} 1740 470 0 0 0.2 0.2 {layer=8}
N 1620 440 1720 440 {lab=vss}
N 1720 440 1720 600 {lab=vss}
N 1620 470 1620 600 {lab=vss}
N 1620 -90 1960 -90 {lab=out}
N 1960 -90 2080 -90 {lab=out}
N 2080 -90 2280 -90 {lab=out}
C {sg13g2_pr/cap_cpara.sym} 1960 -30 0 0 {name=C_o C=10f model=cparasitic spiceprefix=X}
T {C_o: estimated
wiring of the
output inside
the OTA} 1970 40 0 0 0.2 0.2 {layer=8}
N 1960 -90 1960 -60 {lab=out}
N 1960 0 1960 20 {lab=vss}
C {lab_pin.sym} 1960 20 0 0 {name=l21 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2080 -30 0 0 {name=C_c w=44.72u l=44.72u model=cap_cmim spiceprefix=X m=1 hide_texts=true}
T {C_c cap_cmim
44.72u x 44.72u
(3.0 pF)} 2095 -58 0 0 0.2 0.2 {}
T {C_c: 3 pF output load (cap_cmim,
44.72 um square): with the line and
next stage it halves the closed-loop
noise bandwidth of phi2 (noise ~
kT NG/C_load); the loop's time
constant stays about 0.28 us, 7 time
constants in the 2 us phase} 2095 40 0 0 0.2 0.2 {layer=8}
N 2080 -90 2080 -60 {lab=out}
N 2080 0 2080 20 {lab=vss}
C {lab_pin.sym} 2080 20 0 0 {name=l22 lab=vss}
