FOYPD linearity bench: the linear signal range at the column bus
* Figure linearity.range_v: frames 1-10 sweep A from dark to 450 pA (past the 300 pA full scale)
* in 50 pA steps with B dark; frames 11-20 sweep B the same way with A dark. For each half, the
* largest bus swing, from the dark frame up, over which the best-fit-line INL of V_d stays within
* 1% of its span; range_v is the smaller half's (tools/measure.py linearity). Swing is bus at the
* end of shr minus bus at the end of shs (benches/inc/rows.ctl).
* Rows start with the sequencer's tick 0 at 1.051 us + n 20 us (benches/inc/seq_drive). Row 0
* follows reset and is not read: its hold nodes and SC stage start from the operating point of
* the all-off reset state. The photodiodes start as after their reset (.ic below); row 1 then reads
* within 0.25 mV of later rows at ss_cold (docs/failures.md, "The first row after reset"). Row n
* reads frame n, whose light is set at the previous row's photodiode reset (tick 73).
.include $ROOT/benches/inc/env.spice
.param t0 = 1.051u trow = 20u tk = 100n
ipa pd_a 0 pwl(0 0p
+ {t0+1*trow+73*tk} 0p {t0+1*trow+73*tk+1n} 50p
+ {t0+2*trow+73*tk} 50p {t0+2*trow+73*tk+1n} 100p
+ {t0+3*trow+73*tk} 100p {t0+3*trow+73*tk+1n} 150p
+ {t0+4*trow+73*tk} 150p {t0+4*trow+73*tk+1n} 200p
+ {t0+5*trow+73*tk} 200p {t0+5*trow+73*tk+1n} 250p
+ {t0+6*trow+73*tk} 250p {t0+6*trow+73*tk+1n} 300p
+ {t0+7*trow+73*tk} 300p {t0+7*trow+73*tk+1n} 350p
+ {t0+8*trow+73*tk} 350p {t0+8*trow+73*tk+1n} 400p
+ {t0+9*trow+73*tk} 400p {t0+9*trow+73*tk+1n} 450p
+ {t0+10*trow+73*tk} 450p {t0+10*trow+73*tk+1n} 0p
+ {t0+11*trow+73*tk} 0p {t0+11*trow+73*tk+1n} 0p
+ {t0+12*trow+73*tk} 0p {t0+12*trow+73*tk+1n} 0p
+ {t0+13*trow+73*tk} 0p {t0+13*trow+73*tk+1n} 0p
+ {t0+14*trow+73*tk} 0p {t0+14*trow+73*tk+1n} 0p
+ {t0+15*trow+73*tk} 0p {t0+15*trow+73*tk+1n} 0p
+ {t0+16*trow+73*tk} 0p {t0+16*trow+73*tk+1n} 0p
+ {t0+17*trow+73*tk} 0p {t0+17*trow+73*tk+1n} 0p
+ {t0+18*trow+73*tk} 0p {t0+18*trow+73*tk+1n} 0p
+ {t0+19*trow+73*tk} 0p {t0+19*trow+73*tk+1n} 0p)
ipb pd_b 0 pwl(0 0p
+ {t0+1*trow+73*tk} 0p {t0+1*trow+73*tk+1n} 0p
+ {t0+2*trow+73*tk} 0p {t0+2*trow+73*tk+1n} 0p
+ {t0+3*trow+73*tk} 0p {t0+3*trow+73*tk+1n} 0p
+ {t0+4*trow+73*tk} 0p {t0+4*trow+73*tk+1n} 0p
+ {t0+5*trow+73*tk} 0p {t0+5*trow+73*tk+1n} 0p
+ {t0+6*trow+73*tk} 0p {t0+6*trow+73*tk+1n} 0p
+ {t0+7*trow+73*tk} 0p {t0+7*trow+73*tk+1n} 0p
+ {t0+8*trow+73*tk} 0p {t0+8*trow+73*tk+1n} 0p
+ {t0+9*trow+73*tk} 0p {t0+9*trow+73*tk+1n} 0p
+ {t0+10*trow+73*tk} 0p {t0+10*trow+73*tk+1n} 0p
+ {t0+11*trow+73*tk} 0p {t0+11*trow+73*tk+1n} 50p
+ {t0+12*trow+73*tk} 50p {t0+12*trow+73*tk+1n} 100p
+ {t0+13*trow+73*tk} 100p {t0+13*trow+73*tk+1n} 150p
+ {t0+14*trow+73*tk} 150p {t0+14*trow+73*tk+1n} 200p
+ {t0+15*trow+73*tk} 200p {t0+15*trow+73*tk+1n} 250p
+ {t0+16*trow+73*tk} 250p {t0+16*trow+73*tk+1n} 300p
+ {t0+17*trow+73*tk} 300p {t0+17*trow+73*tk+1n} 350p
+ {t0+18*trow+73*tk} 350p {t0+18*trow+73*tk+1n} 400p
+ {t0+19*trow+73*tk} 400p {t0+19*trow+73*tk+1n} 450p)
.include $ROOT/benches/inc/pixel_ic.spice
vtsrc vt0 0 0
xdrv vddd 0 c_rst c_tx c_sel c_shr c_shs c_tsta c_tstb c_prst c_par c_pas c_pbr c_pbs c_pcf2
+ c_colsel vld_d vld_s fpd_drive
.csparam vdddc = {vddd}
.control
set num_threads=1
set xtrtol=7
save v(col_a) v(col_b) v(xdut.ra) v(xdut.sa) v(xdut.rb) v(xdut.sb) v(vout) v(vref) v(vld_d)
tran 20n 416u
echo "vddd_v = $&vdddc"
echo "n_a = 10"
let nrows = 20
let t0c = 1.051u
let trowc = 20u
source $ROOT/benches/inc/rows.ctl
.endc
.end
