FOYPD test-mode bench: a known step from the test pin onto each bus, read at the difference output
* Figures (tools/measure.py testmode), test mode on (sel off, the driven bus's sink off), no light:
*   the tester's source at vt0 (50 ohm, 20 pF of pad and cable) holds 0.70 V through shr and
*   0.70 V (zero step) or 0.50 V (step) through shs; it steps at tick 33, between the end of shr
*   (tick 27) and the start of shs (tick 40), with a 10 ns edge.
*   gain_a_err_pct: A alone, (V_d(step) - V_d(zero)) / step_v against g_typ, in %.
*   gain_b_err_pct: B alone, the same with B's sign turned (a step on B drives V_d below vref).
*   offset_a_mv, offset_b_mv: V_d - vref with A alone, B alone, at zero step.
*   both_mv: V_d - vref with both buses stepped together.
*   V_d is vout 10 ns before vld_d falls (tick 107), as the chain bench reads it; vref at the
*   same instant. step_v is the step the tester applies at vt0 (0.70 - 0.50 V); the bus steps
*   it produced (bus at the end of shr minus bus at the end of shs) are printed beside it as
*   bstep_a, bstep_b.
* Rows (sequencer tick 0 at T(n, 0) = 1.051 us + n 20 us, benches/inc/seq_drive):
*   0 both buses, zero step (after reset, not read)   1 A alone, zero step   2 A alone, step
*   3 B alone, zero step   4 B alone, step   5 both buses, step.
*   The mode pins take each row's levels a quarter row before its row pulse (seq_drive's rows_a
*   and rows_b masks). In every row the tester raises vt0 from 0 to 0.70 V at tick 3, before
*   the injection switches close (tick 7), and returns it to 0 V at tick 70 + 40 ns, after shs
*   has opened (end of tick 69) and before the switches open (end of tick 70): a bus is released
*   at ground. The undriven bus keeps its sink, which holds it at ground; a bus released at
*   0.5-0.7 V would slew down under its sink (6 uA on about 1.5 pF: some 4 V/us, by hand) and
*   reach ground within about 0.2 us, well before the samples of the next row that leaves it
*   undriven.
.include $ROOT/benches/inc/env.spice
.include $ROOT/benches/g_typ.spice
.param t0 = 1.051u trow = 20u tk = 100n
.param vth = 0.70 vtl = 0.50 ted = 10n
.param ton = {3*tk} tstp = {33*tk} toff = {70*tk + 40n}
.csparam vddc = {vdd} vdddc = {vddd} gtc = {g_typ} stepc = {vth - vtl}

* no light in test mode: the photodiodes stay dark
ipa pd_a 0 0
ipb pd_b 0 0

* the tester: 0 V between rows, 0.70 V from tick 3, 0.50 V from tick 33 in rows 2, 4, 5,
* 0 V again from tick 70 + 40 ns
vtsrc vt0 0 PWL(0 0
+ {t0+0*trow+ton} 0 {t0+0*trow+ton+ted} {vth} {t0+0*trow+toff} {vth} {t0+0*trow+toff+ted} 0
+ {t0+1*trow+ton} 0 {t0+1*trow+ton+ted} {vth} {t0+1*trow+toff} {vth} {t0+1*trow+toff+ted} 0
+ {t0+2*trow+ton} 0 {t0+2*trow+ton+ted} {vth} {t0+2*trow+tstp} {vth} {t0+2*trow+tstp+ted} {vtl}
+ {t0+2*trow+toff} {vtl} {t0+2*trow+toff+ted} 0
+ {t0+3*trow+ton} 0 {t0+3*trow+ton+ted} {vth} {t0+3*trow+toff} {vth} {t0+3*trow+toff+ted} 0
+ {t0+4*trow+ton} 0 {t0+4*trow+ton+ted} {vth} {t0+4*trow+tstp} {vth} {t0+4*trow+tstp+ted} {vtl}
+ {t0+4*trow+toff} {vtl} {t0+4*trow+toff+ted} 0
+ {t0+5*trow+ton} 0 {t0+5*trow+ton+ted} {vth} {t0+5*trow+tstp} {vth} {t0+5*trow+tstp+ted} {vtl}
+ {t0+5*trow+toff} {vtl} {t0+5*trow+toff+ted} 0)

* the sequencer in test mode from the start; A driven in rows 0, 1, 2, 5 (mask 39), B in rows
* 0, 3, 4, 5 (mask 57)
xdrv vddd 0 c_rst c_tx c_sel c_shr c_shs c_tsta c_tstb c_prst c_par c_pas c_pbr c_pbs c_pcf2
+ c_colsel vld_d vld_s fpd_drive test_en=1 rows_a=39 rows_b=57

.control
set num_threads=1
set xtrtol=7
save v(col_a) v(col_b) v(vtest) v(vout) v(vref) v(vld_d) v(xdut.tsta) v(xdut.tstb) v(xdut.sel)
+ v(xdut.vbsf) v(xdut.xbias.sf0)
tran 20n 115.2u
let g = gtc
echo "g_typ = $&g"
let st = stepc
echo "step_v = $&st"
* The follower loads' bias vbsf sits behind an RC filter of about 20 us: if the run starts from
* a state other than the operating point (ngspice falls back to a transient start when it finds
* none), vbsf starts far from its source and the followers' current, hence the offsets, drift
* with that time constant (seen at tt from such a start: -44, -6 and -1 mV in rows 1, 3 and 5).
* The rows are read only if vbsf is within 1 mV of the filter's input (sf0 in fpd_bias) at the
* start of row 1 and at the last reading.
let vbok = 1
let tbf1 = 1.051u + 20u
let tbf2 = 1.051u + 5*20u + 107*100n
let m_bf1 = -1e3
let m_bf2 = -1e3
let dbf = v(xdut.vbsf) - v(xdut.xbias.sf0)
meas tran m_bf1 find dbf at=$&tbf1
meas tran m_bf2 find dbf at=$&tbf2
if abs(m_bf1) gt 1e-3
  let vbok = 0
end
if abs(m_bf2) gt 1e-3
  let vbok = 0
end
let vbsf_err_mv = 1e3*abs(m_bf1)
if abs(m_bf2) gt abs(m_bf1)
  let vbsf_err_mv = 1e3*abs(m_bf2)
end
echo "vbsf_err_mv = $&vbsf_err_mv"
if vbok eq 0
  echo "error: vbsf is more than 1 mV from its filter's input during the rows: the bias has not settled; no figure printed"
end
* sentinels: a failed meas keeps the value it had, so each row's meas get their own names, start
* at -1000 and a row's figures are printed only when every one of its meas has read
let j = 1
while j le 5
  set k = "$&j"
  let ts = 1.051u + j*20u
  let tr = ts + 28*100n - 10n
  let tsg = ts + 70*100n - 10n
  let td = ts + 107*100n - 10n
  let m_bra_$k = -1e3
  let m_bsa_$k = -1e3
  let m_brb_$k = -1e3
  let m_bsb_$k = -1e3
  let m_vd_$k = -1e3
  let m_vref_$k = -1e3
  let m_vld_$k = -1e3
  let m_tsa_$k = -1e3
  let m_tsb_$k = -1e3
  let m_sel_$k = -1e3
  meas tran m_bra_$k find v(col_a) at=$&tr
  meas tran m_bsa_$k find v(col_a) at=$&tsg
  meas tran m_brb_$k find v(col_b) at=$&tr
  meas tran m_bsb_$k find v(col_b) at=$&tsg
  meas tran m_vd_$k find v(vout) at=$&td
  meas tran m_vref_$k find v(vref) at=$&td
  meas tran m_vld_$k find v(vld_d) at=$&td
  meas tran m_tsa_$k find v(xdut.tsta) at=$&tsg
  meas tran m_tsb_$k find v(xdut.tstb) at=$&tsg
  meas tran m_sel_$k find v(xdut.sel) at=$&tsg
  let ok = (m_bra_$k gt -1e2) * (m_bsa_$k gt -1e2) * (m_brb_$k gt -1e2) * (m_bsb_$k gt -1e2)
  let ok = ok * (m_vd_$k gt -1e2) * (m_vref_$k gt -1e2) * (m_vld_$k gt -1e2)
  let ok = ok * (m_tsa_$k gt -1e2) * (m_tsb_$k gt -1e2) * (m_sel_$k gt -1e2)
  let ok = ok * vbok
  if ok eq 0
    echo "error: row $k: a meas failed or the bias has not settled; its figures are not printed"
  end
  if ok eq 1
* the row's configuration as the switches saw it (at vdd levels): must match the masks
    let wa = m_tsa_$k gt 0.5*vddc
    let wb = m_tsb_$k gt 0.5*vddc
    let ws = m_sel_$k gt 0.5*vddc
    let vldok = m_vld_$k gt 0.5*vdddc
    let want_a = (j le 2) + (j eq 5)
    let want_b = (j ge 3)
    let good = vldok * (1 - ws) * (wa eq want_a) * (wb eq want_b)
    let p_bra = m_bra_$k
    let p_bsa = m_bsa_$k
    let p_brb = m_brb_$k
    let p_bsb = m_bsb_$k
    echo "row $k: tsta $&wa tstb $&wb sel $&ws vld_d $&vldok, bus A $&p_bra to $&p_bsa, bus B $&p_brb to $&p_bsb"
    if good eq 0
      echo "error: row $k: test switches, sel or vld_d not as the row table says; not printed"
    end
    if good eq 1
      if j eq 1
        let vd_a0 = m_vd_1
        let vref_a0 = m_vref_1
        echo "vd_a0 = $&vd_a0"
        echo "vref_a0 = $&vref_a0"
      end
      if j eq 2
        let vd_a1 = m_vd_2
        let vref_a1 = m_vref_2
        let bstep_a = m_bra_2 - m_bsa_2
        echo "vd_a1 = $&vd_a1"
        echo "vref_a1 = $&vref_a1"
        echo "bstep_a = $&bstep_a"
      end
      if j eq 3
        let vd_b0 = m_vd_3
        let vref_b0 = m_vref_3
        echo "vd_b0 = $&vd_b0"
        echo "vref_b0 = $&vref_b0"
      end
      if j eq 4
        let vd_b1 = m_vd_4
        let vref_b1 = m_vref_4
        let bstep_b = m_brb_4 - m_bsb_4
        echo "vd_b1 = $&vd_b1"
        echo "vref_b1 = $&vref_b1"
        echo "bstep_b = $&bstep_b"
      end
      if j eq 5
        let vd_ab = m_vd_5
        let vref_ab = m_vref_5
        echo "vd_ab = $&vd_ab"
        echo "vref_ab = $&vref_ab"
      end
    end
  end
  let j = j + 1
end
wrdata testmode_wave.txt v(col_a) v(col_b) v(vtest) v(vout) v(vref)
.endc
.end
