fpd_bias start-up bench: startup.settle_us
* startup.settle_us: vdd ramps from 0 to {vdd} over 100 us with every node at 0 (tran uic), holds
* 60 us, falls to 0 in 1 us, stays at 0 for 40 us and ramps again over 100 us, then holds 60 us.
* From each ramp's end, the time until the reference current (drain current of M_n1, the
* beta multiplier's diode branch) stays within 5% of its value in an operating point forced on
* by .nodeset (a separate .op before the transient). settle_us is the worst of the two ramps, of
* the zero-state start (design review of the first cut, FC-8) and of the two fast power-ups below
* (vdd ramped from the all-zero state in 1 us and in 10 us). A reference that is not
* within 5% at the end of a hold reads that hold's length, 60 us, a lower bound (printed as
* such), so the row fails by its value (DR-10).
* Also printed: iref_op_ua (the forced-on reference), settle1_us and settle2_us, von1_v and von2_v
* (vdd when the reference first reaches 95% in each ramp), and the
* start-up branch's current once started, startup_ua (|I| of the pull-up M_u8 plus M_st, at the
* end of the second hold), and startup_pct, its share of the reference current in %.
* A 100 us ramp couples enough charge into the nodes to start this beta multiplier even with no
* start-up device (seen on a copy without M_st), so the ramps alone cannot show that the start-up
* works. A third run shows it: vdd steady at {vdd}, the initial operating point taken with vbn held
* at 0 (.ic, the zero-current state), released at t = 0; zero_state_us is the time until the
* reference current stays within 5% of the forced-on value (window 50 us). A reference that has not
* left that state by the window's end reads 50 us, a lower bound (printed as such), so the row
* fails by its value (DR-10): a start-up that does not work is a failed row, not a run that gave
* no value. Runs 4 and 5 (described where they run) are the fast power-ups; their maximum step is
* 0.01 us: with 0.05 us ngspice stopped the 10 us ramp at ss_cold, and with 0.02 us the 1 us ramp at
* ff, 3.6 V, -20 C on a trial of the start-up mend (both "timestep too small" at node vdd).
* vdd comes from the bench through 1 ohm; the outputs carry the column sinks and fpd_hold's follower
* loads, and vbn/vbnc/vbp/vbpc the OTA itself (fpd_ota, schematic) as a unity-gain buffer at half
* the supply, as in the bias block bench, so that the start-up charges the lines it biases
.param vddb={vdd}
vsup vs0 0 dc {vddb} pwl(0 0 100u {vddb} 160u {vddb} 161u 0 201u 0 301u {vddb} 361u {vddb})
rsup vs0 vdd 1
xb vdd 0 vbsnk vbsf vbn vbnc vbp vbpc fpd_bias
* the same supply feeds the loads
xl1 bus vbsnk 0 0 sg13_hv_nmos w=2u l=8u
xl2 bus vbsnk 0 0 sg13_hv_nmos w=2u l=8u
rbus vdd bus 100k
xl3 fo vbsf vdd vdd sg13_hv_pmos w=16u l=4u
xl4 fo vbsf vdd vdd sg13_hv_pmos w=16u l=4u
xl5 fo vbsf vdd vdd sg13_hv_pmos w=16u l=4u
xl6 fo vbsf vdd vdd sg13_hv_pmos w=16u l=4u
rfo fo 0 40k
* the OTA as a unity-gain buffer, its input at half the ramping supply (100k/100k divider)
rrf1 vdd rf 100k
rrf2 rf 0 100k
xo rf oo oo vbn vbnc vbp vbpc vdd 0 fpd_ota
.nodeset v(vbn)=0.9 v(xb.y)=0
* vbn at 0 is the zero-current state: the ramps start from it anyway (uic), and the third run below
* holds it there in its initial operating point
.ic v(vbn)=0
.control
set num_threads=1
* forced-on operating point at the full supply (the PWL source's dc value)
op
let iref_op = @n.xb.xm_n1.nsg13_hv_nmos[ids]
let iref_op_ua = iref_op*1e6
let vfull = v(vs0)
set vfull = $&vfull
set irefop = $&iref_op
let vbsfop = v(vbsf)
set vbsfop = $&vbsfop
echo "iref_op_ua = $&iref_op_ua"
* runs 1 and 2: ramp up, hold, fall, ramp up, hold; every node starts at 0
save @n.xb.xm_n1.nsg13_hv_nmos[ids] @n.xb.xm_u8.nsg13_hv_pmos[ids] @n.xb.xm_st.nsg13_hv_nmos[ids] vdd
* maximum step 0.05 us: with 0.1 us ngspice's step control stopped the second ramp at ss devices
* with bcs passives, 2.7 V, -20 C ('timestep too small', make crossings)
tran 0.05u 361u 0 0.05u uic
let ir = @n.xb.xm_n1.nsg13_hv_nmos[ids]
let iref0 = $irefop
let err = abs(ir - iref0)/abs(iref0)
let bad = err gt 0.05
* window 1: 100-160 us (hold after the first ramp), window 2: 301-361 us (after the second)
let in1 = (time ge 100u) * (time le 160u)
let in2 = (time ge 301u) * (time le 361u)
let tl1 = vecmax(bad*in1*time)
let tl2 = vecmax(bad*in2*time)
* sentinels: a failed meas keeps the value it had
let e1end = 1
let e2end = 1
let isu = -1
let von1 = -1
let von2 = -1
meas tran e1end find err at=159.9u
meas tran e2end find err at=360.9u
let isut = abs(@n.xb.xm_u8.nsg13_hv_pmos[ids]) + abs(@n.xb.xm_st.nsg13_hv_nmos[ids])
meas tran isu find isut at=360u
let i95 = 0.95*iref0
* vdd at the first 95 % crossing, measured only where the reference gets there (a start-up that
* fails never does, and a meas that finds nothing is an error that would hide the figure)
let irw1 = vecmax(ir*(time le 160u))
let irw2 = vecmax(ir*(time ge 201u))
if irw1 ge i95
  meas tran von1 find v(vdd) when ir=i95 rise=1 from=0 to=160u
end
if irw2 ge i95
  meas tran von2 find v(vdd) when ir=i95 rise=1 from=201u to=361u
end
let s1 = tl1 - 100u
let s2 = tl2 - 301u
if tl1 < 100u
  let s1 = 0
end
if tl2 < 301u
  let s2 = 0
end
if e1end ge 0.05
  let s1 = 60u
  echo "note: the reference is not within 5 % at the end of the first hold: settle1_us is at least the hold's 60 us"
end
if e2end ge 0.05
  let s2 = 60u
  echo "note: the reference is not within 5 % at the end of the second hold: settle2_us is at least the hold's 60 us"
end
let settle1_us = s1*1e6
let settle2_us = s2*1e6
echo "settle1_us = $&settle1_us"
echo "settle2_us = $&settle2_us"
set st1 = "$&settle1_us"
set st2 = "$&settle2_us"
if isu ge 0
  let startup_ua = isu*1e6
  let startup_pct = 100*isu/iref0
  echo "startup_ua = $&startup_ua"
  echo "startup_pct = $&startup_pct"
end
if von1 > 0
  echo "von1_v = $&von1"
end
if von2 > 0
  echo "von2_v = $&von2"
end
* run 3: zero-current state at steady vdd (vbn held at 0 in the initial operating point by .ic)
alter @vsup[pwl] = [ 0 $vfull 1 $vfull ]
save @n.xb.xm_n1.nsg13_hv_nmos[ids]
tran 0.01u 50u 0 0.05u
let irz = @n.xb.xm_n1.nsg13_hv_nmos[ids]
let iref0z = $irefop
let errz = abs(irz - iref0z)/abs(iref0z)
let badz = errz gt 0.05
let tlz = vecmax(badz*time)
let ezend = 1
meas tran ezend find errz at=49.9u
let zero_state_us = tlz*1e6
if ezend ge 0.05
  let zero_state_us = 50
  echo "note: the reference has not left the zero-current state by the end of the 50 us window: zero_state_us is at least 50 us, the start-up does not work"
end
echo "zero_state_us = $&zero_state_us"
set stz = "$&zero_state_us"
* runs 4 and 5: fast power-up from the all-zero state (uic), vdd ramped from 0 in 1 us (run 4)
* and in 10 us (run 5), then held 240 us. fast1_us and fast10_us: the time from the ramp's end until
* the reference current stays within 5 % of the forced-on value; a reference not within 5 % at the
* end of the hold reads the hold's 240 us, a lower bound (printed as such). vbsf_wait1_us and
* vbsf_wait10_us: the time from the ramp's end until vbsf stays within 1 mV of its value in the
* forced-on operating point (it comes up through its 2 Mohm / 10 pF filter); likewise a lower bound
* of 240 us where it is not within 1 mV at the hold's end. vbsf_wait_us, the worse of the two, is
* the datasheet's wait after power-up before the first row that is read.
save @n.xb.xm_n1.nsg13_hv_nmos[ids] vbsf
foreach tr 1 10
  alter @vsup[pwl] = [ 0 0 {$tr}e-6 $vfull 1 $vfull ]
  let tend = $tr + 240
  set tend = "$&tend"
  tran 0.01u {$tend}u 0 0.01u uic
  let trs = $tr*1e-6
  let tend = $tend*1e-6
  let vbsf_op = $vbsfop
  let irf = @n.xb.xm_n1.nsg13_hv_nmos[ids]
  let iref0f = $irefop
  let errf = abs(irf - iref0f)/abs(iref0f)
  let badf = (errf gt 0.05)*(time ge trs)
  let ebf = (abs(v(vbsf) - vbsf_op) gt 1e-3)*(time ge trs)
  let tlf = vecmax(badf*time)
  let tlb = vecmax(ebf*time)
  let efend = 1
  meas tran efend find errf at=tend-0.1u
  let vbsf_end = vbsf_op + 1
  meas tran vbsf_end find v(vbsf) at=tend-0.1u
  let ebend = abs(vbsf_end - vbsf_op)
  let sf = tlf - trs
  let sb = tlb - trs
  if tlf < trs
    let sf = 0
  end
  if tlb < trs
    let sb = 0
  end
  if efend ge 0.05
    let sf = 240e-6
    echo "note: the reference is not within 5 % at the end of the hold after the $tr us ramp: fast{$tr}_us is at least the hold's 240 us"
  end
  if ebend ge 1e-3
    let sb = 240e-6
    echo "note: vbsf is not within 1 mV at the end of the hold after the $tr us ramp: vbsf_wait{$tr}_us is at least the hold's 240 us"
  end
  let sfu = sf*1e6
  let sbu = sb*1e6
  echo "fast{$tr}_us = $&sfu"
  echo "vbsf_wait{$tr}_us = $&sbu"
  set sf{$tr} = "$&sfu"
  set sb{$tr} = "$&sbu"
end
let vbsf_wait_us = $sb1
if $sb10 > vbsf_wait_us
  let vbsf_wait_us = $sb10
end
echo "vbsf_wait_us = $&vbsf_wait_us"
* the figure: the worst of the two slow ramps, the zero-state start and the two fast power-ups
let settle_us = $st1
foreach st $st2 $stz $sf1 $sf10
  if $st > settle_us
    let settle_us = $st
  end
end
echo "settle_us = $&settle_us"
.endc
.end
