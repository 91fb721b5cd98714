* ota2: stage-two OTA loop gain over the swing and phase margins in both phases
* AC loop analysis of the stage-two OTA loaded by its integrator (real kit MIM caps), in both phases:
* the network is in the shared include ota2_loop.sp, which the settle bench also runs at its own
* corner (design review R5); the measurement is the shared block ota_loop_meas.sp, whose header
* gives the method (Tian's method for the differential loop, two common-mode injections for the
* common-mode loop, R6's 1 GH anchors, R9's swing levels).
* The deck sets ota_full: beside the differential figures, supply_ua and the common-mode loop
* (cm_pm_deg). No device is read by name, so the deck runs on an extracted OTA as on the schematic.
* gain_db is the smallest loaded DC gain over the differential output levels -0.65, -0.325, 0,
* +0.325 and +0.65 V (gain_m650_db ... gain_p650_db, each the smaller of the two phases); it is
* printed only when every level's op ran with the output common mode within 10 mV of vcm, and
* pm_deg and cm_pm_deg only under that condition at zero swing (design review R6); otherwise
* those figures are missing and the bench fails. gain_fs_db is the smaller at the full-scale
* levels -0.815 and +0.815 V (gain_m815_db, gain_p815_db; design review R18 and R22), under the
* same condition.
.control
set num_threads=1
set ota_full
.endc
.include include/ota2_loop.sp
.include include/ota_loop_meas.sp
.end
