* ota1: stage-one OTA loop gain over the swing, phase margins, saturation margins and offset
* AC loop analysis of the stage-one OTA loaded by its integrator (real kit MIM caps), in both
* phases: the network is in include/ota1_loop.sp, the measurement in the shared block
* include/ota_loop_meas.sp (the ota2 and settle benches run the same block), whose header gives
* the method (Tian's method for the differential loop, the sinks' return ratio for the
* common-mode loop, R6's 1 GH anchors, R9's swing levels).
* The deck sets ota_full (supply_ua and the common-mode loop) and ota_sat, with the lists of the
* devices whose saturation margin is read (instance path under xloop . model instance):
* every amplifying device of both OTA copies (input pair, tail, top sources, cascodes, sinks)
* and every device of the bias block. The SC CMFB's switches are left out: they carry no DC
* current and sit in triode by design.
* Figures (besides the phase margins and loop figures):
*   gain_db: the smallest loaded DC gain over the differential output levels -0.65, -0.325, 0,
*     +0.325 and +0.65 V (gain_m650_db ... gain_p650_db, each the smaller of the two phases; rows
*     ota1_gain), printed only when every level's op ran with the output common mode within
*     10 mV of vcm (R6); pm_deg and cm_pm_deg only under that condition at zero swing.
*   gain_fs_db: the smaller at the full-scale levels -0.8 and +0.8 V (gain_m800_db,
*     gain_p800_db; rows ota1_gain_fs, design review R18), under the same condition.
*   sat_margin_mv: the smallest Vds - Vdsat (PMOS |Vds| - |Vdsat|) at zero swing, with an echo
*     line naming its device (design review R10).
*   offset_mv: copy b's input-referred differential offset (phi2 copy in unity feedback through
*     its DC anchors), offset_phi1_mv copy a's; nonzero only under mismatch draws (R8).
.control
set num_threads=1
set ota_full
set ota_sat
set ota_sat_nmos = ( xoa.xm1a.msky130_fd_pr__nfet_01v8_lvt xoa.xm1b.msky130_fd_pr__nfet_01v8_lvt xoa.xm1c.msky130_fd_pr__nfet_01v8_lvt xoa.xm1d.msky130_fd_pr__nfet_01v8_lvt xoa.xm2a.msky130_fd_pr__nfet_01v8_lvt xoa.xm2b.msky130_fd_pr__nfet_01v8_lvt xoa.xm2c.msky130_fd_pr__nfet_01v8_lvt xoa.xm2d.msky130_fd_pr__nfet_01v8_lvt xoa.xmt1.msky130_fd_pr__nfet_01v8 xoa.xmt2.msky130_fd_pr__nfet_01v8 xoa.xmt3.msky130_fd_pr__nfet_01v8 xoa.xmt4.msky130_fd_pr__nfet_01v8 xoa.xmcnn.msky130_fd_pr__nfet_01v8 xoa.xmcnp.msky130_fd_pr__nfet_01v8 xoa.xmsn1.msky130_fd_pr__nfet_01v8 xoa.xmsn2.msky130_fd_pr__nfet_01v8 xoa.xmsp1.msky130_fd_pr__nfet_01v8 xoa.xmsp2.msky130_fd_pr__nfet_01v8 xob.xm1a.msky130_fd_pr__nfet_01v8_lvt xob.xm1b.msky130_fd_pr__nfet_01v8_lvt xob.xm1c.msky130_fd_pr__nfet_01v8_lvt xob.xm1d.msky130_fd_pr__nfet_01v8_lvt xob.xm2a.msky130_fd_pr__nfet_01v8_lvt xob.xm2b.msky130_fd_pr__nfet_01v8_lvt xob.xm2c.msky130_fd_pr__nfet_01v8_lvt xob.xm2d.msky130_fd_pr__nfet_01v8_lvt xob.xmt1.msky130_fd_pr__nfet_01v8 xob.xmt2.msky130_fd_pr__nfet_01v8 xob.xmt3.msky130_fd_pr__nfet_01v8 xob.xmt4.msky130_fd_pr__nfet_01v8 xob.xmcnn.msky130_fd_pr__nfet_01v8 xob.xmcnp.msky130_fd_pr__nfet_01v8 xob.xmsn1.msky130_fd_pr__nfet_01v8 xob.xmsn2.msky130_fd_pr__nfet_01v8 xob.xmsp1.msky130_fd_pr__nfet_01v8 xob.xmsp2.msky130_fd_pr__nfet_01v8 xbias.xmnr.msky130_fd_pr__nfet_01v8 xbias.xmn1.msky130_fd_pr__nfet_01v8 xbias.xmn2.msky130_fd_pr__nfet_01v8 xbias.xmnd.msky130_fd_pr__nfet_01v8 xbias.xmnc4.msky130_fd_pr__nfet_01v8 xbias.xmn4.msky130_fd_pr__nfet_01v8 )
set ota_sat_pmos = ( xoa.xmpa1.msky130_fd_pr__pfet_01v8 xoa.xmpa2.msky130_fd_pr__pfet_01v8 xoa.xmpa3.msky130_fd_pr__pfet_01v8 xoa.xmpa4.msky130_fd_pr__pfet_01v8 xoa.xmpb1.msky130_fd_pr__pfet_01v8 xoa.xmpb2.msky130_fd_pr__pfet_01v8 xoa.xmpb3.msky130_fd_pr__pfet_01v8 xoa.xmpb4.msky130_fd_pr__pfet_01v8 xoa.xmcpn.msky130_fd_pr__pfet_01v8_lvt xoa.xmcpp.msky130_fd_pr__pfet_01v8_lvt xob.xmpa1.msky130_fd_pr__pfet_01v8 xob.xmpa2.msky130_fd_pr__pfet_01v8 xob.xmpa3.msky130_fd_pr__pfet_01v8 xob.xmpa4.msky130_fd_pr__pfet_01v8 xob.xmpb1.msky130_fd_pr__pfet_01v8 xob.xmpb2.msky130_fd_pr__pfet_01v8 xob.xmpb3.msky130_fd_pr__pfet_01v8 xob.xmpb4.msky130_fd_pr__pfet_01v8 xob.xmcpn.msky130_fd_pr__pfet_01v8_lvt xob.xmcpp.msky130_fd_pr__pfet_01v8_lvt xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt xbias.xmpc0.msky130_fd_pr__pfet_01v8_lvt xbias.xmpc3.msky130_fd_pr__pfet_01v8_lvt xbias.xmpc4.msky130_fd_pr__pfet_01v8_lvt xbias.xmp0.msky130_fd_pr__pfet_01v8 xbias.xmp3.msky130_fd_pr__pfet_01v8 xbias.xmp4.msky130_fd_pr__pfet_01v8 )
.endc
.include include/ota1_loop.sp
.end
