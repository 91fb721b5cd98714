jormash block bench: tgate and tgate_trim on-resistance and trim-switch leakage
* -------------------------------------------------------------------------
* tgate.sp: switch on-resistance and trim-switch leakage
* -------------------------------------------------------------------------
* R_on = 10 mV / current, the pair's common level swept 0.4..1.2 V (the signal range
* vcm +- Vref/2); ron at 0.8 V (mid-supply, the weak point at ss_cold) and the worst
* over the sweep. Leakage: tgate_trim off with 0.8 V across (1.2 V to 0.4 V).
* Gates driven through 1 kohm (no gate current flows at DC).
Vdd vdda 0 {vdd}
Vss vssa 0 0
Ren en vdda 1k
Renb enb vssa 1k
Roff offen vssa 1k
Roffb offenb vdda 1k
Vcm a 0 0.8
Vt1 b1 a 0.01
Vt2 b2 a 0.01
X1 b1 a en enb vdda vssa tgate
X2 b2 a en enb vdda vssa tgate_trim
Vhi ha 0 1.2
Vlo3 la3 0 0.4
Vlo4 la4 0 0.4
X3 ha la3 offen offenb vdda vssa tgate_trim
X4 ha la4 offen offenb vdda vssa tgate
.control
set num_threads=1
op
let leak_trim_na = abs(i(vlo3)) * 1e9
let leak_tgate_na = abs(i(vlo4)) * 1e9
echo "tgate_trim_leak_na = $&leak_trim_na"
echo "tgate_leak_na = $&leak_tgate_na"
dc vcm 0.4 1.2 0.01
let r1 = 0.01/abs(i(vt1))/1000
let r2 = 0.01/abs(i(vt2))/1000
meas dc tgate_ron_kohm find r1 at=0.8
meas dc tgate_trim_ron_kohm find r2 at=0.8
meas dc tgate_ron_worst_kohm max r1
meas dc tgate_trim_ron_worst_kohm max r2
.endc
.end
