FOYPD common-background rejection bench
* Figure rejection.rej_db: frames 1-4 light (I_A, I_B) = (0, 0), (150, 150), (300, 300) and
* (300, 0) pA. 20 log10 of the differential gain (V_d change from frame 1 to 4 over the change in
* bus difference) over the steepest common-mode slope (V_d change between any two of frames 1-3
* over the change in mean bus swing), both per volt of bus swing (tools/measure.py rejection).
* Rows start with the sequencer's tick 0 at 1.051 us + n 20 us (benches/inc/seq_drive). Row 0
* follows reset and is not read: its hold nodes and SC stage start from the operating point of
* the all-off reset state. The photodiodes start as after their reset (.ic below); row 1 then reads
* within 0.25 mV of later rows at ss_cold (docs/failures.md, "The first row after reset"). Row n
* reads frame n, whose light is set at the previous row's photodiode reset (tick 73).
.include $ROOT/benches/inc/env.spice
.param t0 = 1.051u trow = 20u tk = 100n
ipa pd_a 0 pwl(0 0p
+ {t0+1*trow+73*tk} 0p {t0+1*trow+73*tk+1n} 150p
+ {t0+2*trow+73*tk} 150p {t0+2*trow+73*tk+1n} 300p
+ {t0+3*trow+73*tk} 300p {t0+3*trow+73*tk+1n} 300p)
ipb pd_b 0 pwl(0 0p
+ {t0+1*trow+73*tk} 0p {t0+1*trow+73*tk+1n} 150p
+ {t0+2*trow+73*tk} 150p {t0+2*trow+73*tk+1n} 300p
+ {t0+3*trow+73*tk} 300p {t0+3*trow+73*tk+1n} 0p)
.include $ROOT/benches/inc/pixel_ic.spice
vtsrc vt0 0 0
xdrv vddd 0 c_rst c_tx c_sel c_shr c_shs c_tsta c_tstb c_prst c_par c_pas c_pbr c_pbs c_pcf2
+ c_colsel vld_d vld_s fpd_drive
.csparam vdddc = {vddd}
.control
set num_threads=1
set xtrtol=7
save v(col_a) v(col_b) v(xdut.ra) v(xdut.sa) v(xdut.rb) v(xdut.sb) v(vout) v(vref) v(vld_d)
tran 20n 96u
echo "vddd_v = $&vdddc"
let nrows = 4
let t0c = 1.051u
let trowc = 20u
source $ROOT/benches/inc/rows.ctl
.endc
.end
