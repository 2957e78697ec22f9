FOYPD recovery bench: a row after an overload, and a supply step between the two phases of a row
* Figures (tools/measure.py recovery), the whole chain with its sequencer, as the chain bench:
*   overload_mv  the largest of |V_d(3) - V_d(1)| and |V_s(3) - V_s(1)|, in mV: frames 1 and 3
*                carry the same light, (200, 100) pA; frame 2 between them is an overload, 3 nA
*                on A and B dark, whose difference and sum both drive the OTA into its rails.
*                A row after an overload must read as a row after an ordinary row (design
*                review of the first cut, FC-6).
*   supply_mv    |V_d(4) - V_d(1)|, in mV: frame 4 carries the light of frame 1, and while it is
*                read the supply vdd is pulled 100 mV low from the dead tick between phi1 and phi2
*                (tick 86) until after the sum is read (tick 139): a load of 100 mA on vdd's
*                1 ohm source resistance (benches/inc/env.spice), with 10 ns edges. Per 100 mV
*                of supply step between the phases (FC-7).
*   step_mv      the supply step as it reached the IP (vdd just before the step minus vdd at
*                the instant V_d is read), printed so that the 100 mV can be seen.
* Rows start with the sequencer's tick 0 at 1.051 us + n 20 us; row 0 follows reset and is not read
* (as in the chain bench; the photodiodes start as after their reset, .ic below). Row n reads
* frame n, whose light is set at the previous row's photodiode reset (tick 73).
.include $ROOT/benches/inc/env.spice
.param t0 = 1.051u trow = 20u tk = 100n
.csparam vdddc = {vddd}
* light: frame 1 from the start, frame 2 from row 1's photodiode reset, frames 3 and 4 from row 2's
ipa pd_a 0 pwl(0 200p {t0+trow+73*tk} 200p {t0+trow+73*tk+1n} 3n
+ {t0+2*trow+73*tk} 3n {t0+2*trow+73*tk+1n} 200p)
ipb pd_b 0 100p
.include $ROOT/benches/inc/pixel_ic.spice
vtsrc vt0 0 0
* the supply step while frame 4 is read (row 4): 100 mA into vdd's 1 ohm source resistance
.param tsd = {t0+4*trow+86.5*tk} tsu = {t0+4*trow+140*tk}
istep vdd 0 pwl(0 0 {tsd} 0 {tsd+10n} 100m {tsu} 100m {tsu+10n} 0)
xdrv vddd 0 c_rst c_tx c_sel c_shr c_shs c_tsta c_tstb c_prst c_par c_pas c_pbr c_pbs c_pcf2
+ c_colsel vld_d vld_s fpd_drive
.control
set num_threads=1
set xtrtol=7
save v(col_a) v(col_b) v(xdut.ra) v(xdut.sa) v(xdut.rb) v(xdut.sb) v(vout) v(vref) v(vld_d)
+ v(vdd)
tran 20n 101u
echo "vddd_v = $&vdddc"
let nrows = 4
let t0c = 1.051u
let trowc = 20u
source $ROOT/benches/inc/rows.ctl
* the supply as it reached the IP: before the step, and where V_d of frame 4 is read
let tb = 1.051u + 4*20u + 86*100n
let ta = 1.051u + 4*20u + 107*100n - 10n
let m_vb = -1
let m_va = -1
meas tran m_vb find v(vdd) at=$&tb
meas tran m_va find v(vdd) at=$&ta
if m_vb gt 0
  if m_va gt 0
    let step_mv = (m_vb - m_va)*1e3
    echo "step_mv = $&step_mv"
  end
end
.endc
.end
