FOYPD chain bench: the whole column-pair readout on transistors, sequencer in the loop
* Figure chain.err_pct: frames (I_A, I_B) = (250, 100), (100, 250), (175, 175) pA. Per frame the
* bus swings da, db (bus at the end of shr minus bus at the end of shs), the follower outputs
* ra sa rb sb (tick 75, before the SC stage), and vout 10 ns before vld_d and vld_s fall. The
* worst of: the SC stage against its specified gains, |V_d - vref - 2((ra - sa) - (rb - sb))| and
* |V_s - vref - ((ra - sa) + (rb - sb))|; and the column-to-output result,
* |V_d - vref - g_typ (da - db)| and |V_s - vref - g_typ/2 (da + db)|; in % of 0.7 V
* (tools/measure.py chain). g_col: the column-to-output gain from frames 1 and 2, offsets removed
* (make gtyp commits it as g_typ).
* Figure chain.power_mw: mean power of all supplies (vdd, vddd, vrd, vrg) over the row that reads frame 2.
* Rows start with the sequencer's tick 0 at 1.051 us + n 20 us (benches/inc/seq_drive). Row 0
* follows reset and is not read: its hold nodes and SC stage start from the operating point of
* the all-off reset state. The photodiodes start as after their reset (.ic below); row 1 then reads
* within 0.25 mV of later rows at ss_cold (docs/failures.md, "The first row after reset"). Row n
* reads frame n, whose light is set at the previous row's photodiode reset (tick 73).
.include $ROOT/benches/inc/env.spice
.include $ROOT/benches/g_typ.spice
.param t0 = 1.051u trow = 20u tk = 100n
.csparam vddc = {vdd} vdddc = {vddd} gtc = {g_typ}
ipa pd_a 0 pwl(0 250p {t0+trow+73*tk} 250p {t0+trow+73*tk+1n} 100p
+ {t0+2*trow+73*tk} 100p {t0+2*trow+73*tk+1n} 175p)
ipb pd_b 0 pwl(0 100p {t0+trow+73*tk} 100p {t0+trow+73*tk+1n} 250p
+ {t0+2*trow+73*tk} 250p {t0+2*trow+73*tk+1n} 175p)
.include $ROOT/benches/inc/pixel_ic.spice
vtsrc vt0 0 0
xdrv vddd 0 c_rst c_tx c_sel c_shr c_shs c_tsta c_tstb c_prst c_par c_pas c_pbr c_pbs c_pcf2
+ c_colsel vld_d vld_s fpd_drive
.control
set num_threads=1
set xtrtol=7
save v(col_a) v(col_b) v(xdut.ra) v(xdut.sa) v(xdut.rb) v(xdut.sb) v(vout) v(vref) v(vld_d) v(vld_s)
+ i(vdd) i(vddd) i(vrd) i(vrg)
tran 20n 81u
let g = gtc
echo "g_typ = $&g"
let nrows = 3
let t0c = 1.051u
let trowc = 20u
source $ROOT/benches/inc/rows.ctl
echo "vddd_v = $&vdddc"
let pw = -(vddc*i(vdd) + vdddc*i(vddd) + 2.0*i(vrd) + 3.6*i(vrg))
meas tran pavg avg pw from=41.051u to=61.051u
let pmw = pavg*1000
echo "power_mw = $&pmw"
wrdata chain_wave.txt v(vout) v(vref) v(vld_d) v(vld_s)
.endc
.end
