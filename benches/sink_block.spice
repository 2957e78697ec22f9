fpd_sink block bench: the sink's current against its bus voltage, biased by fpd_bias
* Design-time bench (not in CI). The column sink on vbsnk from the IP's own reference; the bus is
* swept from 1.0 V down to 0.2 V. Prints the current at 0.9 V (the bus reset level), the bus
* voltage at which the current has fallen 1% below it (the sink leaves saturation), vbsnk and the
* sink's overdrive vbsnk - Vth (Vth from the device's own operating point).
.include $ROOT/build/netlist/live/fpd_bias.spice
vdd vdd0 0 {vdd}
rdd vdd0 vdd 1
xbias vdd 0 vbsnk vbsf vbn vbnc vbp vbpc fpd_bias
ven en 0 {vdd}
venb enb 0 0
vcol col 0 0.9
xsnk col vbsnk en enb 0 fpd_sink
.control
set num_threads=1
op
let vb = v(vbsnk)
let vth = @n.xsnk.xm_snk.nsg13_hv_nmos[vth]
let vov = vb - vth
echo "vbsnk_v = $&vb"
echo "vth_v = $&vth"
echo "vov_v = $&vov"
dc vcol 1.0 0.2 -0.005
let i = -i(vcol)
let i09 = i[20]
let ith = 0.99*i09
meas dc vsat when i=ith fall=1
let i09ua = i09*1e6
echo "i_ua = $&i09ua"
echo "vsat_v = $&vsat"
.endc
.end
