FOYPD read-noise estimate at the difference output: .noise of the chain in three static states plus kT/C by hand
* Figure noise.out_uv (tools/measure.py noise) = rss of the six terms below, uV rms at vout,
* difference phase, dark frame; the core as signoff gives it (extracted, or schematic with
* --schematic), the rest of the chain schematic; temperature, corner and supply from signoff.
* ESTIMATE: ngspice has no periodic noise analysis. Each term is small-signal .noise of a static
* state of the chain (1 Hz - 10 GHz, 20 points a decade) or a sampling kT/C added by hand; where
* two samples of the same noise are subtracted, the spectrum is weighted as stated. G is the
* column-to-output gain at this corner, by .ac in the phi2 state (AC current into the hold node
* of A's signal branch, 10 kHz, |v(vout)/v(h)|).
*   n_hold_uv     G sqrt(sum over the 4 holds of kT/C_H), C_H = the hold's two cap_cmim units
*                 read from the chain's instances at this corner. The hold switches are left out
*                 of every .noise sum (their noise on C_H is this kT/C).
*   n_pixel_uv    track state (sel, shr on; the SC stage in its idle reset): .noise of
*                 v(h_RA) - v(h_RB), the two tracking reset holds, so noise common to both
*                 columns cancels as in V_d; spectrum weighted by the CDS transfer
*                 4 sin^2(pi f dT), dT = 4.2 us (shr opens at tick 28, shs at tick 70): reset and
*                 signal samples are two draws of the band-limited noise (variance x2 above 1/dT),
*                 and what lies far below 1/dT (the floating FD's leakage noise, most 1/f) is
*                 common to both and cancels. Times G^2. Pixel SF and select, sink, followers'
*                 gate noise, shifters.
*   n_screset_uv  sqrt(kT C_Sigma)/C_f1 for prst opening; C_Sigma = C_A + C_B + C_f1 + wire at
*                 inn + C_f2's floating bottom plate + the OTA input gate (cgg), this corner.
*                 prst's switch is left out of every .noise sum (its noise is this kT/C).
*   n_phi1_uv     difference phi1 (prst, par, pbs, colsel): .noise of the charge that prst
*                 freezes on the summing node, referred to vout by the charge transfer,
*                   X1 = -Q_inn/C_f1 = (C_A/C_f1)(v_na - v_inn) + (C_B/C_f1)(v_nb - v_inn)
*                        + (v_out - v_inn) - (C_f2/C_f1)(v_inn - v_nf) - (C_wire/C_f1) v_inn
*                        - (cgs (v_inn - v_tail) + cgd (v_inn - v_d2) + cgb v_inn)/C_f1
*                 (OTA input gate charge): followers ra, sb and their plate switches here; the
*                 OTA's share of X1 goes to n_phi2 and the bias block's to n_bias (below).
*   n_phi2_uv     difference phi2 (pas, pbr, colsel): .noise of v(vout) with its load:
*                 followers sa, rb, plate switches, colsel switch; and the OTA and the C_f2
*                 switch, which act in both phases: for these the phi1 sample (X1) and the
*                 phi2 value are subtracted by the auto-zero, taken per device as
*                 (sqrt S2 - sqrt S1)^2 + 4 sqrt(S1 S2) sin^2(pi f dT2), dT2 = 2.2 us (prst opens
*                 at tick 85, vout is read at tick 107; row sequence of the FOYPD architecture,
*                 section 3), S1 in X1 and S2 in vout, which is exact for transfers of opposite
*                 sign and equal phase (low frequency) and equals S1 + S2 on average above 1/dT2.
*   n_bias_uv     bias block and vref network (10 ohm, decoupling): the track run's share
*                 (CDS-weighted, times G^2) plus the phi1/phi2 pair combined as for the OTA:
*                 a bias line common to the four followers reaches vout +4 at phi1 and -4 at
*                 phi2, vref and the OTA's bias -4 and +5.
* Each device is counted once per sample. ngspice reports each device's noise spectrum in the
* spectrum plot of `noise ... 1` (onoise_DEVICE, V/rtHz); the integrated per-device values of the
* OSDI devices (PSP, r3_cmc) are misnamed in this ngspice, so the deck integrates the spectra
* itself, power law between points as ngspice does, and checks that (a) its integral of
* onoise_spectrum matches ngspice's onoise_total within 0.5% and (b) the listed devices' spectra
* add up to onoise_spectrum at every frequency (a device missing from the lists fails the run).
* The core's devices are grouped by tools/noise_groups.py, from ngspice's expanded listing of this
* run (the netlist it simulates, with the names of the spectra), by their connections: the
* schematic core's hierarchy and the extracted core's flat numbering (followers and loads in two
* fingers, MIM dummies) alike; a device that fits no rule or two, a rule left empty or a hold
* that drives the wrong port stops the deck, as does a missing or garbled listing. C_H is read
* from the MIM units that the script finds on each hold node.
* Every term must come out finite and positive, else the deck quits with an error. The
* independent-draw values (no auto-zero, no CDS) are printed as diagnostics.
*
* Static states: fpd_top's controls c_* come from DC sources through 50 ohm and the kit's
* sg13g2_buf_1 on vddd; every shifter output is checked against its state after each op.
* Bench-only aids, no part of the IP and nothing in the signal path:
* - operating-point sources: a DC source through 100 Gohm into each nearly floating node, set by
*   secant iteration on .op so that the node sits within 3 mV of its target (else the deck fails):
*   FD and PD of both pixels at the reset drain level (dark, after the hard reset; reset
*   feedthrough not modelled), and in the phi states the four hold nodes at the track state's bus
*   level (a dark frame). Their corners (about 300 Hz on FD, 2 Hz on a hold node) lie far below
*   1/dT, so the nodes keep their own impedance where the weights count; their own noise (whose
*   1/f^2 tail still counts after the CDS weight) is printed and left out. .nodeset gives these
*   nodes, the summing node and the bias lines their starting guesses: without them ngspice's op
*   fails at ff_hot or lands on the bias reference's zero-current state (the deck checks vbn and
*   vbp in every state).
* - aliases: the deck reaches the two floating diffusions and the four hold nodes as fda, fdb,
*   hra, hsa, hrb, hsb, each tied by 0 V sources to the node's name in the schematic core
*   (xdut.xcore.xpa.fd) and in the extracted one (xdut.xcore.xpa_fd, the schematic's name
*   flattened); the source whose name is not in this run's core ends on a net of its own, which
*   nothing else touches (tools/noise_groups.py checks both). They carry only the aids' currents.
* - a fresh start for phi2: ngspice starts an operating point from the last solution; the deck
*   resets the circuit before phi2 and sets the aids again (see run 3).
* - a DC servo for the summing node, which has no DC path in phi2 (off in the other states): the
*   OTA output minus vref drives 1 uS into 1 F, whose voltage drives 1 nS into inn; noiseless,
*   and its admittance from the OTA output to inn is under 2e-16 S at 1 Hz (C_f1: 2e-11 S), so
*   the phi2 transfers stay flat from 1 Hz as phi1's. A noiseless 10 nS leak on the integrator
*   (pole at 2e-9 Hz, nothing changes from 1 Hz) bounds its DC gain to 100: with rshunt alone
*   (1e7) ngspice found no phi2 operating point at tt on the extracted core, and at ff_hot it
*   ended with vout 4.6 mV off vref.
* - observers: controlled sources that sense node voltages and drive only their own output node
*   (et, e1*, e2), each with a 0 V source in series as the .noise input (gain exactly 1).
* - the harness's rdc_inn and rdc_nf (10 Gohm to vref) are raised to 10 Pohm (see .control).
* The common conditions of benches/inc/env.spice are kept (bus, output load, vref network).
.include $ROOT/benches/inc/env.spice
.csparam vddc = {vdd} vdddc = {vddd}

* dark frame; the tester pin at 0 V through its 50 ohm
ipa pd_a 0 dc 0
ipb pd_b 0 dc 0
vtsrc vt0 0 dc 0

* one control: a DC level through 50 ohm into the kit's buffer on vddd
.subckt fpd_nctl c vddd vss
vc q0 vss dc 0
rc q0 q 50
xb c q vddd vss sg13g2_buf_1
.ends fpd_nctl
xk_rst c_rst vddd 0 fpd_nctl
xk_tx c_tx vddd 0 fpd_nctl
xk_sel c_sel vddd 0 fpd_nctl
xk_shr c_shr vddd 0 fpd_nctl
xk_shs c_shs vddd 0 fpd_nctl
xk_tsta c_tsta vddd 0 fpd_nctl
xk_tstb c_tstb vddd 0 fpd_nctl
xk_prst c_prst vddd 0 fpd_nctl
xk_par c_par vddd 0 fpd_nctl
xk_pas c_pas vddd 0 fpd_nctl
xk_pbr c_pbr vddd 0 fpd_nctl
xk_pbs c_pbs vddd 0 fpd_nctl
xk_pcf2 c_pcf2 vddd 0 fpd_nctl
xk_colsel c_colsel vddd 0 fpd_nctl

* the core's floating nodes under bench aliases (see header): the two floating diffusions and the
* four hold nodes, each alias tied by 0 V to the node's name in the schematic core and in the
* extracted one (whose nets bear the schematic's names, flattened); tools/noise_groups.py checks
* that exactly one of each pair lands on the node and that the other ends on a net of its own
vq_fda_s fda xdut.xcore.xpa.fd dc 0
vq_fda_x fda xdut.xcore.xpa_fd dc 0
vq_fdb_s fdb xdut.xcore.xpb.fd dc 0
vq_fdb_x fdb xdut.xcore.xpb_fd dc 0
vq_hra_s hra xdut.xcore.xca.xhr.h dc 0
vq_hra_x hra xdut.xcore.xca_xhr_h dc 0
vq_hsa_s hsa xdut.xcore.xca.xhs.h dc 0
vq_hsa_x hsa xdut.xcore.xca_xhs_h dc 0
vq_hrb_s hrb xdut.xcore.xcb.xhr.h dc 0
vq_hrb_x hrb xdut.xcore.xcb_xhr_h dc 0
vq_hsb_s hsb xdut.xcore.xcb.xhs.h dc 0
vq_hsb_x hsb xdut.xcore.xcb_xhs_h dc 0
* operating-point aids (see header): a DC source through 100 Gohm into each floating node
va_fda a_fda 0 dc 2
ra_fda a_fda fda 100g
va_fdb a_fdb 0 dc 2
ra_fdb a_fdb fdb 100g
va_pda a_pda 0 dc 2
ra_pda a_pda pd_a 100g
va_pdb a_pdb 0 dc 2
ra_pdb a_pdb pd_b 100g
va_hra a_hra 0 dc 1
ra_hra a_hra hra 100g
va_hsa a_hsa 0 dc 1
ra_hsa a_hsa hsa 100g
va_hrb a_hrb 0 dc 1
ra_hrb a_hrb hrb 100g
va_hsb a_hsb 0 dc 1
ra_hsb a_hsb hsb 100g
* starting guesses for the nearly floating nodes and the bias lines (each op converges from them
* at every corner, with the bias reference on)
.nodeset v(fda)=2 v(fdb)=2 v(pd_a)=2 v(pd_b)=2
.nodeset v(hra)=1 v(hsa)=1 v(hrb)=1
.nodeset v(hsb)=1 v(xdut.xsc.inn)={vdd/2} v(xdut.xsc.out)={vdd/2} v(nsv)=0
.nodeset v(xdut.xsc.xnet.nf)={vdd/2} v(xdut.vbn)=0.9 v(xdut.vbp)={vdd-0.9}
* AC probe for G (zero in every other analysis)
iac_hsa 0 hsa dc 0 ac 0
* DC servo for the summing node in phi2 (see header; off in the other states, where prst is on):
* the OTA output minus vref integrated on 1 F, fed back into inn
gsv1 0 nsv xdut.xsc.out vref 0
csv nsv 0 1
gsv2 0 xdut.xsc.inn nsv 0 0
* the integrator's DC leak: a noiseless 10 nS on nsv (its pole at 2e-9 Hz), which bounds the
* servo's DC gain to 100 V/V (else 1e7, set by rshunt alone) and so keeps its Newton steps finite
gsv3 nsv 0 nsv 0 0

* observers (see header); gains of e1* are set from this corner's capacitances before phi1
et ot 0 hra hrb 1
vkt obt ot dc 0 ac 0
e1a o1a 0 xdut.xsc.xnet.na xdut.xsc.inn 2
e1b o1b o1a xdut.xsc.xnet.nb xdut.xsc.inn 2
e1o o1o o1b xdut.xsc.out xdut.xsc.inn 1
e1f o1f o1o xdut.xsc.inn xdut.xsc.xnet.nf -1
e1w o1w o1f xdut.xsc.inn 0 0
e1s o1s o1w xdut.xsc.inn xdut.xsc.xota.tail 0
e1d o1d o1s xdut.xsc.inn xdut.xsc.xota.d2 0
e1g o1g o1d xdut.xsc.inn 0 0
vk1 ob1 o1g dc 0 ac 0
e2 o2 0 vout 0 1
vk2 ob2 o2 dc 0 ac 0

.control
set num_threads=1
let vhi = vdddc
let vdc = vddc
let kb = 1.380649e-23
* reset to signal sample (shr opens at tick 28, shs at tick 70), and prst opening (tick 85) to
* the read of vout (tick 107), 100 ns a tick
let tcds = 4.2e-6
let tsc = 2.2e-6
* the common harness's 10 Gohm DC paths to vref from the summing node and from C_f2's switched
* plate (an operating point while every switch is open) are raised to 10 Pohm here: prst gives
* the DC path in track and phi1 and the servo in phi2, and at 10 Gohm their noise currents would
* sit on C_f1 as about 150 uV below 10 Hz, a static-analysis artefact (over the 2.2 us of a phase
* they move inn by nanovolts). The harness's other DC paths (OTA output, plate nodes, output
* line) are on driven nodes whenever those are read; their noise is listed and left out.
alter @rdc_inn[resistance] = 1e16
alter @rdc_nf[resistance] = 1e16

* ---- the core's devices by group, from this run's own netlist -------------------------------
* ngspice's expanded listing is the netlist it simulates, under the names of the noise spectra;
* tools/noise_groups.py groups the core's devices in it by their connections (the schematic's
* hierarchy and Magic's flat numbering alike), checks the aliases above, and writes the groups
* as a control file; on any doubt it writes nothing and the deck stops.
listing e > noise_listing.txt
shell rm -f noise_core.ctl
shell python3 $ROOT/tools/noise_groups.py noise_listing.txt noise_core.ctl
set core_groups_ok = 0
source noise_core.ctl
if $core_groups_ok eq 0
  echo "error: tools/noise_groups.py gave no grouping of the core (see its line above)"
  quit 1
end
echo "core: $core_view; FD $node_fd_a $node_fd_b; holds $node_h_ar $node_h_as $node_h_br $node_h_bs"

* ---- every noisy device, by group, as ngspice names its noise (onoise_NAME) ----
set gname = ( pixel sink hold_sw hold_fol tsw sc_rst sc_plate sc_cf2 sc_out ota bias vref shifters drive bench aid )
set devs = ( )
set grp = ( )
foreach d $core_pixel
  set devs = ( $devs $d )
  set grp = ( $grp 1 )
end
foreach d $core_sink
  set devs = ( $devs $d )
  set grp = ( $grp 2 )
end
foreach d $core_hold_sw
  set devs = ( $devs $d )
  set grp = ( $grp 3 )
end
foreach d $core_hold
  set devs = ( $devs $d )
  set grp = ( $grp 4 )
end
foreach d $core_tsw
  set devs = ( $devs $d )
  set grp = ( $grp 5 )
end
set devs = ( $devs n.xdut.xsc.xnet.xm_rsn.nsg13_hv_nmos n.xdut.xsc.xnet.xm_rsp.nsg13_hv_pmos )
set devs = ( $devs n.xdut.xsc.xnet.xm_lrn.nsg13_hv_nmos n.xdut.xsc.xnet.xm_lrp.nsg13_hv_pmos )
set grp = ( $grp 6 6 6 6 )
foreach w xm_ar xm_as xm_br xm_bs
  set devs = ( $devs n.xdut.xsc.xnet.{$w}n.nsg13_hv_nmos n.xdut.xsc.xnet.{$w}p.nsg13_hv_pmos )
  set grp = ( $grp 7 7 )
end
set devs = ( $devs n.xdut.xsc.xnet.xm_cfn.nsg13_hv_nmos n.xdut.xsc.xnet.xm_cfp.nsg13_hv_pmos )
set grp = ( $grp 8 8 )
set devs = ( $devs n.xdut.xsc.xnet.xm_csn.nsg13_hv_nmos n.xdut.xsc.xnet.xm_csp.nsg13_hv_pmos )
set grp = ( $grp 9 9 )
foreach w xc_a1 xc_a2 xc_b1 xc_b2 xc_f1 xc_f2
  set devs = ( $devs r.xdut.xsc.xnet.{$w}.r1 )
  set grp = ( $grp 9 )
end
foreach w xm_tail xm_in1 xm_in2 xm_ic1 xm_ic2 xm_cb xm_nc1 xm_nc2 xm_ns1 xm_ns2
  set devs = ( $devs n.xdut.xsc.xota.{$w}.nsg13_hv_nmos )
  set grp = ( $grp 10 )
end
foreach w xm_ps1 xm_ps2 xm_pc1 xm_pc2 xm_pb
  set devs = ( $devs n.xdut.xsc.xota.{$w}.nsg13_hv_pmos )
  set grp = ( $grp 10 )
end
set devs = ( $devs r.xdut.xsc.xota.xc_c.r1 )
set grp = ( $grp 10 )
foreach w xm_n1 xm_n2 xm_n2c xm_n3 xm_n4 xm_n4c xm_n6 xm_nc xm_st xm_d
  set devs = ( $devs n.xdut.xbias.{$w}.nsg13_hv_nmos )
  set grp = ( $grp 11 )
end
foreach w xm_p1 xm_p2 xm_p3 xm_p4 xm_p5 xm_pc xm_u1 xm_u2 xm_u3 xm_u4 xm_u5 xm_u6 xm_u7 xm_u8
  set devs = ( $devs n.xdut.xbias.{$w}.nsg13_hv_pmos )
  set grp = ( $grp 11 )
end
foreach w xr_b xr_f1 xr_f2 xr_f3 xr_f4 xr_f5 xr_f6 xr_f7 xr_f8
  set devs = ( $devs n.xdut.xbias.{$w}.nr1 )
  set grp = ( $grp 11 )
end
set devs = ( $devs r.xdut.xbias.xc_f1.r1 r.xdut.xbias.xc_f2.r1 )
set grp = ( $grp 11 11 )
set devs = ( $devs rref r.xcref.r1 )
set grp = ( $grp 12 12 )
set cn = ( rst tx sel shr shs tsta tstb prst par pas pbr pbs pcf2 colsel )
foreach c $cn
  * rst and tx: the cascoded row driver fpd_lsh on vrg; the others: fpd_ls on vdd
  set hv = 0
  strcmp e1 $c rst
  strcmp e2 $c tx
  if $e1 eq 0
    set hv = 1
  end
  if $e2 eq 0
    set hv = 1
  end
  if $hv eq 1
    foreach w xm_ni xm_nd xm_c1 xm_n1 xm_c2 xm_n2 xm_c3 xm_n3 xm_nc xm_no xm_d1 xm_d2 xm_d3
      set devs = ( $devs n.xdut.xls_{$c}.{$w}.nsg13_hv_nmos )
      set grp = ( $grp 13 )
    end
    foreach w xm_pi xm_pd xm_p1 xm_p2 xm_k1 xm_k2 xm_k3 xm_u xm_po xm_pc xm_cx xm_cg
      set devs = ( $devs n.xdut.xls_{$c}.{$w}.nsg13_hv_pmos )
      set grp = ( $grp 13 )
    end
  else
    foreach w xm_ni xm_n1 xm_n2 xm_cx xm_no xm_nob
      set devs = ( $devs n.xdut.xls_{$c}.{$w}.nsg13_hv_nmos )
      set grp = ( $grp 13 )
    end
    foreach w xm_pi xm_p1 xm_p2 xm_cxb xm_po xm_pob
      set devs = ( $devs n.xdut.xls_{$c}.{$w}.nsg13_hv_pmos )
      set grp = ( $grp 13 )
    end
  end
  set devs = ( $devs n.xk_{$c}.xb.xn0.nsg13_lv_nmos n.xk_{$c}.xb.xn1.nsg13_lv_nmos )
  set devs = ( $devs n.xk_{$c}.xb.xp0.nsg13_lv_pmos n.xk_{$c}.xb.xp1.nsg13_lv_pmos r.xk_{$c}.rc )
  set grp = ( $grp 14 14 14 14 14 )
end
set devs = ( $devs rdd rddd rrd rrg rtst r.xcnext.r1 )
set grp = ( $grp 15 15 15 15 15 15 )
set devs = ( $devs rdc_inn rdc_nf rdc_out rdc_na rdc_nb rdc_vout )
set grp = ( $grp 16 16 16 16 16 16 )
set devs = ( $devs ra_fda ra_fdb ra_pda ra_pdb ra_hra ra_hsa ra_hrb ra_hsb )
set grp = ( $grp 16 16 16 16 16 16 16 16 )
let ndev = $#devs
let ng = 16
let gidx = vector(ng) + 1
* per group: track CDS-weighted, track plain, phi1, phi2, phi1/phi2 combined by the auto-zero
let w1 = vector(ng)*0
let w0 = vector(ng)*0
let p1 = vector(ng)*0
let p2 = vector(ng)*0
let pc = vector(ng)*0
echo "noise bench: $&ndev devices listed"

foreach run 1 2 3
setplot const
if $run eq 1
  * ================= run 1: track (sel, shr; SC stage idle in reset: prst, par, pbs) ========
  set on = ( sel shr prst par pbs )
  foreach c $cn
    alter @v.xk_{$c}.vc[dc] = 0
  end
  foreach c $on
    alter @v.xk_{$c}.vc[dc] = vhi
  end
  * FD and PD of both pixels at the reset drain level: secant iteration on the aid sources
  let ip = vector(4)*0 + 2
  let iq = vector(4)*0
  let vq = vector(4)*0
  let it = 0
  let done = 0
  while it lt 12
    let t = ip[0]
    alter @va_fda[dc] = t
    let t = ip[1]
    alter @va_fdb[dc] = t
    let t = ip[2]
    alter @va_pda[dc] = t
    let t = ip[3]
    alter @va_pdb[dc] = t
    op
    set pl = $curplot
    strcmp eq $pl const
    if $eq eq 0
      echo "error: run $run: the operating point failed"
      quit 1
    end
    setplot const
    let vv = vector(4)
    let vv[0] = {$pl}.v(fda)
    let vv[1] = {$pl}.v(fdb)
    let vv[2] = {$pl}.v(pd_a)
    let vv[3] = {$pl}.v(pd_b)
    let vtg = {$pl}.v(vrd)
    let err = vv - vtg
    if vecmax(abs(err)) lt 3e-3
      let done = 1
      break
    end
    if it eq 0
      let inew = ip - err
    else
      let slope = (vv - vq)/(ip - iq + 1e-12)
      let slope = slope + 0.1*(slope lt 0.1)
      let inew = ip - err/slope
    end
    let iq = ip
    let vq = vv
    let ip = inew
    let it = it + 1
  end
  if done eq 0
    echo "error: track state: FD/PD aid iteration did not converge ($&vv V)"
    quit 1
  end
  echo "track: FD, PD at $&vv V (target $&vtg), aid sources $&ip V"
  let ipfd = ip
  let vbus = vector(2)
  let vbus[0] = {$pl}.v(col_a)
  let vbus[1] = {$pl}.v(col_b)
  echo "track: bus levels $&vbus V"
  * capacitances at this corner, from the chain's own instances
  * C_H: the MIM units tools/noise_groups.py found on each hold node
  let c_h = vector(4)*0
  foreach c $ch_ra
    let c_h[0] = c_h[0] + @{$c}[capacitance]
  end
  foreach c $ch_sa
    let c_h[1] = c_h[1] + @{$c}[capacitance]
  end
  foreach c $ch_rb
    let c_h[2] = c_h[2] + @{$c}[capacitance]
  end
  foreach c $ch_sb
    let c_h[3] = c_h[3] + @{$c}[capacitance]
  end
  let c_a = @c.xdut.xsc.xnet.xc_a1.c1[capacitance] + @c.xdut.xsc.xnet.xc_a2.c1[capacitance]
  let c_b = @c.xdut.xsc.xnet.xc_b1.c1[capacitance] + @c.xdut.xsc.xnet.xc_b2.c1[capacitance]
  let c_f1 = @c.xdut.xsc.xnet.xc_f1.c1[capacitance]
  let c_f2 = @c.xdut.xsc.xnet.xc_f2.c1[capacitance]
  let c_wi = @c.xdut.xsc.xnet.xc_wi.c1[capacitance]
  let c_pf2 = @c.xdut.xsc.xnet.xc_pf2.c1[capacitance]
  let tk = @rref[temp] + 273.15
  let u = c_h*1e12
  echo "c_h (pF): $&u"
  let c_h_pf = mean(u)
  let c_a_pf = c_a*1e12
  let c_b_pf = c_b*1e12
  let c_f1_pf = c_f1*1e12
  echo "c_h_pf = $&c_h_pf"
  echo "c_a_pf = $&c_a_pf"
  echo "c_b_pf = $&c_b_pf"
  echo "c_f1_pf = $&c_f1_pf"
  echo "temp_k = $&tk"
  if vecmin(c_h) lt 0.5e-12
    echo "error: a hold capacitance reads under 0.5 pF: $&u pF"
    quit 1
  end
  if c_f1 lt 0.5e-12
    echo "error: C_f1 reads $&c_f1_pf pF"
    quit 1
  end
  if tk lt 200
    echo "error: temperature reads $&tk K"
    quit 1
  end
  set obs = obt
  set vin = vkt
end
if $run eq 2
  * ================= run 2: difference phi1 (prst, par, pbs, colsel) ========================
  set on = ( prst par pbs )
  foreach c $cn
    alter @v.xk_{$c}.vc[dc] = 0
  end
  foreach c $on
    alter @v.xk_{$c}.vc[dc] = vhi
  end
  * the four hold nodes at the track state's bus level (a dark frame: reset and signal alike)
  let htg = vector(4)
  let htg[0] = vbus[0]
  let htg[1] = vbus[0]
  let htg[2] = vbus[1]
  let htg[3] = vbus[1]
  let ip = htg
  let iq = vector(4)*0
  let vq = vector(4)*0
  let it = 0
  let done = 0
  while it lt 12
    let t = ip[0]
    alter @va_hra[dc] = t
    let t = ip[1]
    alter @va_hsa[dc] = t
    let t = ip[2]
    alter @va_hrb[dc] = t
    let t = ip[3]
    alter @va_hsb[dc] = t
    op
    set pl = $curplot
    strcmp eq $pl const
    if $eq eq 0
      echo "error: run $run: the operating point failed"
      quit 1
    end
    setplot const
    let vv = vector(4)
    let vv[0] = {$pl}.v(hra)
    let vv[1] = {$pl}.v(hsa)
    let vv[2] = {$pl}.v(hrb)
    let vv[3] = {$pl}.v(hsb)
    let err = vv - htg
    if vecmax(abs(err)) lt 3e-3
      let done = 1
      break
    end
    if it eq 0
      let inew = ip - err
    else
      let slope = (vv - vq)/(ip - iq + 1e-12)
      let slope = slope + 0.1*(slope lt 0.1)
      let inew = ip - err/slope
    end
    let iq = ip
    let vq = vv
    let ip = inew
    let it = it + 1
  end
  if done eq 0
    echo "error: phi1 state: hold-node aid iteration did not converge ($&vv V)"
    quit 1
  end
  echo "phi1: hold nodes at $&vv V, aid sources $&ip V"
  * the OTA input gate's capacitances at this point, then the observer's gains
  let cgs = @n.xdut.xsc.xota.xm_in2.nsg13_hv_nmos[cgs]
  let cgd = @n.xdut.xsc.xota.xm_in2.nsg13_hv_nmos[cgd]
  let cgb = @n.xdut.xsc.xota.xm_in2.nsg13_hv_nmos[cgb]
  let cgg = @n.xdut.xsc.xota.xm_in2.nsg13_hv_nmos[cgg]
  let k = c_a/c_f1
  alter @e1a[gain] = k
  let k = c_b/c_f1
  alter @e1b[gain] = k
  let k = -c_f2/c_f1
  alter @e1f[gain] = k
  let k = -c_wi/c_f1
  alter @e1w[gain] = k
  let k = -cgs/c_f1
  alter @e1s[gain] = k
  let k = -cgd/c_f1
  alter @e1d[gain] = k
  let k = -cgb/c_f1
  alter @e1g[gain] = k
  let csig = c_a + c_b + c_f1 + c_wi + c_pf2 + cgg
  let u = cgg*1e15
  echo "phi1: OTA input gate cgg $&u fF"
  let c_sigma_pf = csig*1e12
  echo "c_sigma_pf = $&c_sigma_pf"
  set obs = ob1
  set vin = vk1
end
if $run eq 3
  * ================= run 3: difference phi2 (pas, pbr, colsel) ==============================
  * bench aid: ngspice starts an operating point from the last solution; so that phi2's does not
  * depend on the path through phi1, the circuit is reset here (which also undoes every alter)
  * and set up again: the harness's DC paths, the FD/PD aids of run 1 and the hold aids of run 2.
  reset
  alter @rdc_inn[resistance] = 1e16
  alter @rdc_nf[resistance] = 1e16
  let t = ipfd[0]
  alter @va_fda[dc] = t
  let t = ipfd[1]
  alter @va_fdb[dc] = t
  let t = ipfd[2]
  alter @va_pda[dc] = t
  let t = ipfd[3]
  alter @va_pdb[dc] = t
  let t = ip[0]
  alter @va_hra[dc] = t
  let t = ip[1]
  alter @va_hsa[dc] = t
  let t = ip[2]
  alter @va_hrb[dc] = t
  let t = ip[3]
  alter @va_hsb[dc] = t
  set on = ( pas pbr colsel )
  foreach c $cn
    alter @v.xk_{$c}.vc[dc] = 0
  end
  foreach c $on
    alter @v.xk_{$c}.vc[dc] = vhi
  end
  * the summing node has no DC path with prst open: the servo holds the OTA output at vref
  alter @gsv1[gain] = 1e-6
  alter @gsv2[gain] = 1e-9
  alter @gsv3[gain] = 1e-8
  op
  set pl = $curplot
  strcmp eq $pl const
  if $eq eq 0
    echo "error: run $run: the operating point failed"
    quit 1
  end
  setplot const
  let vv = vector(4)
  let vv[0] = {$pl}.v(hra)
  let vv[1] = {$pl}.v(hsa)
  let vv[2] = {$pl}.v(hrb)
  let vv[3] = {$pl}.v(hsb)
  if vecmax(abs(vv - htg)) gt 10e-3
    echo "error: phi2 state: hold nodes at $&vv V, not at the bus level"
    quit 1
  end
  echo "phi2: hold nodes at $&vv V"
  set obs = ob2
  set vin = vk2
end

* ---- the state's shifter outputs against the state (a failed op that fell back to a transient
* one would leave a latch wrong)
let bad = 0
foreach c $cn
  let want = 0
  foreach d $on
    strcmp eq $c $d
    if $eq eq 0
      let want = 1
    end
  end
  let vt = {$pl}.v(xdut.{$c})
  * rst and tx (fpd_lsh, vrg levels) have no complement output
  strcmp e1 $c rst
  strcmp e2 $c tx
  let isrt = ($e1 eq 0) + ($e2 eq 0)
  if isrt gt 0
    if want eq 1
      let bad = bad + (vt lt 0.9*vdc)
    else
      let bad = bad + (vt gt 0.1)
    end
  else
    let vb = {$pl}.v(xdut.{$c}b)
    if want eq 1
      let bad = bad + (vt lt 0.9*vdc) + (vb gt 0.1)
    else
      let bad = bad + (vt gt 0.1) + (vb lt 0.9*vdc)
    end
  end
end
if bad gt 0
  echo "error: run $run: $&bad shifter outputs are not at the state's levels"
  quit 1
end
* the self-biased reference must be on (its zero-current state is also an operating point)
let vbn = {$pl}.v(xdut.vbn)
let vsg = vdc - {$pl}.v(xdut.vbp)
if vbn lt 0.4
  echo "error: run $run: the bias reference is off (vbn $&vbn V)"
  quit 1
end
if vsg lt 0.4
  echo "error: run $run: the bias reference is off (vdd - vbp $&vsg V)"
  quit 1
end
echo "run $run: vbn $&vbn V, vdd - vbp $&vsg V"

if $run eq 3
  let err = {$pl}.v(vout) - {$pl}.v(vref)
  if abs(err) gt 3e-3
    echo "error: phi2 state: vout is off vref by $&err V (the servo did not hold it)"
    quit 1
  end
  echo "phi2: vout - vref $&err V"
  * G, the column-to-output gain at this corner: A's signal hold node to vout
  alter @iac_hsa[acmag] = 1
  ac lin 1 10k 10k
  alter @iac_hsa[acmag] = 0
  set pa = $curplot
  strcmp eq $pa const
  if $eq eq 0
    echo "error: run 3: the ac analysis for G failed"
    quit 1
  end
  setplot const
  let g = abs({$pa}.v(vout)/{$pa}.v(hsa))
  echo "g_ac = $&g"
  if g lt 1.5
    echo "error: column-to-output gain $&g is below 1.5"
    quit 1
  end
  if g gt 2.2
    echo "error: column-to-output gain $&g is above 2.2"
    quit 1
  end
end

* ---- the state's .noise; the spectrum plot is the one made just before the integrated one ---
alter @{$vin}[acmag] = 1
noise v($obs) $vin dec 20 1 10G 1
alter @{$vin}[acmag] = 0
set pi = $curplot
strcmp eq $pi const
if $eq eq 0
  echo "error: run $run: the noise analysis failed"
  quit 1
end
setplot previous
set sp = $curplot
echo "run $run: .noise of v($obs), plots $sp and $pi"
let f = frequency
let n = length(f)
let f1 = f[0,n-2]
let f2 = f[1,n-1]
let lr = ln(f2/f1)
* bin means of the two weights: CDS over dT (track), and 4 sin^2 over dT2 (phi1/phi2)
let wcds = 2 - (sin(2*pi*f2*tcds) - sin(2*pi*f1*tcds))/(pi*tcds*(f2 - f1))
let wsc = 2 - (sin(2*pi*f2*tsc) - sin(2*pi*f1*tsc))/(pi*tsc*(f2 - f1))
* this deck's integral (power law between points) against ngspice's, on the total
let s2 = onoise_spectrum^2 + 1e-99
let sa = s2[0,n-2]
let sb = s2[1,n-1]
let e = ln(sb/sa)/lr + 1
let e = e + 1e-9*(abs(e) lt 1e-9)
let bin = sa*f1*(exp(e*lr) - 1)/e
let ptot = mean(bin)*length(bin)
let pref = {$pi}.onoise_total^2
if abs(ptot/pref - 1) gt 5e-3
  echo "error: run $run: integral of onoise_spectrum $&ptot V^2, onoise_total^2 $&pref V^2"
  quit 1
end
let acc = f*0
let pa = vector(ng)*0
let pb = vector(ng)*0
let pz = vector(ng)*0
let kd = 1
while kd le ndev
  set dv = $devs[$&kd]
  let gi = $grp[$&kd]
  let m = (gidx eq gi)
  let s2 = onoise_{$dv}^2
  let acc = acc + s2
  let s2 = s2 + 1e-99
  let sa = s2[0,n-2]
  let sb = s2[1,n-1]
  let e = ln(sb/sa)/lr + 1
  let e = e + 1e-9*(abs(e) lt 1e-9)
  let bin = sa*f1*(exp(e*lr) - 1)/e
  let pd = mean(bin)*length(bin)
  let pa = pa + pd*m
  if $run eq 1
    let pdw = mean(bin*wcds)*length(bin)
    let pb = pb + pdw*m
    if pdw gt 1e-3*ptot
      let u = sqrt(pdw)*1e6
      echo "run 1: $dv: $&u uV at the observer (CDS-weighted)"
    end
  end
  if $run eq 2
    set kk = "$&kd"
    let q{$kk} = s2
    if pd gt 1e-3*ptot
      let u = sqrt(pd)*1e6
      echo "run 2: $dv: $&u uV at vout"
    end
  end
  if $run eq 3
    * with the same device's phi1 spectrum: (sqrt S2 - sqrt S1)^2 + 4 sqrt(S1 S2) sin^2(pi f dT2)
    set kk = "$&kd"
    let s1 = {$sp1}.q{$kk}
    let d2 = (sqrt(s2) - sqrt(s1))^2 + 1e-99
    let sa = d2[0,n-2]
    let sb = d2[1,n-1]
    let e = ln(sb/sa)/lr + 1
    let e = e + 1e-9*(abs(e) lt 1e-9)
    let bin = sa*f1*(exp(e*lr) - 1)/e
    let pdc = mean(bin)*length(bin)
    let x2 = sqrt(s1*s2) + 1e-99
    let sa = x2[0,n-2]
    let sb = x2[1,n-1]
    let e = ln(sb/sa)/lr + 1
    let e = e + 1e-9*(abs(e) lt 1e-9)
    let bin = sa*f1*(exp(e*lr) - 1)/e*wsc
    let pdc = pdc + mean(bin)*length(bin)
    let pz = pz + pdc*m
    if pd gt 1e-3*ptot
      let u = sqrt(pd)*1e6
      let uc = sqrt(pdc)*1e6
      echo "run 3: $dv: $&u uV at vout, with its phi1 sample by the auto-zero $&uc uV"
    end
  end
  let kd = kd + 1
end
* every device listed: the listed spectra add up to the total at every frequency
let cl = vecmax(abs(acc/(onoise_spectrum^2 + 1e-99) - 1))
if cl gt 1e-6
  echo "error: run $run: the listed devices miss part of the noise (worst relative gap $&cl)"
  quit 1
end
setplot const
if $run eq 1
  let w0 = {$sp}.pa
  let w1 = {$sp}.pb
end
if $run eq 2
  let p1 = {$sp}.pa
  set sp1 = $sp
end
if $run eq 3
  let p2 = {$sp}.pa
  let pc = {$sp}.pz
end
end

* ================= the six terms ==============================================================
setplot const
* group indices from 0: 0 pixel 1 sink 2 hold_sw 3 hold_fol 4 tsw 5 sc_rst 6 sc_plate 7 sc_cf2
* 8 sc_out 9 ota 10 bias 11 vref 12 shifters 13 drive 14 bench 15 aid
let mpx = vector(ng)*0
let mpx[2] = 1
let mpx[10] = 1
let mpx[11] = 1
let mpx[15] = 1
let m1 = mpx
let m1[5] = 1
let m1[7] = 1
let m1[9] = 1
let m2 = mpx
let m2[5] = 1
let m2[7] = 1
let m2[9] = 1
let kt = kb*tk
let n_hold = g*sqrt(mean(kt/c_h)*length(c_h))*1e6
let n_pixel = g*sqrt(mean(w1*(1 - mpx))*ng)*1e6
let n_screset = sqrt(kt*csig)/c_f1*1e6
let n_phi1 = sqrt(mean(p1*(1 - m1))*ng)*1e6
let n_phi2 = sqrt(mean(p2*(1 - m2))*ng + pc[7] + pc[9])*1e6
let n_bias = sqrt(g^2*(w1[10] + w1[11]) + pc[10] + pc[11])*1e6
* diagnostics: by group at vout, and the terms without the CDS and auto-zero weighting
echo "groups: $gname"
let u = g*sqrt(w1)*1e6
echo "diag track, CDS-weighted, at vout (uV): $&u"
let u = g*sqrt(w0*2)*1e6
echo "diag track, flat x2, at vout (uV): $&u"
let u = sqrt(p1)*1e6
echo "diag phi1 at vout (uV): $&u"
let u = sqrt(p2)*1e6
echo "diag phi2 at vout (uV): $&u"
let u = sqrt(pc)*1e6
echo "diag phi1 and phi2 by the auto-zero at vout (uV): $&u"
let u = g*sqrt(mean(w0*(1 - mpx))*ng*2)*1e6
echo "diag n_pixel with a flat x2 instead of the CDS weight: $&u uV"
let u = sqrt(mean(p2*(1 - m2))*ng + p1[7] + p1[9] + p2[7] + p2[9])*1e6
echo "diag n_phi2 with the OTA and C_f2 switch as independent draws: $&u uV"
let u = sqrt(g^2*(w0[10] + w0[11])*2 + p1[10] + p1[11] + p2[10] + p2[11])*1e6
echo "diag n_bias as independent draws: $&u uV"
let u = g*sqrt(w1[15])*1e6
let u2 = sqrt(p1[15])*1e6
let u3 = sqrt(p2[15])*1e6
echo "diag bench aids (harness DC paths, 100 Gohm operating-point sources), left out: track $&u, phi1 $&u2, phi2 $&u3 uV"
let u = sqrt(p1[2])*1e6
let u2 = sqrt(p2[2])*1e6
echo "diag hold switches (off) in phi1 and phi2, left out (their noise on C_H is n_hold): $&u $&u2 uV"
let u = sqrt(p2[5])*1e6
echo "diag prst switch (off) in phi2, left out (its kT/C is n_screset): $&u uV"
let terms = vector(6)
let terms[0] = n_hold
let terms[1] = n_pixel
let terms[2] = n_screset
let terms[3] = n_phi1
let terms[4] = n_phi2
let terms[5] = n_bias
if vecmin(terms eq terms) eq 0
  echo "error: a noise term is not a number: $&terms"
  quit 1
end
if vecmin(terms) le 0
  echo "error: a noise term is not positive: $&terms"
  quit 1
end
if vecmax(terms) gt 1e4
  echo "error: a noise term is above 10 mV: $&terms"
  quit 1
end
echo "n_hold_uv = $&n_hold"
echo "n_pixel_uv = $&n_pixel"
echo "n_screset_uv = $&n_screset"
echo "n_phi1_uv = $&n_phi1"
echo "n_phi2_uv = $&n_phi2"
echo "n_bias_uv = $&n_bias"
.endc
.end
