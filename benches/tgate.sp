jormash tgate bench: the switch alone, on-resistance over the signal range
* -------------------------------------------------------------------------
* tgate.sp: switch on-resistance over the signal range
* -------------------------------------------------------------------------
* R_on = 10 mV / current, both ends swept together over 0.4..1.2 V (vcm +- Vref/2).
* Gates driven through 1 kohm (no gate current flows at DC).
Vdd vdda 0 {vdd}
Vss vssa 0 0
Ren en vdda 1k
Renb enb vssa 1k
Vcm a 0 0.8
Vt b a 0.01
Xdut b a en enb vdda vssa tgate
.control
set num_threads=1
dc vcm 0.4 1.2 0.01
let r = 0.01/abs(i(vt))/1000
meas dc ron_mid_kohm find r at=0.8
meas dc ron_worst_kohm max r
.endc
.end
