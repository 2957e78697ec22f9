v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
P 4 5 -100 -620 3140 -620 3140 500 -100 500 -100 -620 {}
T {fpd_bias: constant-gm (beta multiplier) reference on rppd with a start-up that turns off; every bias voltage of FOYPD} 40 -590 0 0 0.6 0.6 {}
T {Left: start-up (pull-up chain M_u1-M_u8, power-on kick C_k, M_d, injector M_st). Middle: beta multiplier M_p1/M_p2, M_n1/M_n2 with R_b; I = 2 (1 - 1/sqrt(K))^2 / (beta1 R^2), K = 4, 5 uA a branch at tt.
Right: output branches vbsnk, vbnc, vbpc and vbsf (with its 2 Mohm / 10 pF low-pass referred to vdd); their mirror gates take vbp and vbn by label.} 40 -540 0 0 0.3 0.3 {layer=13}
C {iopin.sym} 40 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 440 0 1 {name=p2 lab=vss}
C {opin.sym} 3020 40 0 0 {name=p3 lab=vbsnk}
C {opin.sym} 3020 -200 0 0 {name=p4 lab=vbsf}
C {opin.sym} 3020 80 0 0 {name=p5 lab=vbn}
C {opin.sym} 3020 120 0 0 {name=p6 lab=vbnc}
C {opin.sym} 3020 160 0 0 {name=p7 lab=vbp}
C {opin.sym} 3020 200 0 0 {name=p8 lab=vbpc}
T {start-up} 170 -470 0 0 0.4 0.4 {layer=13}
T {beta multiplier} 700 -470 0 0 0.4 0.4 {layer=13}
T {output branches} 1500 -470 0 0 0.4 0.4 {layer=13}
T {vbsf low-pass} 2300 -470 0 0 0.4 0.4 {layer=13}
N 40 -420 100 -420 {lab=vdd}
N 100 -420 200 -420 {lab=vdd}
N 200 -420 560 -420 {lab=vdd}
N 560 -420 600 -420 {lab=vdd}
N 600 -420 1040 -420 {lab=vdd}
N 1040 -420 1080 -420 {lab=vdd}
N 1080 -420 1120 -420 {lab=vdd}
N 1120 -420 1320 -420 {lab=vdd}
N 1320 -420 1360 -420 {lab=vdd}
N 1360 -420 1620 -420 {lab=vdd}
N 1620 -420 1660 -420 {lab=vdd}
N 1660 -420 1920 -420 {lab=vdd}
N 1920 -420 1960 -420 {lab=vdd}
N 1960 -420 2220 -420 {lab=vdd}
N 2220 -420 2260 -420 {lab=vdd}
N 2260 -420 2620 -420 {lab=vdd}
N 2620 -420 2760 -420 {lab=vdd}
N 2760 -420 2880 -420 {lab=vdd}
N 40 440 170 440 {lab=vss}
N 170 440 200 440 {lab=vss}
N 200 440 480 440 {lab=vss}
N 480 440 600 440 {lab=vss}
N 600 440 1040 440 {lab=vss}
N 1040 440 1320 440 {lab=vss}
N 1320 440 1360 440 {lab=vss}
N 1360 440 1620 440 {lab=vss}
N 1620 440 1660 440 {lab=vss}
N 1660 440 1920 440 {lab=vss}
N 1920 440 1960 440 {lab=vss}
N 1960 440 2220 440 {lab=vss}
N 2220 440 2260 440 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -340 0 1 {name=M_u8 w=0.3u l=100u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_u8: pull-up, 8 of 8} 300 -348 0 0 0.2 0.2 {layer=8}
N 200 -420 200 -370 {lab=vdd}
N 200 -310 200 -290 {lab=u7}
C {lab_wire.sym} 200 -300 0 1 {name=lu7 lab=u7}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -260 0 1 {name=M_u7 w=0.3u l=100u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_u7: pull-up, 7 of 8} 300 -268 0 0 0.2 0.2 {layer=8}
N 200 -230 200 -210 {lab=u6}
C {lab_wire.sym} 200 -220 0 1 {name=lu6 lab=u6}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -180 0 1 {name=M_u6 w=0.3u l=100u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_u6: pull-up, 6 of 8} 300 -188 0 0 0.2 0.2 {layer=8}
N 200 -150 200 -130 {lab=u5}
C {lab_wire.sym} 200 -140 0 1 {name=lu5 lab=u5}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -100 0 1 {name=M_u5 w=0.3u l=100u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_u5: pull-up, 5 of 8} 300 -108 0 0 0.2 0.2 {layer=8}
N 200 -70 200 -50 {lab=u4}
C {lab_wire.sym} 200 -60 0 1 {name=lu4 lab=u4}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -20 0 1 {name=M_u4 w=0.3u l=100u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_u4: pull-up, 4 of 8} 300 -28 0 0 0.2 0.2 {layer=8}
N 200 10 200 30 {lab=u3}
C {lab_wire.sym} 200 20 0 1 {name=lu3 lab=u3}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 60 0 1 {name=M_u3 w=0.3u l=100u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_u3: pull-up, 3 of 8} 300 52 0 0 0.2 0.2 {layer=8}
N 200 90 200 110 {lab=u2}
C {lab_wire.sym} 200 100 0 1 {name=lu2 lab=u2}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 140 0 1 {name=M_u2 w=0.3u l=100u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_u2: pull-up, 2 of 8} 300 132 0 0 0.2 0.2 {layer=8}
N 200 170 200 190 {lab=u1}
C {lab_wire.sym} 200 180 0 1 {name=lu1 lab=u1}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 220 0 1 {name=M_u1 w=0.3u l=100u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_u1: pull-up of y, 1 of 8 in series
(800 um in all): 25-41 nA once running,
under 1% of the reference at every
corner; gates on vss, not on vbn: the
chain's 240 um^2 of inverted channel
tied vbn to nodes near vdd and pulled
it 68 mV down for a 100 mV supply
step, which reached vbsf (FC-7)} 300 163 0 0 0.18 0.18 {layer=8}
N 100 -340 200 -340 {lab=vdd}
N 100 -260 200 -260 {lab=vdd}
N 100 -180 200 -180 {lab=vdd}
N 100 -100 200 -100 {lab=vdd}
N 100 -20 200 -20 {lab=vdd}
N 100 60 200 60 {lab=vdd}
N 100 140 200 140 {lab=vdd}
N 100 220 200 220 {lab=vdd}
N 100 -420 100 -340 {lab=vdd}
N 100 -340 100 -260 {lab=vdd}
N 100 -260 100 -180 {lab=vdd}
N 100 -180 100 -100 {lab=vdd}
N 100 -100 100 -20 {lab=vdd}
N 100 -20 100 60 {lab=vdd}
N 100 60 100 140 {lab=vdd}
N 100 140 100 220 {lab=vdd}
N 240 -340 280 -340 {lab=vss}
C {lab_pin.sym} 280 -340 0 1 {name=lvssu lab=vss}
N 240 -260 280 -260 {lab=vss}
N 240 -180 280 -180 {lab=vss}
N 240 -100 280 -100 {lab=vss}
N 240 -20 280 -20 {lab=vss}
N 240 60 280 60 {lab=vss}
N 240 140 280 140 {lab=vss}
N 240 220 280 220 {lab=vss}
N 240 330 280 330 {lab=vbn}
N 280 -340 280 -260 {lab=vss}
N 280 -260 280 -220 {lab=vss}
N 280 -220 280 -180 {lab=vss}
N 280 -180 280 -100 {lab=vss}
N 280 -100 280 -20 {lab=vss}
N 280 -20 280 60 {lab=vss}
N 280 60 280 140 {lab=vss}
N 280 140 280 220 {lab=vss}
C {lab_pin.sym} 280 330 0 1 {name=lvbnd lab=vbn}
N 200 250 200 275 {lab=y}
N 200 275 200 300 {lab=y}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 330 0 1 {name=M_d w=0.3u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_d: pulls y low once
the reference runs:
W/L 7.5% of M_n1's
(sinks about 375 nA at
the operating point),
ten times the pull-up,
so y falls once the
reference is past a
tenth of its current,
and drains C_k's kick
promptly} -90 250 0 0 0.18 0.18 {layer=8}
N 200 360 200 440 {lab=vss}
N 200 330 170 330 {lab=vss}
N 170 330 170 440 {lab=vss}
N 200 275 340 275 {lab=y}
N 340 275 480 275 {lab=y}
C {sg13g2_pr/cap_cmim.sym} 340 330 0 0 {name=C_k w=12u l=12u model=cap_cmim spiceprefix=X m=1 hide_texts=true}
T {C_k cap_cmim
12u x 12u (216 fF)} 355 285 0 0 0.2 0.2 {}
N 340 275 340 300 {lab=y}
N 340 360 340 390 {lab=vdd}
C {lab_pin.sym} 340 390 3 0 {name=lvddk lab=vdd}
T {C_k: power-on kick
of y, bottom plate on
vdd: a fast ramp takes
y up with vdd (1.7-2.0
V after 1 us), where
the chain's channel
capacitance held it
low for 12-17 us, and
M_st starts the
reference at once} 355 312 0 0 0.18 0.18 {layer=8}
N 480 275 520 275 {lab=y}
N 520 275 520 -40 {lab=y}
N 520 -40 800 -40 {lab=y}
C {lab_wire.sym} 520 100 3 0 {name=l1 lab=y}
C {sg13g2_pr/cap_cpara.sym} 480 330 0 0 {name=C_y C=2f model=cparasitic spiceprefix=X}
T {C_y: estimated
wire load of y} 490 380 0 0 0.2 0.2 {layer=8}
N 480 275 480 300 {lab=y}
N 480 360 480 440 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -300 0 1 {name=M_p1 w=4u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_p1: mirror into the vbn side, same size as M_p2} 650 -405 0 0 0.2 0.2 {layer=8}
N 600 -420 600 -330 {lab=vdd}
N 600 -300 560 -300 {lab=vdd}
N 560 -300 560 -420 {lab=vdd}
N 640 -300 840 -300 {lab=vbp}
N 840 -300 980 -300 {lab=vbp}
N 980 -300 1000 -300 {lab=vbp}
N 600 -270 600 -220 {lab=vbn}
N 600 -220 600 0 {lab=vbn}
N 600 0 600 30 {lab=vbn}
C {lab_wire.sym} 600 -120 3 0 {name=l2 lab=vbn}
N 480 -220 600 -220 {lab=vbn}
C {sg13g2_pr/cap_cpara.sym} 480 -160 0 0 {name=C_n C=5f model=cparasitic spiceprefix=X}
T {C_n: estimated
wire load of vbn
inside the block} 495 -120 0 0 0.2 0.2 {layer=8}
N 480 -220 480 -190 {lab=vbn}
N 480 -130 480 -110 {lab=vss}
C {lab_pin.sym} 480 -110 0 0 {name=l3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 60 0 1 {name=M_n1 w=2u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_n1: vbn reference device of the convention
(NMOS 2u/2u at 5 uA); diode side of the beta multiplier} 660 110 0 0 0.2 0.2 {layer=8}
N 600 0 680 0 {lab=vbn}
N 680 0 680 60 {lab=vbn}
N 640 60 680 60 {lab=vbn}
N 680 60 840 60 {lab=vbn}
N 840 60 1000 60 {lab=vbn}
N 600 90 600 440 {lab=vss}
N 600 60 560 60 {lab=vss}
C {lab_pin.sym} 560 60 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -300 0 0 {name=M_p2 w=4u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_p2: vbp reference device of the convention
(PMOS 4u/2u at 5 uA, source at vdd)} 650 -375 0 0 0.2 0.2 {layer=8}
N 1040 -420 1040 -330 {lab=vdd}
N 1040 -300 1080 -300 {lab=vdd}
N 1080 -300 1080 -420 {lab=vdd}
N 1040 -270 1040 -230 {lab=vbp}
N 1040 -230 1040 -200 {lab=vbp}
N 1040 -200 1040 -40 {lab=vbp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -10 0 0 {name=M_n2c w=8u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1000 -10 0 0 {name=l30 lab=vbnc}
N 1040 -10 1080 -10 {lab=vss}
C {lab_pin.sym} 1080 -10 0 1 {name=l31 lab=vss}
N 1040 20 1040 30 {lab=n2c}
C {lab_wire.sym} 1040 25 3 0 {name=l34 lab=n2c}
T {M_n2c: cascode of M_n2, gate vbnc: holds
M_n2's drain near 0.5 V whatever vdd, so its
current, and with it vbn, no longer follows
vdd through M_n2's channel-length modulation
(vbn moved 0.85 mV per 100 mV of supply,
which reached vbsf through M_n4, FC-7)} 1100 -60 0 0 0.18 0.18 {layer=8}
N 1040 -230 980 -230 {lab=vbp}
N 980 -230 980 -300 {lab=vbp}
C {lab_wire.sym} 1040 -100 3 0 {name=l5 lab=vbp}
N 1040 -200 1120 -200 {lab=vbp}
N 1120 -200 1120 -230 {lab=vbp}
C {sg13g2_pr/cap_cpara.sym} 1120 -260 2 1 {name=C_p C=5f model=cparasitic spiceprefix=X}
T {C_p: estimated wire
load of vbp inside
the block} 1130 -190 0 0 0.2 0.2 {layer=8}
N 1120 -290 1120 -420 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 60 0 0 {name=M_n2 w=8u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_n2: K = 4 times M_n1: VGS1 - VGS2 = I R_b;
same L so only W scales} 660 170 0 0 0.2 0.2 {layer=8}
N 1040 60 1080 60 {lab=vss}
C {lab_pin.sym} 1080 60 0 1 {name=l6 lab=vss}
N 1040 90 1040 140 {lab=nr}
C {lab_wire.sym} 1040 115 3 0 {name=l7 lab=nr}
C {sg13g2_pr/rppd.sym} 1040 170 0 0 {name=R_b w=1u l=104u body=vss model=rppd spiceprefix=X b=0 m=1 hide_texts=true}
T {R_b rppd, body vss
w/l = 1u / 104u
(about 27 kohm)} 1055 145 0 0 0.2 0.2 {}
T {R_b: sets the reference, gm1 about 1/R_b; rppd:
260 ohm/sq, 170 ppm/K, so gm stays nearly flat
over temperature; 104 um: with M_n2c the
channel-length current M_n2 had at 2.2 V is
gone, and 5 um less of R_b restores 5 uA
(4.97 uA at tt, 3.75 at ss_cold, 6.95 at ff_hot)} 660 230 0 0 0.2 0.2 {layer=8}
N 1040 200 1040 440 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -40 0 0 {name=M_st w=0.5u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_st: start-up injector from
vbp into vbn while y is high;
gate swings to vdd, so
L >= 0.6 um} 630 -200 0 0 0.2 0.2 {layer=8}
N 840 -70 840 -300 {lab=vbp}
N 840 -10 840 60 {lab=vbn}
N 840 -40 880 -40 {lab=vss}
C {lab_pin.sym} 880 -40 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=M_p3 w=2.4u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_p3: 0.6 times M_p2: 3 uA} 1335 -240 0 0 0.2 0.2 {layer=8}
N 1280 -300 1240 -300 {lab=vbp}
C {lab_pin.sym} 1240 -300 0 0 {name=l9 lab=vbp}
N 1320 -420 1320 -330 {lab=vdd}
N 1320 -300 1360 -300 {lab=vdd}
N 1360 -300 1360 -420 {lab=vdd}
N 1320 -270 1320 -20 {lab=vbsnk}
N 1320 -20 1320 30 {lab=vbsnk}
C {lab_wire.sym} 1320 -120 3 0 {name=l10 lab=vbsnk}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 60 0 0 {name=M_n3 w=1u l=8u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_n3: vbsnk reference
device of the convention
(NMOS 1u/8u at 3 uA)} 1375 120 0 0 0.2 0.2 {layer=8}
N 1320 -20 1260 -20 {lab=vbsnk}
N 1260 -20 1260 60 {lab=vbsnk}
N 1260 60 1280 60 {lab=vbsnk}
N 1320 90 1320 440 {lab=vss}
N 1320 60 1360 60 {lab=vss}
N 1360 60 1360 440 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=M_p5 w=4u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_p5: one vbp unit: 5 uA
into the vbnc diode} 1635 -240 0 0 0.2 0.2 {layer=8}
N 1580 -300 1540 -300 {lab=vbp}
C {lab_pin.sym} 1540 -300 0 0 {name=l11 lab=vbp}
N 1620 -420 1620 -330 {lab=vdd}
N 1620 -300 1660 -300 {lab=vdd}
N 1660 -300 1660 -420 {lab=vdd}
N 1620 -270 1620 -20 {lab=vbnc}
N 1620 -20 1620 30 {lab=vbnc}
C {lab_wire.sym} 1620 -120 3 0 {name=l12 lab=vbnc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 60 0 0 {name=M_nc w=1u l=4.5u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_nc: vbnc diode: W/L 0.22
at 5 uA puts vbnc one NMOS
Vdsat plus 0.15-0.2 V
above vbn} 1675 120 0 0 0.2 0.2 {layer=8}
N 1620 -20 1560 -20 {lab=vbnc}
N 1560 -20 1560 60 {lab=vbnc}
N 1560 60 1580 60 {lab=vbnc}
N 1620 90 1620 440 {lab=vss}
N 1620 60 1660 60 {lab=vss}
N 1660 60 1660 440 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=M_pc w=2u l=3.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_pc: vbpc diode: W/L 0.57
at 5 uA puts vbpc one PMOS
Vdsat plus 0.15-0.2 V
below vbp} 1935 -240 0 0 0.2 0.2 {layer=8}
N 1920 -420 1920 -330 {lab=vdd}
N 1920 -300 1960 -300 {lab=vdd}
N 1960 -300 1960 -420 {lab=vdd}
N 1920 -270 1920 -230 {lab=vbpc}
N 1920 -230 1920 30 {lab=vbpc}
N 1920 -230 1860 -230 {lab=vbpc}
N 1860 -230 1860 -300 {lab=vbpc}
N 1860 -300 1880 -300 {lab=vbpc}
C {lab_wire.sym} 1920 -80 3 0 {name=l13 lab=vbpc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 60 0 0 {name=M_n6 w=2u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_n6: one vbn unit: 5 uA
out of the vbpc diode} 1975 120 0 0 0.2 0.2 {layer=8}
N 1880 60 1840 60 {lab=vbn}
C {lab_pin.sym} 1840 60 0 0 {name=l14 lab=vbn}
N 1920 90 1920 440 {lab=vss}
N 1920 60 1960 60 {lab=vss}
N 1960 60 1960 440 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -300 0 0 {name=M_p4 w=4u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {M_p4: vbsf reference device
of the convention (PMOS 4u/4u
at 2.5 uA): the same L as the
follower loads it mirrors into} 2235 -240 0 0 0.2 0.2 {layer=8}
N 2220 -420 2220 -330 {lab=vdd}
N 2220 -300 2260 -300 {lab=vdd}
N 2260 -300 2260 -420 {lab=vdd}
N 2220 -270 2220 -230 {lab=sf0}
N 2220 -230 2220 -100 {lab=sf0}
N 2220 -100 2220 -70 {lab=sf0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -40 0 0 {name=M_n4c w=1u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2180 -40 0 0 {name=l32 lab=vbnc}
N 2220 -40 2260 -40 {lab=vss}
C {lab_pin.sym} 2260 -40 0 1 {name=l33 lab=vss}
N 2220 -10 2220 30 {lab=n4c}
C {lab_wire.sym} 2220 10 3 0 {name=l35 lab=n4c}
T {M_n4c: cascode of M_n4, gate
vbnc: M_n4's drain stays near
0.5 V, so sf0's current does
not follow vdd (FC-7)} 2000 -160 0 0 0.18 0.18 {layer=8}
N 2220 -230 2160 -230 {lab=sf0}
N 2160 -230 2160 -300 {lab=sf0}
N 2160 -300 2180 -300 {lab=sf0}
C {lab_wire.sym} 2220 -85 3 0 {name=l15 lab=sf0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 60 0 0 {name=M_n4 w=1.1u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
T {M_n4: half of M_n1,
2.5 uA: W 1.1 um with
its drain at 0.5 V
under M_n4c (vbsf
within 6 mV of the
uncascoded branch)} 2275 250 0 0 0.2 0.2 {layer=8}
N 2180 60 2140 60 {lab=vbn}
C {lab_pin.sym} 2140 60 0 0 {name=l16 lab=vbn}
N 2220 90 2220 440 {lab=vss}
N 2220 60 2260 60 {lab=vss}
N 2260 60 2260 440 {lab=vss}
N 2220 -100 2380 -100 {lab=sf0}
N 2380 -100 2380 -90 {lab=sf0}
C {sg13g2_pr/rppd.sym} 2380 -60 0 0 {name=R_f1 w=0.5u l=480u body=vdd model=rppd spiceprefix=X b=0 m=1 hide_texts=true}
N 2380 -30 2380 -10 {lab=sf1}
C {sg13g2_pr/rppd.sym} 2380 20 0 0 {name=R_f2 w=0.5u l=480u body=vdd model=rppd spiceprefix=X b=0 m=1 hide_texts=true}
N 2380 50 2380 70 {lab=sf2}
C {sg13g2_pr/rppd.sym} 2380 100 0 0 {name=R_f3 w=0.5u l=480u body=vdd model=rppd spiceprefix=X b=0 m=1 hide_texts=true}
N 2380 130 2380 150 {lab=sf3}
C {sg13g2_pr/rppd.sym} 2380 180 0 0 {name=R_f4 w=0.5u l=480u body=vdd model=rppd spiceprefix=X b=0 m=1 hide_texts=true}
N 2380 210 2380 240 {lab=sf4}
N 2380 240 2520 240 {lab=sf4}
N 2520 240 2520 210 {lab=sf4}
C {sg13g2_pr/rppd.sym} 2520 180 2 1 {name=R_f5 w=0.5u l=480u body=vdd model=rppd spiceprefix=X b=0 m=1 hide_texts=true}
N 2520 150 2520 130 {lab=sf5}
C {sg13g2_pr/rppd.sym} 2520 100 2 1 {name=R_f6 w=0.5u l=480u body=vdd model=rppd spiceprefix=X b=0 m=1 hide_texts=true}
N 2520 70 2520 50 {lab=sf6}
C {sg13g2_pr/rppd.sym} 2520 20 2 1 {name=R_f7 w=0.5u l=480u body=vdd model=rppd spiceprefix=X b=0 m=1 hide_texts=true}
N 2520 -10 2520 -30 {lab=sf7}
C {sg13g2_pr/rppd.sym} 2520 -60 2 1 {name=R_f8 w=0.5u l=480u body=vdd model=rppd spiceprefix=X b=0 m=1 hide_texts=true}
C {lab_wire.sym} 2380 -20 0 0 {name=l17 lab=sf1}
C {lab_wire.sym} 2380 60 0 0 {name=l18 lab=sf2}
C {lab_wire.sym} 2380 140 0 0 {name=l19 lab=sf3}
C {lab_wire.sym} 2450 240 0 0 {name=l20 lab=sf4}
C {lab_wire.sym} 2520 140 0 1 {name=l21 lab=sf5}
C {lab_wire.sym} 2520 60 0 1 {name=l22 lab=sf6}
C {lab_wire.sym} 2520 -20 0 1 {name=l23 lab=sf7}
T {R_f1: 1 of 8} 2395 -68 0 0 0.2 0.2 {}
T {R_f2: 2 of 8} 2395 12 0 0 0.2 0.2 {}
T {R_f3: 3 of 8} 2395 92 0 0 0.2 0.2 {}
T {R_f4: 4 of 8} 2395 172 0 0 0.2 0.2 {}
T {R_f5: 5 of 8} 2535 172 0 0 0.2 0.2 {}
T {R_f6: 6 of 8} 2535 92 0 0 0.2 0.2 {}
T {R_f7: 7 of 8} 2535 12 0 0 0.2 0.2 {}
T {R_f8: 8 of 8} 2535 -68 0 0 0.2 0.2 {}
T {R_f1-R_f8: rppd, body vdd,
w/l = 0.5u / 480u each
(about 250 kohm each)} 2400 270 0 0 0.2 0.2 {}
T {R_f1: filter resistor, 1 of 8 in series: 8 x 250 kohm
= 2 Mohm; no DC current flows, so no drop. Drawn over
an n-well tied to vdd (body pin on vdd), so its body
capacitance moves with vdd like the filter capacitors:
vbsf then follows a supply step and the followers'
loads keep their current (FC-7).
R_f2 ... R_f8: filter resistor, 2 ... 8 of 8} 2400 330 0 0 0.18 0.18 {layer=8}
N 2520 -90 2520 -200 {lab=vbsf}
N 2520 -200 2620 -200 {lab=vbsf}
N 2620 -200 2760 -200 {lab=vbsf}
N 2760 -200 3020 -200 {lab=vbsf}
C {sg13g2_pr/cap_cmim.sym} 2620 -250 2 1 {name=C_f1 w=57.7u l=57.7u model=cap_cmim spiceprefix=X m=1 hide_texts=true}
T {C_f1 cap_cmim
57.7u x 57.7u
(5.0 pF)} 2630 -300 0 0 0.2 0.2 {}
N 2620 -200 2620 -220 {lab=vbsf}
N 2620 -280 2620 -420 {lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2760 -250 2 1 {name=C_f2 w=57.7u l=57.7u model=cap_cmim spiceprefix=X m=1 hide_texts=true}
T {C_f2 cap_cmim
57.7u x 57.7u
(5.0 pF)} 2770 -300 0 0 0.2 0.2 {}
N 2760 -200 2760 -220 {lab=vbsf}
N 2760 -280 2760 -420 {lab=vdd}
T {C_f1: 5.0 pF, half of the 10 pF filter cap: with 2 Mohm
the corner is 8 kHz (limit 100 kHz) and tau 20 us, so two
samples 2.1 us apart (phi1, phi2) differ by 14-18 uV rms
of line noise (tt to ff_hot); to vdd so the follower
loads keep their VSG when vdd moves.
C_f2: 5.0 pF, other half (two plates within the kit's
75 um side)} 2600 -170 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2920 -340 0 0 {name=C_fb C=61f model=cparasitic spiceprefix=X}
T {C_fb: estimated
bottom plates of
C_f1, C_f2 and C_k
to the substrate
(about 6800 um^2),
on vdd} 2935 -270 0 0 0.18 0.18 {layer=8}
N 2880 -420 2920 -420 {lab=vdd}
N 2920 -420 2920 -370 {lab=vdd}
N 2920 -310 2920 -290 {lab=vss}
C {lab_pin.sym} 2920 -290 0 1 {name=l24 lab=vss}
