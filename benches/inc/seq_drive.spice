* fpd_drive: the sequencer and its stimulus, for every chain bench.
*
* The bench's sample clock (10 MHz), row pulses, rst_n and the three mode pins are 1.2 V-level
* sources from {vddd} with 2 ns edges, each through 50 ohm (the source impedance of the tester's
* timing generator). XSPICE adc_bridges hand them to rtl/fpd_seq.sv running in Icarus (d_cosim,
* build/rtl/seq.vvp from `make rtl`), whose outputs leave through dac_bridges into one kit
* standard cell sg13g2_buf_1 each, on vddd. The ports are the buffers' outputs: no ideal source
* reaches an IP block.
*
* Timing (all times at 50% of vddd):
*   clock     rises at 51 ns + k 100 ns, falls at 101 ns + k 100 ns
*   rst_n     low until 1.001 us
*   row       high from tfirst + 1 ns + n trow for 200 ns (two clock edges; the sequencer starts a
*             row on the first). Row n's tick t begins at the clock edge
*             tfirst + 51 ns + n trow + t 100 ns; the controls then move about 0.7 ns later
*             (d_cosim 0.3 ns, dac_bridge 0.2 ns edge, buffer) - see seq_smoke.spice.
*   Clock gating (settling bench): with ngate > 0 the clock is held low from the first
*   tck k + 20 ns at or after tgate (inside a low half-period, so no runt pulse) for ngate whole
*   periods: the ngate clock edges in that window are skipped, the tick in progress lasts
*   ngate + 1 periods, and row pulses due after tgate come ngate periods later, so the row
*   table keeps its tick alignment. Place tgate outside a row pulse.
*
* Parameters: test_en, test_a, test_b (0 or 1: test mode and the buses it drives); tmode (the
* mode pins are low until tmode and take those levels 2 ns later; default 0; put it between
* rows, after tick 140, to run normal rows then test rows in one run); trow (row period,
* default 20 us); tfirst (first row pulse, a multiple of 100 ns, at least 1 us); tgate and
* ngate (clock gating; ngate = 0 leaves the clock free-running).
* Per-row mode windows (testmode bench): rows_a and rows_b are bit masks over the first 8 rows,
* bit k for row k (the row whose pulse is at tfirst + k trow, later by ngate periods when that
* pulse falls after the clock gate); default 0. The pin then holds bit k's level from a quarter
* row before row k's pulse (after tick 140 of row k - 1; from time 0 for row 0) until a quarter
* row before row k + 1's, with 2 ns edges, and the same from row 7 on. The window source is in
* series with the tmode source of the same pin, so use test_a/test_b or rows_a/rows_b for a pin,
* not both. test_en has no window: set it with test_en and tmode.
* Only one fpd_drive per deck: ngspice runs one Icarus simulation a process (a second d_cosim
* instance sees no ports).
* Needs .param vddd (signoff supplies it from the corner) and $ROOT/build/rtl/seq.vvp.
*
* Bit order of the cosim vectors (rtl/fpd_seq_cosim.sv): the first net in each list is the most
* significant bit, din[5] = clk ... din[0] = test_b, dout[15] = rst ... dout[0] = vld_s.
.subckt fpd_drive vddd vss c_rst c_tx c_sel c_shr c_shs c_tsta c_tstb c_prst c_par c_pas c_pbr
+ c_pbs c_pcf2 c_colsel vld_d vld_s
+ test_en=0 test_a=0 test_b=0 tmode=0 trow=20u tfirst=1u tgate=0 ngate=0 rows_a=0 rows_b=0
.param tck = 100n
.param tgs = {tck*ceil(tgate/tck) + 20n}
.param tge = {tgs + ngate*tck}

* clock: the timing generator's 10 MHz oscillator (XSPICE d_osc, its control pinned at vss, a
* fixed 10 MHz over the whole control range) through a dac_bridge with 2 ns edges, rising from
* 50 ns + k 100 ns and falling from 100 ns + k 100 ns, the same 50 % crossings as a PULSE source
* with those edges; then held low inside [tgs, tge). A PULSE source sets four breakpoints a period,
* each of which restarts ngspice's step from a tenth of the edge: about 20 time points a tick
* where nothing else moves, against 10 with the bridge's own edge points, which cuts the
* chain benches' time points by about a third (docs/failures.md, "CI time"). The control input
* sits on vss, not on the vddd rail: with it on vddd, 12 of 120 mismatch samples of the rejection
* deck at ss_cold found no operating point (operating-point-only copies), against 2 of 120 with it
* on vss (docs/failures.md, "Operating point of rejection sample 2").
aosc vss dck0 seq_osc
.model seq_osc d_osc(cntl_array=[0 10] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p)
ackd [dck0] [ck0] seq_ckdac
.model seq_ckdac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=2n t_fall=2n
bck1 ck1 vss V = (time >= tgs && time < tge) ? 0 : v(ck0, vss)
rck ck1 clk 50

* row pulses: before the gate as they fall, none inside it, after it ngate periods later
vrw0 rw0 vss PULSE(0 {vddd} {tfirst} 2n 2n 198n {trow})
vrw1 rw1 vss PULSE(0 {vddd} {tfirst + ngate*tck} 2n 2n 198n {trow})
brw2 rw2 vss V = (time < tgs) ? v(rw0, vss) : ((time < tge) ? 0 : v(rw1, vss))
rrw rw2 row 50

* reset released at 1 us; mode pins low until tmode, then at their levels
vrn rn0 vss PWL(0 0 1u 0 1.002u {vddd})
rrn rn0 rst_n 50
vten ten0 vss PULSE(0 {vddd*test_en} {tmode} 2n 2n 1 2)
rten ten0 ten 50
* per-row windows: switch k (k = 1..7) a quarter row before row k's pulse, moved by the gate
* when the pulse comes after it; bit k of each mask
.param tw10 = {tfirst + 1*trow - trow/4}
.param tw1 = {tw10 + (tw10 >= tgs && ngate > 0 ? ngate*tck : 0)}
.param tw20 = {tfirst + 2*trow - trow/4}
.param tw2 = {tw20 + (tw20 >= tgs && ngate > 0 ? ngate*tck : 0)}
.param tw30 = {tfirst + 3*trow - trow/4}
.param tw3 = {tw30 + (tw30 >= tgs && ngate > 0 ? ngate*tck : 0)}
.param tw40 = {tfirst + 4*trow - trow/4}
.param tw4 = {tw40 + (tw40 >= tgs && ngate > 0 ? ngate*tck : 0)}
.param tw50 = {tfirst + 5*trow - trow/4}
.param tw5 = {tw50 + (tw50 >= tgs && ngate > 0 ? ngate*tck : 0)}
.param tw60 = {tfirst + 6*trow - trow/4}
.param tw6 = {tw60 + (tw60 >= tgs && ngate > 0 ? ngate*tck : 0)}
.param tw70 = {tfirst + 7*trow - trow/4}
.param tw7 = {tw70 + (tw70 >= tgs && ngate > 0 ? ngate*tck : 0)}
.param ba0 = {floor(rows_a/1) - 2*floor(rows_a/2)}
.param ba1 = {floor(rows_a/2) - 2*floor(rows_a/4)}
.param ba2 = {floor(rows_a/4) - 2*floor(rows_a/8)}
.param ba3 = {floor(rows_a/8) - 2*floor(rows_a/16)}
.param ba4 = {floor(rows_a/16) - 2*floor(rows_a/32)}
.param ba5 = {floor(rows_a/32) - 2*floor(rows_a/64)}
.param ba6 = {floor(rows_a/64) - 2*floor(rows_a/128)}
.param ba7 = {floor(rows_a/128) - 2*floor(rows_a/256)}
.param bb0 = {floor(rows_b/1) - 2*floor(rows_b/2)}
.param bb1 = {floor(rows_b/2) - 2*floor(rows_b/4)}
.param bb2 = {floor(rows_b/4) - 2*floor(rows_b/8)}
.param bb3 = {floor(rows_b/8) - 2*floor(rows_b/16)}
.param bb4 = {floor(rows_b/16) - 2*floor(rows_b/32)}
.param bb5 = {floor(rows_b/32) - 2*floor(rows_b/64)}
.param bb6 = {floor(rows_b/64) - 2*floor(rows_b/128)}
.param bb7 = {floor(rows_b/128) - 2*floor(rows_b/256)}
vta ta0 vss PULSE(0 {vddd*test_a} {tmode} 2n 2n 1 2)
vtaw ta1 ta0 PWL(
+ 0 {vddd*ba0}
+ {tw1} {vddd*ba0} {tw1+2n} {vddd*ba1}
+ {tw2} {vddd*ba1} {tw2+2n} {vddd*ba2}
+ {tw3} {vddd*ba2} {tw3+2n} {vddd*ba3}
+ {tw4} {vddd*ba3} {tw4+2n} {vddd*ba4}
+ {tw5} {vddd*ba4} {tw5+2n} {vddd*ba5}
+ {tw6} {vddd*ba5} {tw6+2n} {vddd*ba6}
+ {tw7} {vddd*ba6} {tw7+2n} {vddd*ba7})
rta ta1 ta 50
vtb tb0 vss PULSE(0 {vddd*test_b} {tmode} 2n 2n 1 2)
vtbw tb1 tb0 PWL(
+ 0 {vddd*bb0}
+ {tw1} {vddd*bb0} {tw1+2n} {vddd*bb1}
+ {tw2} {vddd*bb1} {tw2+2n} {vddd*bb2}
+ {tw3} {vddd*bb2} {tw3+2n} {vddd*bb3}
+ {tw4} {vddd*bb3} {tw4+2n} {vddd*bb4}
+ {tw5} {vddd*bb4} {tw5+2n} {vddd*bb5}
+ {tw6} {vddd*bb5} {tw6+2n} {vddd*bb6}
+ {tw7} {vddd*bb6} {tw7+2n} {vddd*bb7})
rtb tb1 tb 50

* into the logic: one threshold at vddd/2, so no unknown state on a 2 ns edge
aadc [clk rst_n row ten ta tb] [dclk drstn drow dten dta dtb] seq_adc
.model seq_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p

* the sequencer; delay = clock-to-output of its flops
aseq [dclk drstn drow dten dta dtb]
+ [drst dtx dsel dshr dshs dtsta dtstb dprst dpar dpas dpbr dpbs dpcf2 dcolsel dvldd dvlds] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"] delay=300p

* out of the logic: a 200 ps edge into each buffer
adac [drst dtx dsel dshr dshs dtsta dtstb dprst dpar dpas dpbr dpbs dpcf2 dcolsel dvldd dvlds]
+ [q_rst q_tx q_sel q_shr q_shs q_tsta q_tstb q_prst q_par q_pas q_pbr q_pbs q_pcf2 q_colsel
+ q_vldd q_vlds] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=200p t_fall=200p

* the kit's buffers on vddd (ports X A VDD VSS)
xb_rst c_rst q_rst vddd vss sg13g2_buf_1
xb_tx c_tx q_tx vddd vss sg13g2_buf_1
xb_sel c_sel q_sel vddd vss sg13g2_buf_1
xb_shr c_shr q_shr vddd vss sg13g2_buf_1
xb_shs c_shs q_shs vddd vss sg13g2_buf_1
xb_tsta c_tsta q_tsta vddd vss sg13g2_buf_1
xb_tstb c_tstb q_tstb vddd vss sg13g2_buf_1
xb_prst c_prst q_prst vddd vss sg13g2_buf_1
xb_par c_par q_par vddd vss sg13g2_buf_1
xb_pas c_pas q_pas vddd vss sg13g2_buf_1
xb_pbr c_pbr q_pbr vddd vss sg13g2_buf_1
xb_pbs c_pbs q_pbs vddd vss sg13g2_buf_1
xb_pcf2 c_pcf2 q_pcf2 vddd vss sg13g2_buf_1
xb_colsel c_colsel q_colsel vddd vss sg13g2_buf_1
xb_vldd vld_d q_vldd vddd vss sg13g2_buf_1
xb_vlds vld_s q_vlds vddd vss sg13g2_buf_1
.ends fpd_drive
