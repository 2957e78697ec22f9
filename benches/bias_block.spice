fpd_bias block bench: each bias output loaded by the devices it biases in FOYPD
* Figures (schematic, the corner signoff supplies):
*   iref_ua     current of the reference branch (M_n1 of fpd_bias)
*   i_vbsnk_ua  drain current of one column sink (NMOS 2u/8u on vbsnk, drain at 0.5 V); aim 6 uA
*   i_vbsf_ua   drain current of one follower load (fpd_hold's M_ld, PMOS 16u/4u on vbsf, drain at 1.6 V); aim 10 uA
*   i_vbn_ua    drain current of the OTA's tail (NMOS 8u/2u on vbn, four 2u/2u units); aim 20 uA
*   i_vbp_ua    drain current of one of the OTA's PMOS sources (16u/2u on vbp); aim 20 uA (its input
*               device's 10 uA and the folded branch's 10 uA)
*   marg_n_v    the OTA's NMOS mirror under its cascodes (M_ns1, M_ns2, 8u/4u, their drains set by
*               vbnc through M_nc1, M_nc2): the smaller drain-source voltage minus saturation
*               voltage (vdss); aim 0.15-0.3 V
*   marg_p_v    the same for the OTA's PMOS sources M_ps1, M_ps2 (drains set by vbpc through M_pc1,
*               M_pc2)
*   v_vbn ... v_vbpc  the six output voltages (V); startup_na  start-up branch current (nA)
*   idd_ua      supply current of fpd_bias alone (its own vdd source), consumers excluded
*   fc_khz      -3 dB corner of the vbsf filter (AC current into the filter input, v(vbsf)/v(sf0))
*   vbsf_nv_1k, vbsf_nv_100k  noise density of vbsf against vdd at 1 and 100 kHz (nV/rtHz)
*   vbsf_cds_uv the vbsf noise that two samples 2.1 us apart differ by (uV rms), 1 Hz-10 MHz
* Loads: the two column sinks and four follower loads of a column pair, and an fpd_ota itself as
* a unity-gain buffer at vref = vdd/2 (the SC stage's output at rest), so that the two cascode
* lines are judged on the devices they bias, at their own operating point.
* vdd reaches the block through 1 ohm; the consumers have their own vdd source so that idd_ua
* is the block's own current.
.param vddb={vdd}
vsup vs0 0 {vddb}
rsup vs0 vdd 1
vsupl vl0 0 {vddb}
rsupl vl0 vddl 1
xb vdd 0 vbsnk vbsf vbn vbnc vbp vbpc fpd_bias
* column sinks (fpd_sink's M_snk), drains at a bus level of 0.5 V
vbus bus 0 0.5
vm1 bus d1 0
xl1 d1 vbsnk 0 0 sg13_hv_nmos w=2u l=8u
xl2 bus vbsnk 0 0 sg13_hv_nmos w=2u l=8u
* follower loads (fpd_hold's load PMOS), drains at a follower output of 1.6 V
vfo fo 0 1.6
vm2 d2 fo 0
xl3 d2 vbsf vddl vddl sg13_hv_pmos w=16u l=4u
xl4 fo vbsf vddl vddl sg13_hv_pmos w=16u l=4u
xl5 fo vbsf vddl vddl sg13_hv_pmos w=16u l=4u
xl6 fo vbsf vddl vddl sg13_hv_pmos w=16u l=4u
* the OTA (fpd_ota, schematic) as a unity-gain buffer at vref, with its 3 pF output capacitor
vref rf 0 {vddb/2}
xo rf oo oo vbn vbnc vbp vbpc vddl 0 fpd_ota
* bench probe, AC only (dc 0): a current into the filter input for its corner, also the noise run's
* input reference (the output noise does not depend on it)
iac 0 xb.sf0 dc 0 ac 1
.nodeset v(vbn)=0.9 v(xb.y)=0
.control
set num_threads=1
op
let iref = @n.xb.xm_n1.nsg13_hv_nmos[ids]
let i1 = i(vm1)
let i2 = i(vm2)
let i3 = @n.xo.xm_tail.nsg13_hv_nmos[ids]
let i4 = abs(@n.xo.xm_ps1.nsg13_hv_pmos[ids])
let idd = -i(vsup)
let mn1 = v(xo.s1) - @n.xo.xm_ns1.nsg13_hv_nmos[vdss]
let mn2 = v(xo.s2) - @n.xo.xm_ns2.nsg13_hv_nmos[vdss]
let mp1 = v(vddl) - v(xo.f1) - abs(@n.xo.xm_ps1.nsg13_hv_pmos[vdss])
let mp2 = v(vddl) - v(xo.f2) - abs(@n.xo.xm_ps2.nsg13_hv_pmos[vdss])
let mn = mn1
if mn2 < mn1
  let mn = mn2
end
let mp = mp1
if mp2 < mp1
  let mp = mp2
end
let vo_err = v(oo) - v(rf)
if abs(vo_err) > 10e-3
  echo "the OTA buffer is off vref by $&vo_err V: no operating point to judge its devices at"
  quit 1
end
let isu = abs(@n.xb.xm_st.nsg13_hv_nmos[ids]) + abs(@n.xb.xm_u8.nsg13_hv_pmos[ids])
let vy = v(xb.y)
* the operating point must be the running one with the start-up released (a failed .op would
* leave another state): otherwise no figure is printed and the bench fails
if iref < 1e-6
  echo "operating point not in the running state: iref = $&iref"
  quit 1
end
if vy > 0.3
  echo "start-up not released at the operating point: v(y) = $&vy"
  quit 1
end
let v_vbn = v(vbn)
let v_vbp = v(vbp)
let v_vbsnk = v(vbsnk)
let v_vbsf = v(vbsf)
let v_vbnc = v(vbnc)
let v_vbpc = v(vbpc)
let startup_na = isu*1e9
echo "v_vbn = $&v_vbn"
echo "v_vbp = $&v_vbp"
echo "v_vbsnk = $&v_vbsnk"
echo "v_vbsf = $&v_vbsf"
echo "v_vbnc = $&v_vbnc"
echo "v_vbpc = $&v_vbpc"
echo "startup_na = $&startup_na"
let iref_ua = iref*1e6
let i_vbsnk_ua = i1*1e6
let i_vbsf_ua = i2*1e6
let i_vbn_ua = i3*1e6
let i_vbp_ua = i4*1e6
let idd_ua = idd*1e6
let marg_n_v = mn
let marg_p_v = mp
echo "iref_ua = $&iref_ua"
echo "i_vbsnk_ua = $&i_vbsnk_ua"
echo "i_vbsf_ua = $&i_vbsf_ua"
echo "i_vbn_ua = $&i_vbn_ua"
echo "i_vbp_ua = $&i_vbp_ua"
echo "marg_n_v = $&marg_n_v"
echo "marg_p_v = $&marg_p_v"
echo "idd_ua = $&idd_ua"
ac dec 50 100 100meg
let h = mag(v(vbsf)/v(xb.sf0))
meas ac fc when h=0.7071 fall=1
if length(fc) > 0
  let fc_khz = fc/1e3
  echo "fc_khz = $&fc_khz"
end
noise v(vbsf,vdd) iac dec 20 1 10meg 1
setplot noise1
* frequency[60] is 1 kHz and frequency[100] 100 kHz (20 points a decade from 1 Hz)
let vbsf_nv_1k = onoise_spectrum[60]*1e9
let vbsf_nv_100k = onoise_spectrum[100]*1e9
echo "vbsf_nv_1k = $&vbsf_nv_1k"
echo "vbsf_nv_100k = $&vbsf_nv_100k"
* what two samples 2.1 us apart (phi1 and phi2 of the SC stage) see of the vbsf line: the
* spectrum weighted by |1 - exp(-j 2 pi f dt)|^2 = 4 sin^2(pi f dt), integrated 1 Hz-10 MHz
let wcds = 4*sin(pi*frequency*2.1e-6)^2
let s2 = onoise_spectrum^2*wcds
let tot = integ(s2)
let vbsf_cds_uv = sqrt(tot[length(tot)-1])*1e6
echo "vbsf_cds_uv = $&vbsf_cds_uv"
.endc
.end
