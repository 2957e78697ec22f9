* fpd_sc: the switched-capacitor difference/sum stage of FOYPD (hand-written SPICE).
* The charge-domain network fpd_scnet around the folded-cascode OTA fpd_ota, whose non-inverting
* input is the mid-rail reference vref and whose inverting input is the summing node inn.
*   difference phase: V_d = vref + (C_A/C_f1) ((ra - sa) - (rb - sb)),      C_A/C_f1 = 2
*   sum phase:        V_s = vref + (C_A/(C_f1 + C_f2)) ((ra - sa) + (rb - sb)), ratio 1
* Controls are true and complement at vdd levels (from the level shifters); the row table of the
* architecture's section 3 sets their timing. Biases vbn, vbnc, vbp, vbpc follow the bias convention.
.subckt fpd_sc ra sa rb sb vref vout prst prstb par parb pas pasb pbr pbrb pbs pbsb pcf2 pcf2b
+ colsel colselb vbn vbnc vbp vbpc vdd vss
* the capacitor network, its switches and the column-select gate
xnet ra sa rb sb inn out vout prst prstb par parb pas pasb pbr pbrb pbs pbsb pcf2 pcf2b
+ colsel colselb vref vdd vss fpd_scnet
* the OTA: inp = vref, inn = summing node, 45 uA (two 20 uA folding sources and 5 uA for the input cascodes' gate)
xota vref inn out vbn vbnc vbp vbpc vdd vss fpd_ota
.ends fpd_sc
