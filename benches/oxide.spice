FOYPD oxide bench: the chain with an overexposed pixel, every node saved for tools/oxide.py
* The chain bench's conditions (benches/inc/env.spice, the sequencer in the loop) over five rows,
* run at ff_hot by `make oxide` (design-review findings DR-11 and FC-5). Frames (I_A, I_B), set at
* the previous row's photodiode reset (tick 73): (250, 100) pA, then (3 nA, 100 pA): pixel A
* overexposed, its photodiode driven below ground until its junctions clamp it, then (175, 175) pA,
* which shows the recovery. The run writes every node voltage to oxide.raw in its folder;
* tools/oxide.py maps every MOS device of the deck to its nets and prints its largest |VGS|, |VGD|
* and |VGB| over the run. The core as configured in signoff/foypd.toml (drawn, extracted), the rest schematic.
* Figures:
*   pd_a_min_v     lowest photodiode voltage of pixel A (the overexposed frame)
*   txa_vgs_max_v  largest tx - pd_a: the gate of A's transfer device over its photodiode side
*   txa_over_ns    time that tx - pd_a spends above 3.3 V over the whole run, ns
*   rst_max_v, tx_max_v  highest level of the rst and tx row lines (no overshoot: at most vrg)
*   rst_min_v, tx_min_v  lowest level of the rst and tx row lines (no undershoot below about 0)
.include $ROOT/benches/inc/env.spice
.param t0 = 21.051u trow = 20u tk = 100n
ipa pd_a 0 pwl(0 250p {t0+trow+73*tk} 250p {t0+trow+73*tk+1n} 3n
+ {t0+2*trow+73*tk} 3n {t0+2*trow+73*tk+1n} 175p)
ipb pd_b 0 pwl(0 100p {t0+trow+73*tk} 100p {t0+trow+73*tk+1n} 100p
+ {t0+2*trow+73*tk} 100p {t0+2*trow+73*tk+1n} 175p)
vtsrc vt0 0 0
xdrv vddd 0 c_rst c_tx c_sel c_shr c_shs c_tsta c_tstb c_prst c_par c_pas c_pbr c_pbs c_pcf2
+ c_colsel vld_d vld_s fpd_drive
.control
set num_threads=1
set xtrtol=7
* every node voltage (no save line), in ngspice's binary raw format
tran 20n 101u
write oxide.raw
let pmin = vecmin(v(pd_a))
echo "pd_a_min_v = $&pmin"
let vgtx = v(xdut.tx) - v(pd_a)
let vmx = vecmax(vgtx)
echo "txa_vgs_max_v = $&vmx"
let ovr = vgtx gt 3.3
let ovt = -1
meas tran ovt integ ovr from=0 to=101u
let ovn = ovt*1e9
echo "txa_over_ns = $&ovn"
let rmx = vecmax(v(xdut.rst))
let tmx = vecmax(v(xdut.tx))
let rmn = vecmin(v(xdut.rst))
let tmn = vecmin(v(xdut.tx))
echo "rst_max_v = $&rmx"
echo "tx_max_v = $&tmx"
echo "rst_min_v = $&rmn"
echo "tx_min_v = $&tmn"
.endc
.end
