* ota1: stage-one OTA loop gain over the swing, phase margins and offset
* AC loop analysis of the stage-one OTA loaded by its integrator (real kit MIM caps), in both
* phases: the network is in include/ota1_loop.sp, the measurement in the shared block
* include/ota_loop_meas.sp (the ota2 and settle benches run the same block), whose header gives
* the method (Tian's method for the differential loop, two common-mode injections for the
* common-mode loop, R6's 1 GH anchors, R9's swing levels). No device is read by name, so the
* deck runs on an extracted OTA as on the schematic; the devices' saturation margins are the
* margins bench's (signoff/margins.toml).
* The deck sets ota_full (supply_ua, the offsets and the common-mode loop).
* Figures (besides the phase margins and loop figures):
*   gain_db: the smallest loaded DC gain over the differential output levels -0.65, -0.325, 0,
*     +0.325 and +0.65 V (gain_m650_db ... gain_p650_db, each the smaller of the two phases; rows
*     ota1_gain), printed only when every level's op ran with the output common mode within
*     10 mV of vcm (R6); pm_deg and cm_pm_deg only under that condition at zero swing.
*   gain_fs_db: the smaller at the full-scale levels -0.815 and +0.815 V (gain_m815_db,
*     gain_p815_db; rows ota1_gain_fs, design review R18 and R22), under the same condition.
*   offset_mv: copy b's input-referred differential offset (phi2 copy in unity feedback through
*     its DC anchors), offset_phi1_mv copy a's; nonzero only under mismatch draws (R8).
.control
set num_threads=1
set ota_full
.endc
.include include/ota1_loop.sp
.include include/ota_loop_meas.sp
.end
