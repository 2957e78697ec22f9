FOYPD settling bench: the signal hold of column A 2 us after sample-signal, a dark row then a bright one
* Figure settling.err_pct (tools/measure.py settling): the hold node of A's signal branch,
* xca/xhs/h, 2 us after shs rises (v_2us), against its value 20 us later with the
* sample clock held so that shs stays on (v_final), in % of the bus swing of that row (swing: the
* bus at the end of shr minus the bus at the v_final instant).
* The core is the extracted drawn core (signoff/foypd.toml), a flat netlist in which Magic names
* the node xca_xhs_h (x1/n becomes x1_n), so the deck probes v(xdut.xcore.xca_xhs_h); with
* --schematic that node is v(xdut.xcore.xca.xhs.h) and the deck does not run as written.
* Rows (sequencer tick 0 at T(n, 0) = 1.051 us + n 20 us, benches/inc/seq_drive):
*   0 after reset, dark, not read (its photodiode reset at ticks 71-75 starts the dark frame)
*   1 dark: the signal hold samples the bus at its reset level
*   2 300 pA on A (set at row 1's photodiode reset, tick 73, as the chain bench sets light), B
*     dark: shs (tick 40) finds the hold at the reset level and the bus about 0.35 V below it,
*     the worst case of the design review (charge sharing lifts the bus, the pixel follower cuts
*     off and the sink slews bus and hold). shs rises at t_shs (its 50% crossing at vdd/2 in the
*     run); v_2us is read at t_shs + 2 us. The clock is then held low from the first low half-period
*     after tick 61 (seq_drive's tgate, ngate = 220: 22 us), so tick 61 and shs last 22.1 us more;
*     v_final is read at t_shs + 22 us, inside the held tick. The run ends there.
* Shunt conductance: the configuration puts 1e13 ohm (rshunt) from every node to ground so that
* the all-off reset state has an operating point. That discharges the pixel's floating diffusion
* (a lone pixel: 0.70 mV/us at 1.95 V with rshunt 1e12, under 0.001 mV/us with 1e15), which
* moves the bus while the clock is held: over 20 us, a few tenths of a percent of the swing at
* 1e13, none of it in the circuit. This deck raises rshunt to 1e14 ohm in its .control section
* (an operating point is found at ss_cold, the row's corner). Where ngspice finds no operating
* point it starts from a transient one and leaves about 1e-12 S on every node: the drift comes
* back and the figure includes it (reading high: the hold settles from above, the drift is
* downward), so the override cannot make the figure pass falsely.
* Also printed (no row): drift_uv_per_us, the hold node's slope over the last 10 us of the held
* phase (t_shs + 12 us to + 22 us), in uV/us: the bus has settled long before, so this is the
* floating diffusion's drift.
.include $ROOT/benches/inc/env.spice
.param t0 = 1.051u trow = 20u tk = 100n
.csparam vddc = {vdd}

* light: dark until row 1's photodiode reset, then 300 pA on A; B dark throughout
ipa pd_a 0 pwl(0 0 {t0+trow+73*tk} 0 {t0+trow+73*tk+1n} 300p)
ipb pd_b 0 0
* the tester's pin idles at 0 V in normal mode
vtsrc vt0 0 0

xdrv vddd 0 c_rst c_tx c_sel c_shr c_shs c_tsta c_tstb c_prst c_par c_pas c_pbr c_pbs c_pcf2
+ c_colsel vld_d vld_s fpd_drive tgate={t0+2*trow+61*tk} ngate=220

.control
set num_threads=1
set xtrtol=7
option rshunt=1e14
save v(col_a) v(xdut.xcore.xca_xhs_h) v(xdut.shs) v(xdut.sel)
tran 20n 67.3u
* sentinels: a failed meas keeps the value it had; a figure is printed only when its meas read
let m_tshs = -1
let m_vat = -1e3
let m_vfin = -1e3
let m_brst = -1e3
let m_bfin = -1e3
let m_self = -1e3
let m_shsf = -1e3
let m_v12 = -1e3
let tlo = 1.051u + 2*20u + 39*100n
let thi = 1.051u + 2*20u + 42*100n
let vhalf = vddc/2
meas tran m_tshs when v(xdut.shs)=$&vhalf rise=1 from=$&tlo to=$&thi
if m_tshs gt 0
  let t2 = m_tshs + 2u
  let tf = m_tshs + 22u
  let tbr = 1.051u + 2*20u + 28*100n - 10n
  meas tran m_vat find v(xdut.xcore.xca_xhs_h) at=$&t2
  meas tran m_vfin find v(xdut.xcore.xca_xhs_h) at=$&tf
  let t12 = m_tshs + 12u
  meas tran m_v12 find v(xdut.xcore.xca_xhs_h) at=$&t12
  meas tran m_brst find v(col_a) at=$&tbr
  meas tran m_bfin find v(col_a) at=$&tf
* the clock must really be held: shs and sel still on at v_final
  meas tran m_shsf find v(xdut.shs) at=$&tf
  meas tran m_self find v(xdut.sel) at=$&tf
end
if m_tshs le 0
  echo "error: shs of row 2 did not rise within ticks 39-42"
end
let ok = (m_vat gt -1e2) * (m_vfin gt -1e2) * (m_brst gt -1e2) * (m_bfin gt -1e2)
let ok = ok * (m_shsf gt 0.5*vddc) * (m_self gt 0.5*vddc)
if ok eq 0
  echo "error: a meas failed or the held clock let shs or sel fall; no figure printed"
end
if ok eq 1
  let tshs_us = m_tshs*1e6
  let v_2us = m_vat
  let v_final = m_vfin
  let swing = m_brst - m_bfin
  echo "tshs_us = $&tshs_us"
  echo "v_2us = $&v_2us"
  echo "v_final = $&v_final"
  echo "swing = $&swing"
end
if m_v12 gt -1e2
  if m_vfin gt -1e2
    let drift_uv_per_us = (m_vfin - m_v12)*1e5
    echo "drift_uv_per_us = $&drift_uv_per_us"
  end
end
wrdata settling_wave.txt v(col_a) v(xdut.xcore.xca_xhs_h) v(xdut.shs)
.endc
.end
