FOYPD fixed-pattern offset bench: both pixels dark
* Figure fpn.offset_mv: with both pixels dark, V_d - vref at the difference output (vout 10 ns
* before vld_d falls), in mV, before any trim; signoff takes the sigma over the mismatch samples.
* The frame is read by benches/inc/rows.ctl; tools/measure.py fpn gives the figure, and none
* when the follower bias line has not settled (vbsf_err_mv, below).
* Rows start with the sequencer's tick 0 at 1.051 us + n 20 us (benches/inc/seq_drive). Row 0
* follows reset and is not read: its hold nodes and SC stage start from the operating point of
* the all-off reset state. The photodiodes start as after their reset (.ic below); row 1 then reads
* within 0.25 mV of later rows at ss_cold (docs/failures.md, "The first row after reset"). Row n
* reads frame n, whose light is set at the previous row's photodiode reset (tick 73).
.include $ROOT/benches/inc/env.spice
ipa pd_a 0 0
ipb pd_b 0 0
.include $ROOT/benches/inc/pixel_ic.spice
vtsrc vt0 0 0
xdrv vddd 0 c_rst c_tx c_sel c_shr c_shs c_tsta c_tstb c_prst c_par c_pas c_pbr c_pbs c_pcf2
+ c_colsel vld_d vld_s fpd_drive
.csparam vdddc = {vddd}
.control
set num_threads=1
set xtrtol=7
* gmin 1e-14 S (ngspice's default 1e-12): with 1e-12, mismatch sample 17 at tt found no operating
* point in the all-off reset state (NaN from the first Newton step on, in every method: Newton, gmin
* and source stepping, the transient fallback); with 1e-14 it converges. Neither value is a cure:
* in operating-point-only copies of this deck at tt, 2 of 448 seeds fail with 1e-12 (17, 159) and 1
* with 1e-14 (159); signoff/pending, op_convergence.
option gmin=1e-14
save v(col_a) v(col_b) v(xdut.ra) v(xdut.sa) v(xdut.rb) v(xdut.sb) v(vout) v(vref) v(vld_d)
+ v(xdut.vbsf) v(xdut.xbias.sf0)
tran 20n 36u
echo "vddd_v = $&vdddc"
* The follower loads' bias vbsf sits behind an RC filter of about 20 us: a sample whose operating
* point came from a transient start with the line off its value would read a drifting offset.
* vbsf_err_mv is the larger distance of vbsf from its filter's input (sf0 in fpd_bias) at the
* start of row 1 and where V_d is read; above 1 mV the deck stops without reading the row (and
* tools/measure.py fpn would give no figure either).
let dbf = v(xdut.vbsf) - v(xdut.xbias.sf0)
let tbf1 = 1.051u + 20u
let tbf2 = 1.051u + 20u + 107*100n - 10n
let m_bf1 = -1
let m_bf2 = -1
meas tran m_bf1 find dbf at=$&tbf1
meas tran m_bf2 find dbf at=$&tbf2
let vbsf_err_mv = 1e3*abs(m_bf1)
if abs(m_bf2) gt abs(m_bf1)
  let vbsf_err_mv = 1e3*abs(m_bf2)
end
echo "vbsf_err_mv = $&vbsf_err_mv"
if vbsf_err_mv gt 1
  echo "error: vbsf is more than 1 mV from its filter's input: the follower bias had not settled; no figure"
  quit 1
end
let nrows = 1
let t0c = 1.051u
let trowc = 20u
source $ROOT/benches/inc/rows.ctl
.endc
.end
