v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
P 4 5 -460 -620 1880 -620 1880 500 -460 500 -460 -620 {}
T {fpd_ota: NMOS-input folded-cascode OTA, 45 uA} -400 -590 0 0 0.6 0.6 {}
T {inp is vref, inn the summing node. Input pair and tail in the middle, each input under an NMOS cascode (M_ic1, M_ic2) whose
gate vcas rides one diode (M_cb) above the tail; each folding branch stacks source (vbp), PMOS cascode (vbpc), NMOS cascode
(vbnc) and the low-voltage cascode mirror (M_ns1, M_ns2, gates on m).} -400 -540 0 0 0.3 0.3 {layer=13}
C {ipin.sym} -400 -110 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 180 0 0 {name=p2 lab=inn}
C {opin.sym} 1760 -90 0 0 {name=p3 lab=out}
C {ipin.sym} -400 380 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 -10 0 0 {name=p5 lab=vbnc}
C {ipin.sym} -400 -330 0 0 {name=p6 lab=vbp}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=vbpc}
C {iopin.sym} -400 -420 0 1 {name=p8 lab=vdd}
C {iopin.sym} -400 440 0 1 {name=p9 lab=vss}
N -400 -420 220 -420 {lab=vdd}
N 220 -420 260 -420 {lab=vdd}
N 260 -420 1060 -420 {lab=vdd}
N 1060 -420 1100 -420 {lab=vdd}
N -400 440 180 440 {lab=vss}
N 180 440 220 440 {lab=vss}
N 220 440 360 440 {lab=vss}
N 360 440 1100 440 {lab=vss}
N 1100 440 1140 440 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -330 0 0 {name=M_ps1 w=16u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_ps1: folding source: 4 vbp units (w=4u l=2u, 5 uA each) = 20 uA,
10 uA for the input and 10 uA for the branch} -380 -390 0 0 0.2 0.2 {layer=8}
N -400 -330 180 -330 {lab=vbp}
N 220 -420 220 -360 {lab=vdd}
N 220 -330 260 -330 {lab=vdd}
N 260 -330 260 -420 {lab=vdd}
N 220 -300 220 -250 {lab=f1}
N 220 -250 220 -210 {lab=f1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -180 0 0 {name=M_pc1 w=32u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_pc1: PMOS cascode at 10 uA, weak inversion: its low saturation
voltage lets the output reach 2.05 V at 2.7 V; gate vbpc} -380 -240 0 0 0.2 0.2 {layer=8}
N -400 -180 180 -180 {lab=vbpc}
N 220 -180 260 -180 {lab=vdd}
C {lab_pin.sym} 260 -180 0 1 {name=l1 lab=vdd}
N 220 -150 220 -60 {lab=m}
N 220 -60 220 -40 {lab=m}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -10 0 0 {name=M_nc1 w=16u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_nc1: NMOS cascode at 10 uA, weak inversion: low saturation
voltage so the output reaches 0.65 V; gate vbnc} -380 -60 0 0 0.2 0.2 {layer=8}
N -400 -10 180 -10 {lab=vbnc}
N 220 -10 260 -10 {lab=vss}
C {lab_pin.sym} 260 -10 0 1 {name=l2 lab=vss}
N 220 20 220 250 {lab=s1}
C {lab_wire.sym} 220 120 3 0 {name=l3 lab=s1}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 280 0 1 {name=M_ns1 w=8u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_ns1: low-voltage cascode mirror, diode side at 10 uA, W/L 2 as two
vbn units so its gate sits near vbn and vbnc's margin holds; L 4 um
(32 um^2) quarters its mismatch power, which reaches the input
times gm_ns/gm_in} -380 230 0 0 0.2 0.2 {layer=8}
N 220 280 180 280 {lab=vss}
N 180 280 180 440 {lab=vss}
N 220 310 220 440 {lab=vss}
N 220 -60 300 -60 {lab=m}
N 300 -60 300 280 {lab=m}
N 260 280 300 280 {lab=m}
N 300 280 360 280 {lab=m}
N 360 280 1060 280 {lab=m}
C {lab_wire.sym} 700 280 0 0 {name=l4 lab=m}
C {sg13g2_pr/cap_cpara.sym} 360 310 0 0 {name=C_m C=5f model=cparasitic spiceprefix=X}
T {C_m: estimated wiring of
the mirror gate line} 380 340 0 0 0.2 0.2 {layer=8}
N 360 340 360 440 {lab=vss}
N 220 -250 350 -250 {lab=f1}
N 350 -250 580 -250 {lab=f1}
N 580 -250 580 -230 {lab=f1}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -200 0 0 {name=M_ic1 w=16u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
N 580 -170 580 -140 {lab=d1}
C {lab_wire.sym} 580 -155 3 0 {name=l23 lab=d1}
N 580 -200 620 -200 {lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 540 -200 0 0 {name=l25 lab=vcas}
T {M_ic1: input cascode at 10 uA, as M_nc1 (weak
inversion): holds M_in1's drain at vcas - VGS, so
the folding node, which follows vdd with vbpc,
reaches the inputs only through this device (FC-7)} 300 -160 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 640 -140 0 0 {name=C_d1 C=2f model=cparasitic spiceprefix=X}
N 580 -170 640 -170 {lab=d1}
N 640 -110 640 -100 {lab=vss}
C {lab_pin.sym} 640 -100 0 1 {name=l26 lab=vss}
C {lab_wire.sym} 290 -250 0 0 {name=l5 lab=f1}
C {sg13g2_pr/cap_cpara.sym} 350 -200 0 0 {name=C_f1 C=5f model=cparasitic spiceprefix=X}
T {C_f1: estimated
wiring of the
folding node} 440 -235 0 0 0.2 0.2 {layer=8}
N 350 -250 350 -230 {lab=f1}
N 350 -170 350 -150 {lab=vss}
C {lab_pin.sym} 350 -150 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -110 0 0 {name=M_in1 w=40u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_in1: input at vref: W/L 20 at 10 uA
puts it near weak inversion, gm about
150 uA/V (>= 100 needed for 0.05 %
in 2 us); W L = 80 um^2 holds its Vth
mismatch to 0.8 mV (the OTA's offset
reaches V_d once) and its 1/f noise low} 600 -250 0 0 0.18 0.18 {layer=8}
N -400 -110 540 -110 {lab=inp}
N 580 -110 620 -110 {lab=vss}
C {lab_pin.sym} 620 -110 0 1 {name=l7 lab=vss}
N 580 -80 580 -40 {lab=tail}
N 480 -40 580 -40 {lab=tail}
N 580 -40 700 -40 {lab=tail}
N 700 -40 820 -40 {lab=tail}
N 820 -80 820 -40 {lab=tail}
C {lab_wire.sym} 650 -40 0 0 {name=l8 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -300 0 0 {name=M_pb w=4u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 660 -300 0 0 {name=l31 lab=vbp}
N 700 -330 700 -350 {lab=vdd}
C {lab_pin.sym} 700 -350 0 1 {name=l32 lab=vdd}
N 700 -300 740 -300 {lab=vdd}
C {lab_pin.sym} 740 -300 0 1 {name=l33 lab=vdd}
N 700 -270 700 -160 {lab=vcas}
C {lab_wire.sym} 700 -240 3 0 {name=l34 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -130 0 0 {name=M_cb w=1u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
N 660 -130 660 -160 {lab=vcas}
N 660 -160 700 -160 {lab=vcas}
N 700 -100 700 -40 {lab=tail}
N 700 -130 740 -130 {lab=vss}
C {lab_pin.sym} 740 -130 0 1 {name=l35 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 -240 0 0 {name=C_vc C=3f model=cparasitic spiceprefix=X}
N 700 -270 760 -270 {lab=vcas}
N 760 -210 760 -200 {lab=vss}
C {lab_pin.sym} 760 -200 0 1 {name=l36 lab=vss}
T {M_pb: one vbp unit, 5 uA into M_cb} 760 -330 0 0 0.18 0.18 {layer=8}
T {M_cb: cascode gate diode on the tail, W/L 0.25 at 5 uA:
it sits one VGS above the tail and about 0.4 V (0.38-0.58 V
over the corners) more than the cascodes' VGS, so the inputs
keep that much VDS and vcas follows the input common mode
(vref = vdd/2) instead of vdd} 300 -60 0 0 0.16 0.16 {layer=8}
T {C_vc: estimated
wiring of vcas} 780 -250 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 480 30 0 0 {name=C_t C=3f model=cparasitic spiceprefix=X}
T {C_t: estimated
wiring of the
tail node} 340 10 0 0 0.2 0.2 {layer=8}
N 480 -40 480 0 {lab=tail}
N 480 60 480 80 {lab=vss}
C {lab_pin.sym} 480 80 0 0 {name=l9 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 40 0 0 {name=M_tail w=10u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_tail: 5 vbn units (w=2u l=2u, 5 uA
each) = 25 uA: 5 uA from M_cb and
10 uA for each input} 520 120 0 0 0.2 0.2 {layer=8}
N 700 -40 700 10 {lab=tail}
N 660 40 620 40 {lab=vbn}
C {lab_pin.sym} 620 40 0 0 {name=l10 lab=vbn}
N 700 70 700 100 {lab=vss}
N 700 40 740 40 {lab=vss}
N 740 40 740 100 {lab=vss}
N 700 100 740 100 {lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -110 0 1 {name=M_in2 w=40u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_in2: input at the
summing node (inverting):
matched to M_in1} 910 40 0 0 0.2 0.2 {layer=8}
N 820 -110 780 -110 {lab=vss}
C {lab_pin.sym} 780 -110 0 0 {name=l12 lab=vss}
N -400 180 900 180 {lab=inn}
N 900 180 900 -110 {lab=inn}
N 900 -110 860 -110 {lab=inn}
N 1100 -250 960 -250 {lab=f2}
N 960 -250 820 -250 {lab=f2}
N 820 -250 820 -230 {lab=f2}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -200 0 1 {name=M_ic2 w=16u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
N 820 -170 820 -140 {lab=d2}
C {lab_wire.sym} 820 -155 3 0 {name=l27 lab=d2}
N 820 -200 780 -200 {lab=vss}
C {lab_pin.sym} 780 -200 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 860 -200 0 1 {name=l29 lab=vcas}
T {M_ic2: input cascode of the
summing-node side, matched to M_ic1:
without it M_in2's gate-drain overlap
(W = 40 um) joined inn to f2, which
moved 98 mV with a 100 mV supply
step and put 0.9 mV on V_d} 1240 -480 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 940 -140 0 0 {name=C_d2 C=2f model=cparasitic spiceprefix=X}
N 820 -170 940 -170 {lab=d2}
N 940 -110 940 -100 {lab=vss}
C {lab_pin.sym} 940 -100 0 0 {name=l30 lab=vss}
T {C_d1, C_d2: estimated wiring
of the cascode sources} 960 -150 0 0 0.18 0.18 {layer=8}
C {lab_wire.sym} 1040 -250 0 0 {name=l13 lab=f2}
C {sg13g2_pr/cap_cpara.sym} 960 -200 0 0 {name=C_f2 C=5f model=cparasitic spiceprefix=X}
T {C_f2: estimated
wiring of the
folding node} 840 -235 0 0 0.2 0.2 {layer=8}
N 960 -250 960 -230 {lab=f2}
N 960 -170 960 -150 {lab=vss}
C {lab_pin.sym} 960 -150 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -330 0 1 {name=M_ps2 w=16u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_ps2: folding source,
matched to M_ps1} 1240 -350 0 0 0.2 0.2 {layer=8}
N 1100 -420 1100 -360 {lab=vdd}
N 1100 -330 1060 -330 {lab=vdd}
N 1060 -330 1060 -420 {lab=vdd}
N 1140 -330 1180 -330 {lab=vbp}
C {lab_pin.sym} 1180 -330 0 1 {name=l15 lab=vbp}
N 1100 -300 1100 -250 {lab=f2}
N 1100 -250 1100 -210 {lab=f2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -180 0 1 {name=M_pc2 w=32u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_pc2: PMOS cascode of the
output branch, matched to M_pc1} 1240 -200 0 0 0.2 0.2 {layer=8}
N 1100 -180 1060 -180 {lab=vdd}
C {lab_pin.sym} 1060 -180 0 0 {name=l16 lab=vdd}
N 1140 -180 1180 -180 {lab=vbpc}
C {lab_pin.sym} 1180 -180 0 1 {name=l17 lab=vbpc}
N 1100 -150 1100 -90 {lab=out}
N 1100 -90 1100 -40 {lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -10 0 1 {name=M_nc2 w=16u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_nc2: NMOS cascode of the
output branch, matched to M_nc1} 1240 -20 0 0 0.2 0.2 {layer=8}
N 1100 -10 1060 -10 {lab=vss}
C {lab_pin.sym} 1060 -10 0 0 {name=l18 lab=vss}
N 1140 -10 1180 -10 {lab=vbnc}
C {lab_pin.sym} 1180 -10 0 1 {name=l19 lab=vbnc}
N 1100 20 1100 250 {lab=s2}
C {lab_wire.sym} 1100 120 3 0 {name=l20 lab=s2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 280 0 0 {name=M_ns2 w=8u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_ns2: mirror output side,
matched to M_ns1} 1160 350 0 0 0.2 0.2 {layer=8}
N 1100 280 1140 280 {lab=vss}
N 1140 280 1140 440 {lab=vss}
N 1100 310 1100 440 {lab=vss}
N 1100 -90 1440 -90 {lab=out}
N 1440 -90 1560 -90 {lab=out}
N 1560 -90 1760 -90 {lab=out}
C {sg13g2_pr/cap_cpara.sym} 1440 -30 0 0 {name=C_o C=10f model=cparasitic spiceprefix=X}
T {C_o: estimated
wiring of the
output inside
the OTA} 1450 40 0 0 0.2 0.2 {layer=8}
N 1440 -90 1440 -60 {lab=out}
N 1440 0 1440 20 {lab=vss}
C {lab_pin.sym} 1440 20 0 0 {name=l21 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 -30 0 0 {name=C_c w=44.72u l=44.72u model=cap_cmim spiceprefix=X m=1 hide_texts=true}
T {C_c cap_cmim
44.72u x 44.72u
(3.0 pF)} 1575 -58 0 0 0.2 0.2 {}
T {C_c: 3 pF output load (cap_cmim,
44.72 um square): with the line and
next stage it halves the closed-loop
noise bandwidth of phi2 (noise ~
kT NG/C_load); the loop's time
constant stays about 0.28 us, 7 time
constants in the 2 us phase} 1575 40 0 0 0.2 0.2 {layer=8}
N 1560 -90 1560 -60 {lab=out}
N 1560 0 1560 20 {lab=vss}
C {lab_pin.sym} 1560 20 0 0 {name=l22 lab=vss}
