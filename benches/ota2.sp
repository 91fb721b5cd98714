* ota2: stage-two OTA loop gain and phase margin in both phases
* AC loop analysis of the stage-two OTA loaded by its integrator (real kit MIM caps), in both phases:
* the network and its measurement are in the shared include (below), which the settle bench also
* runs at its own corner (design review R5); its header gives the method (Tian's method for the
* differential loop, the sinks' return ratio for the common-mode loop, R6's 1 GH anchors).
* The deck sets ota2_full: beside the differential figures, supply_ua and the common-mode loop
* (cm_pm_deg), which reads the sinks' gm by device name and so needs the schematic ota.
* The deck prints gain_db, pm_deg, cm_pm_deg only when the op output common mode is within 10 mV
* of vcm (design review R6); otherwise those figures are missing and the bench fails.
.control
set num_threads=1
set ota2_full
.endc
.include include/ota2_loop.sp
.end
