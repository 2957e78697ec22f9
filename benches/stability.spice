FOYPD SC stage stability: OTA loop phase margin by Tian's probe in reset, difference and sum
* stability.pm_deg: the worst phase margin of the OTA loop over the states below, with the loop
* broken at the OTA output by Tian's probe: a 0 V source vprb in series between the OTA output (oa)
* and the network's output node (ob), and a current source iprb into ob. Two AC runs: (1) voltage
* injection (vprb ac 1, iprb ac 0) gives T_v = -v(oa)/v(ob); (2) current injection (vprb ac 0,
* iprb ac 1) gives T_i = -i_a/i_b = i(vprb)/(1 - i(vprb)), with i_a the current from the OTA into
* ob and i_b = i_a + 1 the current into the network. Then T = (T_v T_i - 1)/(T_v + T_i + 2),
* Middlebrook's combination of the two injections as used by Tian, Visvanathan, Hantgan and Kundert,
* "Striving for small-signal stability", IEEE Circuits and Devices Magazine 17(1), 2001.
* PM = 180 + phase(T) at |T| = 1; every crossing of |T| = 1 is taken and the worst counts.
* States (controls held at vdd levels through 50 ohm), as the row table sets them: reset
* (difference phi1, which is also the state between rows: prst, par, pbs; colsel open, the line
* held at vref by the line reset), reset_s (sum phi1: prst, par, pbr, pcf2; colsel open),
* diff (difference phi2: pas, pbr, colsel), sum (sum phi2: pas, pbs, pcf2, colsel).
* Loads in place: ra, sa, rb, sb through 2 kohm (the followers), vref = vdd/2 through 10 ohm with
* 1 nF, vout with 1.5 pF cparasitic plus 1 pF cap_cmim (and 10 Gohm of bench leakage, so vout has a
* DC point while colsel is open).
* Operating point: from the reset state. With prst open the summing node inn has no DC path, so a
* bench-only 1 Gohm from ob to inn (in every state) closes the loop at DC and holds inn and out at
* their reset point (unity feedback). Its corner, at most 1/(2 pi 1G (C_A + C_B + C_f1)) with the
* corner's MIM value, is printed as dcpath_hz, and dcpath_dec is the number of decades between it
* and the lowest crossover of the difference and sum states (the deck fails below 3).
* Bias: each state's copy has its own fpd_bias, as in the chain.
* Known answer: a loop of ideal bench elements, T(s) = 1000/((1 + s/(2 pi 1 kHz))(1 + s/(2 pi 1 MHz))),
* split unevenly on both sides of the same probe (1.5 Mohm with 53.05 pF on the driver side, 3 Mohm
* with 106.1 pF on the load side: the driver's impedance is twice the load's at crossover), must read
* PM 51.90 deg at 786.2 kHz (analytic); a single-injection ratio reads it wrong. The deck fails if
* it is off by more than 0.3 deg or 1%.
* Figures: pm_reset, pm_reset_s, pm_diff, pm_sum, ugf_* (Hz), pm_deg = the minimum,
* dcpath_hz, dcpath_dec, pm_ref, ugf_ref.

* one copy of the stage in one state: the network and the OTA with the probe between them
.subckt sc_loop vdd kprst=0 kpar=0 kpas=0 kpbr=0 kpbs=0 kcf2=0 kcs=0
xbias vdd 0 vbsnk vbsf vbn vbnc vbp vbpc fpd_bias
vvr vr0 0 {vdd/2}
rvr vr0 vref 10
cvr vref 0 1n
vra ra0 0 1.80
vsa sa0 0 1.50
vrb rb0 0 1.75
vsb sb0 0 1.63
rra ra0 ra 2k
rsa sa0 sa 2k
rrb rb0 rb 2k
rsb sb0 sb 2k
v1 c1 0 {kprst*vdd}
v2 c2 0 {(1-kprst)*vdd}
v3 c3 0 {kpar*vdd}
v4 c4 0 {(1-kpar)*vdd}
v5 c5 0 {kpas*vdd}
v6 c6 0 {(1-kpas)*vdd}
v7 c7 0 {kpbr*vdd}
v8 c8 0 {(1-kpbr)*vdd}
v9 c9 0 {kpbs*vdd}
v10 c10 0 {(1-kpbs)*vdd}
v11 c11 0 {kcf2*vdd}
v12 c12 0 {(1-kcf2)*vdd}
v13 c13 0 {kcs*vdd}
v14 c14 0 {(1-kcs)*vdd}
r1 c1 prst 50
r2 c2 prstb 50
r3 c3 par 50
r4 c4 parb 50
r5 c5 pas 50
r6 c6 pasb 50
r7 c7 pbr 50
r8 c8 pbrb 50
r9 c9 pbs 50
r10 c10 pbsb 50
r11 c11 pcf2 50
r12 c12 pcf2b 50
r13 c13 colsel 50
r14 c14 colselb 50
xnet ra sa rb sb inn ob vout prst prstb par parb pas pasb pbr pbrb pbs pbsb pcf2 pcf2b
+ colsel colselb vref vdd 0 fpd_scnet
xota vref inn oa vbn vbnc vbp vbpc vdd 0 fpd_ota
* Tian's probe
vprb ob oa dc 0 ac 1
iprb 0 ob dc 0 ac 0
* bench-only DC path for the operating point (see header)
rdc ob inn 1g
* next stage
xcl vout 0 cparasitic C=1.5p
xcs vout 0 cap_cmim w=25.82u l=25.82u
rvo vout 0 10g
.ends sc_loop

vsup vdd 0 {vdd}
xreset vdd sc_loop kprst=1 kpar=1 kpbs=1
xreset_s vdd sc_loop kprst=1 kpar=1 kpbr=1 kcf2=1
xdiff vdd sc_loop kpas=1 kpbr=1 kcs=1
xsum vdd sc_loop kpas=1 kpbs=1 kcf2=1 kcs=1

* known-answer loop (ideal bench elements only), with the same probe
.subckt ref_loop
gref oa 0 fb 0 1m
rref1 oa 0 1.5meg
cref1 oa 0 53.05p
vprb ob oa dc 0 ac 1
iprb 0 ob dc 0 ac 0
rref2 ob 0 3meg
cref2 ob 0 106.105p
eref bf 0 ob 0 1
rref3 bf fb 1k
cref3 fb 0 159.155p
.ends ref_loop
xref ref_loop

.control
set num_threads=1
* run 1: voltage injection
ac dec 50 1 10g
set run1 = $curplot
alter @v.xreset.vprb[acmag]=0
alter @v.xreset_s.vprb[acmag]=0
alter @v.xdiff.vprb[acmag]=0
alter @v.xsum.vprb[acmag]=0
alter @v.xref.vprb[acmag]=0
alter @i.xreset.iprb[acmag]=1
alter @i.xreset_s.iprb[acmag]=1
alter @i.xdiff.iprb[acmag]=1
alter @i.xsum.iprb[acmag]=1
alter @i.xref.iprb[acmag]=1
* run 2: current injection
ac dec 50 1 10g
set run2 = $curplot
let fr = real(frequency)
let nf = length(fr)
let pm_deg = 1000
let ugf_dmin = 1e30
* states in this order; the fifth is the known-answer loop
* the loop gain of each state (|T| and phase in deg against frequency) into the run's own folder,
* for the datasheet's curve (tools/datasheet_plots.py); it prints nothing
set wr_singlescale
set wr_vecnames
let ist = 0
foreach st reset reset_s diff sum ref
  let ist = ist + 1
  let tv = -{$run1}.v(x{$st}.oa) / {$run1}.v(x{$st}.ob)
  let ip = {$run2}.i(v.x{$st}.vprb)
  let ti = ip / (1 - ip)
  let tt = (tv * ti - 1) / (tv + ti + 2)
  let tm = mag(tt)
  let tp = cph(tt) * 180 / pi
  wrdata loop_{$st}.dat tm tp
  if abs(tp[0]) > 30
    echo "error: state $st: loop gain at 1 Hz is not positive real (phase $&tp[0] deg)"
    quit 1
  end
  let pmw = 1000
  let ugf = -1
  let ncross = 0
  let k = 1
  while k < nf
    let a = log10(tm[k-1])
    let b = log10(tm[k])
    if a * b <= 0
      if a <> b
        let x = a / (a - b)
        let fx = 10^(log10(fr[k-1]) + x * (log10(fr[k]) - log10(fr[k-1])))
        let pmx = 180 + tp[k-1] + x * (tp[k] - tp[k-1])
        if ugf < 0
          let ugf = fx
        end
        if pmx < pmw
          let pmw = pmx
        end
        let ncross = ncross + 1
      end
    end
    let k = k + 1
  end
  if ncross < 1
    echo "error: state $st: |T| never crosses 1"
    quit 1
  end
  echo "pm_{$st} = $&pmw"
  echo "ugf_{$st} = $&ugf"
  echo "crossings of |T| = 1 in state $st: $&ncross"
  if ist = 5
    if abs(pmw - 51.90) > 0.3
      echo "error: known-answer loop reads PM $&pmw deg, not 51.90"
      quit 1
    end
    if abs(ugf / 786.15e3 - 1) > 0.01
      echo "error: known-answer loop reads crossover $&ugf Hz, not 786.2 kHz"
      quit 1
    end
  else
    if pmw < pm_deg
      let pm_deg = pmw
    end
  end
  if ist = 3
    let ugf_dmin = ugf
  end
  if ist = 4
    if ugf < ugf_dmin
      let ugf_dmin = ugf
    end
  end
end
* lower bound of the summing node's capacitance: C_A + C_B + C_f1, five equal MIM units
let c_inn_min = 5 * @c.xdiff.xnet.xc_a1.c1[capacitance]
let c_inn_min_pf = 1e12 * c_inn_min
echo "c_inn_min_pf = $&c_inn_min_pf"
let dcpath_hz = 1 / (2 * pi * 1e9 * c_inn_min)
let dcpath_dec = log10(ugf_dmin / dcpath_hz)
echo "dcpath_hz = $&dcpath_hz"
echo "dcpath_dec = $&dcpath_dec"
if dcpath_dec < 3
  echo "error: the bench's DC path is within 3 decades of crossover"
  quit 1
end
echo "pm_deg = $&pm_deg"
.endc
.end
