Level-shifter block bench: fpd_ls (vddh = vdd) and fpd_lsh (the rst/tx driver on vrg and vrd)
* Shifter A is fpd_ls on vddh = {vdd}; shifter B is fpd_lsh on vddh = vrg = 3.6 V with its cascode
* rail vmid = vrd = 2.0 V (both fixed at every corner, ramped together as the pixel rails). Each
* input comes from a 1.2 V pulse source ({vddd}, 2 ns edges) through 50 ohm and one sg13g2_buf_1 on
* vddd; each output carries 300 fF of the kit's cparasitic (the row line: two pixels' gates and
* wire, or switch gates and wire). fpd_lsh has no complement output. Every supply comes through
* 1 ohm. Schematic; temperature, models and vdd from signoff.
* Run 1: vddh of A, and vrg and vrd of B, ramp 0 -> full over 10 us with vddd still at 0, then vddd
*   ramps over 10 us (the harder order), in low; every node starts at 0 (uic).
* Run 2: vddd first (0-10 us), then the high rails (10-20 us), in low; then in toggles at 1 MHz
*   from 30 us for two periods and stays high from 32 us to 40 us.
* Figures:
*   pon_v_a1, pon_v_b1, pon_v_a2, pon_v_b2  out of A and B at 25 us in runs 1 and 2 (near 0: low)
*   pon_v        the highest of those four (the power-on state; 0 = low)
*   pon_peak_b   the highest out of B reaches during either ramp (0-25 us; a glitch shows here)
*   delay_ns_a   worst of A's four edges (out rise and fall, outb rise and fall), 50% of vddd at the
*                shifter input to 50% of vddh at the output
*   delay_ns_b   worse of B's two edges (out rise and fall)
*   delay_ns     the worse of A and B
*   trise_ns_b, tfall_ns_b  B's output edges, 10-90 % of vrg
*   ovs_mv_b, uns_mv_b  B's output above vrg and below 0 over the toggling (mV; 0 or less = none)
*   max_vgs_a, max_vgd_a, max_vgb_a  largest |VGS|, |VGD|, |VGB| of any device of A with all
*                supplies up (from 20 us in both runs), V
*   max_vgs_b, max_vgd_b, max_vgb_b  the same for B
*   pup_vgs_b, pup_vgd_b, pup_vgb_b  the same for B during the ramps (before 20 us)
*   istat_a_na, istat_b_na  static vddh current with in low (at 29.5 us), nA
*   istat_m_na   static vmid (vrd) current of B with in low (29.5 us), nA
*   istat_bh_na, istat_mh_na  static vrg and vmid currents of B with in high (39.5 us), nA
*   iavg_a_ua, iavg_b_ua, iavg_d_ua  mean vddh current of A and B and vddd current of both shifters
*                (without the buffers) over one 1 MHz period (31-32 us)
* The per-device table of the same run comes from tools/oxide.py reading oxide_b.raw.
.param vhb = {3.6 + 0}
.param vmb = {2.0 + 0}
vdd_d vd0 0 dc {vddd} pwl(0 0 10u 0 20u {vddd})
rdd_d vd0 vddd 1
vdd_a va0 0 dc {vdd} pwl(0 0 10u {vdd})
rdd_a va0 vh_a 1
vdd_b vb0 0 dc {vhb} pwl(0 0 10u {vhb})
rdd_b vb0 vh_b 1
vdd_m vm0 0 dc {vmb} pwl(0 0 10u {vmb})
rdd_m vm0 vm_b 1
* the logic's supply for the two buffers, separate so that iavg_d_ua is the shifters' own
vdd_buf vbf0 0 dc {vddd} pwl(0 0 10u 0 20u {vddd})
rdd_buf vbf0 vddbuf 1
* in: low until 30 us, two 1 MHz periods, then high from 32 us to the end of run 2 (40 us)
vsrc src 0 pwl(0 0 30u 0 30.002u {vddd} 30.5u {vddd} 30.502u 0 31u 0 31.002u {vddd}
+ 31.5u {vddd} 31.502u 0 32u 0 32.002u {vddd})
rsrc src srcr 50
xbuf_a in_a srcr vddbuf 0 sg13g2_buf_1
xbuf_b in_b srcr vddbuf 0 sg13g2_buf_1
xla in_a out_a outb_a vddd vh_a 0 fpd_ls
xlb in_b out_b vddd vh_b vm_b 0 fpd_lsh
xc1 out_a 0 cparasitic c=300f
xc2 outb_a 0 cparasitic c=300f
xc3 out_b 0 cparasitic c=300f
.control
set num_threads=1
* full supply levels from the sources' dc values
op
let vdf = v(vd0)
let vaf = v(va0)
let vbf = v(vb0)
let vmf = v(vm0)
set vdf = $&vdf
set vaf = $&vaf
set vbf = $&vbf
set vmf = $&vmf
let hd = vdf/2
let ha = vaf/2
let hb = vbf/2
set hd = $&hd
set ha = $&ha
set hb = $&hb
let lo10 = 0.1*vbf
let hi90 = 0.9*vbf
set lo10 = $&lo10
set hi90 = $&hi90
set pon = 0
set pkb = 0
foreach q gs_a gd_a gb_a gs_b gd_b gb_b pgs_b pgd_b pgb_b
  set m$q = 0
end
foreach run 1 2
  if $run eq 1
    * high rails first, then vddd
    alter @vdd_d[pwl] = [ 0 0 10u 0 20u $vdf ]
    alter @vdd_buf[pwl] = [ 0 0 10u 0 20u $vdf ]
    alter @vdd_a[pwl] = [ 0 0 10u $vaf ]
    alter @vdd_b[pwl] = [ 0 0 10u $vbf ]
    alter @vdd_m[pwl] = [ 0 0 10u $vmf ]
    tran 1n 26u 0 10n uic
  else
    * vddd first, then the high rails; in toggles from 30 us
    alter @vdd_d[pwl] = [ 0 0 10u $vdf ]
    alter @vdd_buf[pwl] = [ 0 0 10u $vdf ]
    alter @vdd_a[pwl] = [ 0 0 10u 0 20u $vaf ]
    alter @vdd_b[pwl] = [ 0 0 10u 0 20u $vbf ]
    alter @vdd_m[pwl] = [ 0 0 10u 0 20u $vmf ]
    tran 0.2n 40u 0 0.5n uic
    * every node of the run for tools/oxide.py (the per-device table)
    write oxide_b.raw
  end
  * power-on state: out at 25 us, in low (a failed meas leaves 9 V, which fails)
  foreach s a b
    let po = 9
    meas tran po find v(out_$s) at=25u
    echo "pon_v_$s$run = $&po"
    if po > $pon
      set pon = $&po
    end
  end
  let pk = vecmax(v(out_b)*(time lt 25u))
  if pk > $pkb
    set pkb = $&pk
  end
  * windows: supplies up (from 20 us) and the ramps (before 20 us)
  let won = time ge 20u
  let wpu = time lt 20u
  * largest |VGS|, |VGD|, |VGB| of every device of fpd_ls (gate to source, drain, body)
  foreach e abs(v(in_a)) abs(v(in_a)-v(vddd)) abs(v(xla.inb)) abs(v(xla.x)-v(vh_a)) abs(v(xla.xb)-v(vh_a)) abs(v(xla.x)) abs(v(xla.xb))
    let t = vecmax(($e)*won)
    if t > $mgs_a
      set mgs_a = $&t
    end
    * fpd_ls ties every source to its body (M_cx: source, drain and body at vss)
    if t > $mgb_a
      set mgb_a = $&t
    end
  end
  foreach e abs(v(in_a)-v(xla.inb)) abs(v(in_a)-v(xla.xb)) abs(v(xla.inb)-v(xla.x)) abs(v(xla.x)-v(xla.xb)) abs(v(xla.x)) abs(v(xla.xb)-v(vh_a)) abs(v(xla.xb)-v(out_a)) abs(v(xla.x)-v(outb_a))
    let t = vecmax(($e)*won)
    if t > $mgd_a
      set mgd_a = $&t
    end
  end
  * fpd_lsh: the same pairs of its 17 devices (listed once each)
  foreach e abs(v(in_b)) abs(v(in_b)-v(vddd)) abs(v(xlb.inb)) abs(v(vm_b)-v(xlb.y1)) abs(v(vm_b)-v(xlb.y2)) abs(v(vddd)-v(xlb.x)) abs(v(vddd)-v(xlb.xb)) abs(v(xlb.x)-v(vh_b)) abs(v(xlb.xb)-v(vh_b)) abs(v(vm_b)-v(xlb.mp)) abs(v(vm_b)-v(xlb.mn)) abs(v(xlb.gn))
    let t = vecmax(($e)*won)
    if t > $mgs_b
      set mgs_b = $&t
    end
    let t = vecmax(($e)*wpu)
    if t > $mpgs_b
      set mpgs_b = $&t
    end
  end
  foreach e abs(v(in_b)-v(xlb.inb)) abs(v(in_b)-v(xlb.gn)) abs(v(in_b)-v(xlb.y1)) abs(v(xlb.inb)-v(xlb.y2)) abs(v(vm_b)-v(xlb.z1)) abs(v(vm_b)-v(xlb.z2)) abs(v(vddd)-v(xlb.z1)) abs(v(vddd)-v(xlb.z2)) abs(v(xlb.x)-v(xlb.xb)) abs(v(xlb.x)-v(vh_b)) abs(v(xlb.x)-v(xlb.mp)) abs(v(vm_b)-v(out_b)) abs(v(xlb.gn)-v(xlb.mn))
    let t = vecmax(($e)*won)
    if t > $mgd_b
      set mgd_b = $&t
    end
    let t = vecmax(($e)*wpu)
    if t > $mpgd_b
      set mpgd_b = $&t
    end
  end
  foreach e abs(v(in_b)) abs(v(in_b)-v(vddd)) abs(v(xlb.inb)) abs(v(vm_b)) abs(v(vddd)-v(vh_b)) abs(v(xlb.x)-v(vh_b)) abs(v(xlb.xb)-v(vh_b)) abs(v(vm_b)-v(vh_b)) abs(v(xlb.gn))
    let t = vecmax(($e)*won)
    if t > $mgb_b
      set mgb_b = $&t
    end
    let t = vecmax(($e)*wpu)
    if t > $mpgb_b
      set mpgb_b = $&t
    end
  end
end
echo "pon_v = $pon"
echo "pon_peak_b = $pkb"
echo "max_vgs_a = $mgs_a"
echo "max_vgd_a = $mgd_a"
echo "max_vgb_a = $mgb_a"
echo "max_vgs_b = $mgs_b"
echo "max_vgd_b = $mgd_b"
echo "max_vgb_b = $mgb_b"
echo "pup_vgs_b = $mpgs_b"
echo "pup_vgd_b = $mpgd_b"
echo "pup_vgb_b = $mpgb_b"
* delays in run 2: in rises at 30 us and falls at 30.5 us
let dr = -1
let df = -1
let dbr = -1
let dbf = -1
meas tran dr trig v(in_a) val=$hd rise=1 td=29.9u targ v(out_a) val=$ha rise=1 td=29.9u
meas tran df trig v(in_a) val=$hd fall=1 td=30.2u targ v(out_a) val=$ha fall=1 td=30.2u
meas tran dbf trig v(in_a) val=$hd rise=1 td=29.9u targ v(outb_a) val=$ha fall=1 td=29.9u
meas tran dbr trig v(in_a) val=$hd fall=1 td=30.2u targ v(outb_a) val=$ha rise=1 td=30.2u
let dwa = -1
if dr > 0
  if df > 0
    if dbr > 0
      if dbf > 0
        let dwa = dr
        if df > dwa
          let dwa = df
        end
        if dbr > dwa
          let dwa = dbr
        end
        if dbf > dwa
          let dwa = dbf
        end
        let dwa = dwa*1e9
        echo "delay_ns_a = $&dwa"
      end
    end
  end
end
let er = -1
let ef = -1
meas tran er trig v(in_b) val=$hd rise=1 td=29.9u targ v(out_b) val=$hb rise=1 td=29.9u
meas tran ef trig v(in_b) val=$hd fall=1 td=30.2u targ v(out_b) val=$hb fall=1 td=30.2u
let dwb = -1
if er > 0
  if ef > 0
    let dwb = er
    if ef > dwb
      let dwb = ef
    end
    let dwb = dwb*1e9
    echo "delay_ns_b = $&dwb"
  end
end
if dwa > 0
  if dwb > 0
    let dw = dwa
    if dwb > dw
      let dw = dwb
    end
    echo "delay_ns = $&dw"
  end
end
let tr = -1
let tf = -1
meas tran tr trig v(out_b) val=$lo10 rise=1 td=29.9u targ v(out_b) val=$hi90 rise=1 td=29.9u
meas tran tf trig v(out_b) val=$hi90 fall=1 td=30.2u targ v(out_b) val=$lo10 fall=1 td=30.2u
if tr > 0
  let trn = tr*1e9
  echo "trise_ns_b = $&trn"
end
if tf > 0
  let tfn = tf*1e9
  echo "tfall_ns_b = $&tfn"
end
let wtg = time ge 29.9u
let ovs = vecmax((v(out_b)-v(vh_b))*wtg)*1000
let uns = vecmax(-v(out_b)*wtg)*1000
echo "ovs_mv_b = $&ovs"
echo "uns_mv_b = $&uns"
* currents (the sources deliver negative current)
let ia = 0
let ib = 0
let sa = 0
let sb = 0
let sm = 0
let sbh = 0
let smh = 0
let idd = 0
meas tran sa find i(vdd_a) at=29.5u
meas tran sb find i(vdd_b) at=29.5u
meas tran sm find i(vdd_m) at=29.5u
meas tran sbh find i(vdd_b) at=39.5u
meas tran smh find i(vdd_m) at=39.5u
meas tran ia avg i(vdd_a) from=31u to=32u
meas tran ib avg i(vdd_b) from=31u to=32u
meas tran idd avg i(vdd_d) from=31u to=32u
let istat_a_na = -sa*1e9
let istat_b_na = -sb*1e9
let istat_m_na = -sm*1e9
let istat_bh_na = -sbh*1e9
let istat_mh_na = -smh*1e9
let iavg_a_ua = -ia*1e6
let iavg_b_ua = -ib*1e6
let iavg_d_ua = -idd*1e6
echo "istat_a_na = $&istat_a_na"
echo "istat_b_na = $&istat_b_na"
echo "istat_m_na = $&istat_m_na"
echo "istat_bh_na = $&istat_bh_na"
echo "istat_mh_na = $&istat_mh_na"
echo "iavg_a_ua = $&iavg_a_ua"
echo "iavg_b_ua = $&iavg_b_ua"
echo "iavg_d_ua = $&iavg_d_ua"
.endc
.end
