jormash ota: the drawn OTA's loaded gain over the swing and phase margins
* ---------------------------------------------------------------------------
* ota.sp: the drawn OTA's loaded gain over the swing and phase margins
* ---------------------------------------------------------------------------
* The ota1 bench's network and measurement block (include/ota1_loop.sp, include/ota_loop_meas.sp)
* on the OTA alone: its configuration holds no other cell, so the bias block comes from its
* schematic here. Without ota_full the block measures the differential loop and the swing only
* (gain_db, pm_deg, the loop figures); no device is read by name.
.control
set num_threads=1
.endc
.include ../cells/bias.spice
.include include/ota1_loop.sp
.include include/ota_loop_meas.sp
.end
