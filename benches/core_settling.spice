FOYPD core settling bench: the drawn core alone, signal hold of column A 2 us after sample-signal
* Figure core_settling.err_pct (tools/measure.py settling): as the chain's settling bench defines
* it, on fpd_core alone (extracted, once drawn; configuration signoff/core.toml): a dark row,
* then a row with 300 pA on A; the hold node of A's signal branch, v(xcore.xca.xhs.h), 2 us after
* shs rises (v_2us), against its value 20 us later with shs still on (v_final), in % of the bus
* swing of that row (bus at the end of shr minus bus at the v_final instant).
* Driven and loaded as in the chain:
* - controls are the level shifters' levels (vrg = 3.6 V for rst and tx, vdd for the others, and
*   their complements) from sources through 50 ohm with 2 ns edges, on the row table of the FOYPD
*   architecture, section 3 (tick = 100 ns; rows at 1.051 us + n 20 us);
* - biases vbsnk and vbsf from the IP's own reference, fpd_bias (its schematic);
* - each bus carries the rest of its 512-row column, 1.5 pF of the kit's cparasitic;
* - the follower outputs carry the SC stage's input in its idle state (difference phi1, held
*   between rows): ra and sb each see C_A or C_B (3 pF of the kit's MIM to the summing node, held
*   at vref by the OTA) plus the plate's 26 fF and 10 fF of wire; sa and rb see their open
*   switches and wire, 15 fF;
* - supplies through 1 ohm; vref = vdd/2 through 10 ohm with 1 nF; the tester's pin idles at 0 V
*   through 50 ohm and 20 pF; photodiodes are the bench model (5 fF and a PWL current).
* Rows: 0 and 1 dark (row 1's shs samples the bus at its reset level; in every row shs's preset,
* ticks 1-6, first sets the signal hold to the reset level, as the sequencer does); the light on A rises to
* 300 pA at row 1's photodiode reset (tick 73); row 2's shs (tick 40) finds the hold at the reset
* level and the bus about 0.35 V below it, then stays on (with sel) to the end of the run, as the
* chain's settling bench holds the sample clock.
* The shunt: as the chain's settling deck, rshunt = 1e14 ohm from every node so the floating
* diffusion does not drift over the 20 us window.
.include $ROOT/build/netlist/live/fpd_bias.spice
.param tk = 100n tr = 2n trow = 20u
.param r0 = 1.051u r1 = {r0 + trow} r2 = {r0 + 2*trow}
.param vh = {vdd} vg = {3.6 + 0}
.csparam vddc = {vdd}

* supplies, each through 1 ohm
vdd vdd0 0 {vdd}
rdd vdd0 vdd 1
vrd vrd0 0 {2.0 + 0}
rrd vrd0 vrd 1
vref vref0 0 {vdd/2}
rref vref0 vref 10
xcref vref 0 cap_cmim w=816.5u l=816.5u m=1

* the IP's bias reference
xbias vdd 0 vbsnk vbsf vbn vbnc vbp vbpc fpd_bias

* photodiodes: 5 fF, dark until row 1's photodiode reset, then 300 pA on A; B dark
cpa pd_a 0 5f
cpb pd_b 0 5f
ipa pd_a 0 pwl(0 0 {r1+73*tk} 0 {r1+73*tk+1n} 300p)
ipb pd_b 0 0

* the rest of each column, and the tester's pin
xcba col_a 0 cparasitic C=1.5p
xcbb col_b 0 cparasitic C=1.5p
vtst vt0 0 0
rtst vt0 vtest 50
ctst vtest 0 20p

* row controls. A pulse on ticks a..b is high from the start of tick a to the end of tick b.
* rst: 1-5 and 71-75 of rows 0 and 1, 1-5 of row 2 (vrg level)
vrst rst0 0 pwl(0 0
+ {r0+1*tk} 0 {r0+1*tk+tr} {vg} {r0+6*tk} {vg} {r0+6*tk+tr} 0
+ {r0+71*tk} 0 {r0+71*tk+tr} {vg} {r0+76*tk} {vg} {r0+76*tk+tr} 0
+ {r1+1*tk} 0 {r1+1*tk+tr} {vg} {r1+6*tk} {vg} {r1+6*tk+tr} 0
+ {r1+71*tk} 0 {r1+71*tk+tr} {vg} {r1+76*tk} {vg} {r1+76*tk+tr} 0
+ {r2+1*tk} 0 {r2+1*tk+tr} {vg} {r2+6*tk} {vg} {r2+6*tk+tr} 0)
rrst rst0 rst 50
* tx: 29-38 and 71-75 of rows 0 and 1, 29-38 of row 2 (vrg level)
vtx tx0 0 pwl(0 0
+ {r0+29*tk} 0 {r0+29*tk+tr} {vg} {r0+39*tk} {vg} {r0+39*tk+tr} 0
+ {r0+71*tk} 0 {r0+71*tk+tr} {vg} {r0+76*tk} {vg} {r0+76*tk+tr} 0
+ {r1+29*tk} 0 {r1+29*tk+tr} {vg} {r1+39*tk} {vg} {r1+39*tk+tr} 0
+ {r1+71*tk} 0 {r1+71*tk+tr} {vg} {r1+76*tk} {vg} {r1+76*tk+tr} 0
+ {r2+29*tk} 0 {r2+29*tk+tr} {vg} {r2+39*tk} {vg} {r2+39*tk+tr} 0)
rtx tx0 tx 50
* sel: 0-70 of rows 0 and 1; from tick 0 of row 2 to the end
vsel sel0 0 pwl(0 0
+ {r0} 0 {r0+tr} {vh} {r0+71*tk} {vh} {r0+71*tk+tr} 0
+ {r1} 0 {r1+tr} {vh} {r1+71*tk} {vh} {r1+71*tk+tr} 0
+ {r2} 0 {r2+tr} {vh})
rsel sel0 sel 50
* shr: 8-27 of every row, and its complement
vshr shr0 0 pulse(0 {vh} {r0+8*tk} {tr} {tr} {20*tk-tr} {trow})
rshr shr0 shr 50
vshrb shrb0 0 pulse({vh} 0 {r0+8*tk} {tr} {tr} {20*tk-tr} {trow})
rshrb shrb0 shrb 50
* shs: 1-6 (the signal hold's preset) and 40-69 of rows 0 and 1; 1-6 and from tick 40 of row 2
* to the end; and its complement
vshs shs0 0 pwl(0 0
+ {r0+1*tk} 0 {r0+1*tk+tr} {vh} {r0+7*tk} {vh} {r0+7*tk+tr} 0
+ {r0+40*tk} 0 {r0+40*tk+tr} {vh} {r0+70*tk} {vh} {r0+70*tk+tr} 0
+ {r1+1*tk} 0 {r1+1*tk+tr} {vh} {r1+7*tk} {vh} {r1+7*tk+tr} 0
+ {r1+40*tk} 0 {r1+40*tk+tr} {vh} {r1+70*tk} {vh} {r1+70*tk+tr} 0
+ {r2+1*tk} 0 {r2+1*tk+tr} {vh} {r2+7*tk} {vh} {r2+7*tk+tr} 0
+ {r2+40*tk} 0 {r2+40*tk+tr} {vh})
rshs shs0 shs 50
vshsb shsb0 0 pwl(0 {vh}
+ {r0+1*tk} {vh} {r0+1*tk+tr} 0 {r0+7*tk} 0 {r0+7*tk+tr} {vh}
+ {r0+40*tk} {vh} {r0+40*tk+tr} 0 {r0+70*tk} 0 {r0+70*tk+tr} {vh}
+ {r1+1*tk} {vh} {r1+1*tk+tr} 0 {r1+7*tk} 0 {r1+7*tk+tr} {vh}
+ {r1+40*tk} {vh} {r1+40*tk+tr} 0 {r1+70*tk} 0 {r1+70*tk+tr} {vh}
+ {r2+1*tk} {vh} {r2+1*tk+tr} 0 {r2+7*tk} 0 {r2+7*tk+tr} {vh}
+ {r2+40*tk} {vh} {r2+40*tk+tr} 0)
rshsb shsb0 shsb 50
* test injection off on both buses (normal mode): tst low, its complement at vdd
vtlo tlo0 0 0
rtlo tlo0 tlo 50
vthi thi0 0 {vh}
rthi thi0 thi 50

xcore pd_a pd_b col_a col_b vtest ra sa rb sb rst tx sel shr shrb shs shsb
+ tlo thi tlo thi vbsnk vbsf vdd vrd 0 fpd_core

* the SC stage's input in its idle state
xca ra inn_a cap_cmim w=44.72u l=44.72u m=1
xcb sb inn_b cap_cmim w=44.72u l=44.72u m=1
rinna inn_a vref 1k
rinnb inn_b vref 1k
xpra ra 0 cparasitic C=36f
xpsb sb 0 cparasitic C=36f
xpsa sa 0 cparasitic C=15f
xprb rb 0 cparasitic C=15f

.control
set num_threads=1
option rshunt=1e14
save v(col_a) v(xcore.xca.xhs.h) v(shs) v(sel)
tran 20n 67.3u
* the hold node and shs against time into the run's own folder, for the datasheet's curve
* (tools/datasheet_plots.py); it prints nothing
set wr_singlescale
set wr_vecnames
wrdata hold.dat v(xcore.xca.xhs.h) v(shs) v(col_a)
* sentinels: a failed meas keeps the value it had; a figure is printed only when its meas read
let m_tshs = -1
let m_vat = -1e3
let m_vfin = -1e3
let m_brst = -1e3
let m_bfin = -1e3
let m_shsf = -1e3
let m_self = -1e3
let m_v12 = -1e3
let r2c = 1.051u + 2*20u
let tlo = r2c + 39*100n
let thi = r2c + 42*100n
let vdc = vddc
let vhalf = vdc/2
meas tran m_tshs when v(shs)=$&vhalf rise=1 from=$&tlo to=$&thi
if m_tshs gt 0
  let t2 = m_tshs + 2u
  let tf = m_tshs + 22u
  let tbr = r2c + 28*100n - 10n
  meas tran m_vat find v(xcore.xca.xhs.h) at=$&t2
  meas tran m_vfin find v(xcore.xca.xhs.h) at=$&tf
  let t12 = m_tshs + 12u
  meas tran m_v12 find v(xcore.xca.xhs.h) at=$&t12
  meas tran m_brst find v(col_a) at=$&tbr
  meas tran m_bfin find v(col_a) at=$&tf
  meas tran m_shsf find v(shs) at=$&tf
  meas tran m_self find v(sel) at=$&tf
end
if m_tshs le 0
  echo "error: shs of row 2 did not rise within ticks 39-42"
end
let ok = (m_vat gt -1e2) * (m_vfin gt -1e2) * (m_brst gt -1e2) * (m_bfin gt -1e2)
let ok = ok * (m_shsf gt 0.5*vdc) * (m_self gt 0.5*vdc)
if ok eq 0
  echo "error: a meas failed or shs or sel was not still on at v_final; no figure printed"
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
.endc
.end
