* fpd_top: the FOYPD column-pair readout: core (pixel pair and CDS columns), SC stage, bias and
* the 14 level shifters that take the sequencer's 1.2 V controls to vdd (vrg for rst and tx).
* Hand-written.
* Ports: pd_a pd_b      photodiode nodes (bench model)
*        col_a col_b    column buses (the bench adds the rest of the 512-row column)
*        vtest          tester pin
*        vref           mid-rail reference (bench, decoupled)
*        vout           SC output line (the bench loads it with the next stage)
*        c_*            1.2 V controls from the sequencer's buffers
*        vdd vddd vrd vrg vss   supplies: 2.7-3.6 V, 1.2 V logic, 2.0 V reset drain, 3.6 V row gates
.subckt fpd_top pd_a pd_b col_a col_b vtest vref vout c_rst c_tx c_sel c_shr c_shs c_tsta c_tstb
+ c_prst c_par c_pas c_pbr c_pbs c_pcf2 c_colsel vdd vddd vrd vrg vss
* row gates swing to vrg (hard reset, full transfer); every other control to vdd
* rst and tx: fpd_lsh, the cascoded row driver on vrg with its cascode rail vmid = vrd, so that no
* oxide sees more than about 2.3 V with all supplies up (design review DR-11); no complement output
xls_rst c_rst rst vddd vrg vrd vss fpd_lsh
xls_tx c_tx tx vddd vrg vrd vss fpd_lsh
xls_sel c_sel sel selb vddd vdd vss fpd_ls
xls_shr c_shr shr shrb vddd vdd vss fpd_ls
xls_shs c_shs shs shsb vddd vdd vss fpd_ls
xls_tsta c_tsta tsta tstab vddd vdd vss fpd_ls
xls_tstb c_tstb tstb tstbb vddd vdd vss fpd_ls
xls_prst c_prst prst prstb vddd vdd vss fpd_ls
xls_par c_par par parb vddd vdd vss fpd_ls
xls_pas c_pas pas pasb vddd vdd vss fpd_ls
xls_pbr c_pbr pbr pbrb vddd vdd vss fpd_ls
xls_pbs c_pbs pbs pbsb vddd vdd vss fpd_ls
xls_pcf2 c_pcf2 pcf2 pcf2b vddd vdd vss fpd_ls
xls_colsel c_colsel colsel colselb vddd vdd vss fpd_ls
* estimated wire loads of the row lines across the pixel pair and of the sample lines along both
* columns (about 100 um of Metal2 each)
xw_rst rst vss cparasitic C=15f
xw_tx tx vss cparasitic C=15f
xw_sel sel vss cparasitic C=15f
xw_shr shr vss cparasitic C=15f
xw_shrb shrb vss cparasitic C=15f
xw_shs shs vss cparasitic C=15f
xw_shsb shsb vss cparasitic C=15f
xcore pd_a pd_b col_a col_b vtest ra sa rb sb rst tx sel shr shrb shs shsb
+ tsta tstab tstb tstbb vbsnk vbsf vdd vrd vss fpd_core
xsc ra sa rb sb vref vout prst prstb par parb pas pasb pbr pbrb pbs pbsb pcf2 pcf2b colsel colselb
+ vbn vbnc vbp vbpc vdd vss fpd_sc
xbias vdd vss vbsnk vbsf vbn vbnc vbp vbpc fpd_bias
.ends fpd_top
