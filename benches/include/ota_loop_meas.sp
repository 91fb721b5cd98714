* ota_loop_meas: the measurement of an OTA loop network (ota1_loop.sp, ota2_loop.sp), one .control
* block shared by the ota1, ota2 and settle benches so that their figures cannot drift apart.
* The network file defines the instance xloop with the same node and source names in both stages:
* copy a (phi1 connections, OTA xoa) and copy b (phi2 connections, OTA xob), outputs xp/xn (OTA
* side of the Tian sources) and yp/yn (network side), virtual grounds vgp/vgn, the R6 anchors
* LAP/LAN (1 GH, network side of each output to its virtual ground), the Tian sources VZ*/IZ*,
* the common-mode injection sources ICMP*/ICMN* (at the outputs) and ICC* (at cmc), its own
* supply Vdd, ibias Ib and vcm Vcms. Nothing here reads a device by name: every figure comes
* from node voltages and the bench's own sources, so the block runs on an extracted OTA too.
* Switch set by the including deck before this file:
*   ota_full : supply_ua, the offsets and the common-mode loop (AC runs ac3 and ac4).
* Without it (settle) only the differential loop and the swing are measured.
* The block:
*   op at zero swing (level sources 0): out_cm_err_mv (and per phase).
*   ota_full: offset_mv, 1000*(v(xpb) - v(xnb)) at this op. The 1 GH anchors close copy b (phi2)
*     in unity feedback at DC, so its differential output is its input-referred differential
*     offset (within 1/loop gain, < 0.1%): positive when the OTA drives outp above outn with its
*     inputs shorted. offset_phi1_mv the same for copy a (a second, independent OTA under
*     mismatch draws).
*   The differential loop in both phases (Tian's method, AC runs ac1 and ac2: the including deck
*     runs no AC analysis of its own before this block); gain at zero swing, loop UGF and phase
*     margin per phase, gbw_mhz (|A| at 1 MHz in phi2 x 1 MHz), tau_phi2_ns.
*   ota_full: the common-mode loop, from two common-mode current injections and node voltages
*     (design review R26). The loop (outputs, Cc, cmc, sinks, cascodes, outputs) closes inside
*     the cell, so no break at a port cuts it. Run ac3 injects 1 A into each output (port o: both
*     outputs, voltage vo = their mean, current 2 A), run ac4 1 A into cmc (port c); the 2x2
*     impedance matrix of (o, c) is inverted to the admittance Y. The passive coupling of o and c
*     (Cc, Cs, the sinks' Cgd) is reciprocal; the sinks' gm acting through the cascodes is the
*     only path from c to o with no path back, so it is Yoc - Yco, and the return ratio of that
*     path is T = det(Y)/det(Y0) - 1 = -Yco*(Yoc - Yco)/(Yoo*Ycc - Yco^2), Y0 being Y with
*     Yoc = Yco.
*   The swing (design review R9): the DC values of the series Tian sources VZPD and VZND are set
*     to -V/2 in both copies (VZPD lies from the network to outp, VZND from outn to the network),
*     so that, with the anchors closing each output on its virtual ground at DC, the differential
*     output sits at about V (AC unchanged), for V = -0.815, -0.65, -0.325, +0.325, +0.65 and
*     +0.815 V; at each level op, then a one-point AC run at 100 Hz (voltage injection only) reads
*     the loaded open-loop gain of both phases; gain_<level>_db is the smaller of the two
*     (gain_000_db is the zero-swing gain of ac1), swing_<level>_v the differential output that
*     copy b reached. gain_db is the smallest of the five levels from -0.65 to +0.65 V, printed
*     only when each of their ops ran (the plot count grew) and its output common mode (both
*     copies) is within 10 mV of vcm (R6); gain_fs_db, the smaller at full scale, +-(0.8 V plus
*     three sigma of the comparator's offset, 5 mV) = +-0.815 V (R18, R22), under the same
*     condition at those two levels; pm_deg (the smaller of the two phases' zero-swing margins)
*     and cm_pm_deg under the zero-swing condition. Otherwise the figures are missing and the
*     bench fails.
*   Last: the Tian sources' DC values and every AC drive are set back to 0, an op at zero swing, and the
*     instance's supply, ibias and vcm sources are set to 0 V (0 A), so that it lies dead, all at
*     0 V, through a later transient of the including deck (settle). Powered, its capacitor-only nodes stopped the settle transient
*     at ss_cold with "timestep too small"; dead, the transient reads the same settle_ns as
*     without it.
.control
set num_threads=1
save v(xloop.xpa) v(xloop.xna) v(xloop.ypa) v(xloop.yna) v(xloop.vgpa) v(xloop.vgna) i(v.xloop.vzpca) i(v.xloop.vznca) v(xloop.xoa.cmc) v(xloop.xpb) v(xloop.xnb) v(xloop.ypb) v(xloop.ynb) v(xloop.vgpb) v(xloop.vgnb) i(v.xloop.vzpcb) i(v.xloop.vzncb) v(xloop.xob.cmc) v(xloop.vcm) v(xloop.vbn) i(v.xloop.vdd)
set okall = 1
set np = $#plots
op
let nplot = $#plots - $np
if nplot <> 1
  set okall = 0
  echo "zero-swing op did not run: gain_db, pm_deg and cm_pm_deg withheld"
end
let cm_a = 1000*(0.5*(v(xloop.xpa)+v(xloop.xna)) - v(xloop.vcm))
let cm_b = 1000*(0.5*(v(xloop.xpb)+v(xloop.xnb)) - v(xloop.vcm))
let cmerr = cm_a
if abs(cm_b) > abs(cm_a)
  let cmerr = cm_b
end
set cmerrv = "$&cmerr"
echo "out_cm_err_mv = $&cmerr"
echo "cm_phi1_mv = $&cm_a"
echo "cm_phi2_mv = $&cm_b"
if $?ota_full
  let idd = -1e6*i(v.xloop.vdd)
  echo "supply_ua = $&idd"
* offset: copy b (phi2) and copy a (phi1), each in unity feedback through its anchors
  let offb = 1000*(v(xloop.xpb) - v(xloop.xnb))
  let offa = 1000*(v(xloop.xpa) - v(xloop.xna))
  echo "offset_mv = $&offb"
  echo "offset_phi1_mv = $&offa"
end
* run 1: differential voltage injection
alter @v.xloop.vzpda[acmag] = 1
alter @v.xloop.vznda[acmag] = 1
alter @v.xloop.vzpdb[acmag] = 1
alter @v.xloop.vzndb[acmag] = 1
ac dec 40 100 10g
* run 2: differential current injection
alter @v.xloop.vzpda[acmag] = 0
alter @v.xloop.vznda[acmag] = 0
alter @v.xloop.vzpdb[acmag] = 0
alter @v.xloop.vzndb[acmag] = 0
alter @i.xloop.izpda[acmag] = 1
alter @i.xloop.iznda[acmag] = 1
alter @i.xloop.izpdb[acmag] = 1
alter @i.xloop.izndb[acmag] = 1
ac dec 40 100 10g
alter @i.xloop.izpda[acmag] = 0
alter @i.xloop.iznda[acmag] = 0
alter @i.xloop.izpdb[acmag] = 0
alter @i.xloop.izndb[acmag] = 0
if $?ota_full
* run 3: common-mode current into both outputs
  alter @i.xloop.icmpa[acmag] = 1
  alter @i.xloop.icmna[acmag] = 1
  alter @i.xloop.icmpb[acmag] = 1
  alter @i.xloop.icmnb[acmag] = 1
  ac dec 40 100 10g
  alter @i.xloop.icmpa[acmag] = 0
  alter @i.xloop.icmna[acmag] = 0
  alter @i.xloop.icmpb[acmag] = 0
  alter @i.xloop.icmnb[acmag] = 0
* run 4: current into cmc
  alter @i.xloop.icca[acmag] = 1
  alter @i.xloop.iccb[acmag] = 1
  ac dec 40 100 10g
  alter @i.xloop.icca[acmag] = 0
  alter @i.xloop.iccb[acmag] = 0
end
let f = frequency
* Tian, copy a (phi1) and b (phi2)
let tva = -(ac1.v(xloop.xpa)-ac1.v(xloop.xna))/(ac1.v(xloop.ypa)-ac1.v(xloop.yna))
let ixa = -ac2.i(v.xloop.vzpca) + ac2.i(v.xloop.vznca)
let tia = -ixa/(ixa + 2)
let ta = (tva*tia - 1)/(tva + tia + 2)
let tvb = -(ac1.v(xloop.xpb)-ac1.v(xloop.xnb))/(ac1.v(xloop.ypb)-ac1.v(xloop.ynb))
let ixb = -ac2.i(v.xloop.vzpcb) + ac2.i(v.xloop.vzncb)
let tib = -ixb/(ixb + 2)
let tb = (tvb*tib - 1)/(tvb + tib + 2)
let tadb = db(ta)
let tbdb = db(tb)
let taph = 180/pi*cph(ta)
let tbph = 180/pi*cph(tb)
* open-loop gain of the loaded OTA (run 1: output over input, both differential)
let aa = (ac1.v(xloop.xpa)-ac1.v(xloop.xna))/(ac1.v(xloop.vgpa)-ac1.v(xloop.vgna))
let ab = (ac1.v(xloop.xpb)-ac1.v(xloop.xnb))/(ac1.v(xloop.vgpb)-ac1.v(xloop.vgnb))
let aadb = db(aa)
let abdb = db(ab)
if $?ota_full
* common-mode loop, copy a: impedances (port o: 2 A in run 3; port c: 1 A in run 4)
  let zooa = 0.25*(ac3.v(xloop.xpa) + ac3.v(xloop.xna))
  let zcoa = 0.5*ac3.v(xloop.xoa.cmc)
  let zoca = 0.5*(ac4.v(xloop.xpa) + ac4.v(xloop.xna))
  let zcca = ac4.v(xloop.xoa.cmc)
  let dza = zooa*zcca - zoca*zcoa
  let yooa = zcca/dza
  let ycca = zooa/dza
  let yoca = -zoca/dza
  let ycoa = -zcoa/dza
  let tca = -ycoa*(yoca - ycoa)/(yooa*ycca - ycoa*ycoa)
* common-mode loop, copy b: impedances (port o: 2 A in run 3; port c: 1 A in run 4)
  let zoob = 0.25*(ac3.v(xloop.xpb) + ac3.v(xloop.xnb))
  let zcob = 0.5*ac3.v(xloop.xob.cmc)
  let zocb = 0.5*(ac4.v(xloop.xpb) + ac4.v(xloop.xnb))
  let zccb = ac4.v(xloop.xob.cmc)
  let dzb = zoob*zccb - zocb*zcob
  let yoob = zccb/dzb
  let yccb = zoob/dzb
  let yocb = -zocb/dzb
  let ycob = -zcob/dzb
  let tcb = -ycob*(yocb - ycob)/(yoob*yccb - ycob*ycob)
  let tcadb = db(tca)
  let tcbdb = db(tcb)
  let tcaph = 180/pi*cph(tca)
  let tcbph = 180/pi*cph(tcb)
end
meas ac gain_phi1_db find aadb at=100
meas ac gain_phi2_db find abdb at=100
meas ac loop_phi1_db find tadb at=100
meas ac loop_phi2_db find tbdb at=100
meas ac ugf_phi1 when tadb=0 fall=1
meas ac ugf_phi2 when tbdb=0 fall=1
meas ac ph_phi1 find taph when tadb=0 fall=1
meas ac ph_phi2 find tbph when tbdb=0 fall=1
meas ac a1m_phi2 find abdb at=1e6
if $?ota_full
  meas ac cmugf_phi1 when tcadb=0 fall=1
  meas ac cmugf_phi2 when tcbdb=0 fall=1
  meas ac cmph_phi1 find tcaph when tcadb=0 fall=1
  meas ac cmph_phi2 find tcbph when tcbdb=0 fall=1
  meas ac cmdc_phi1 find tcadb at=1e3
  meas ac cmdc_phi2 find tcbdb at=1e3
end
let pm1 = 180 + ph_phi1
let pm2 = 180 + ph_phi2
let pm = pm1
if pm2 < pm1
  let pm = pm2
end
let gain = gain_phi1_db
if gain_phi2_db < gain_phi1_db
  let gain = gain_phi2_db
end
let ugf1 = ugf_phi1/1e6
let ugf2 = ugf_phi2/1e6
let gbw = 10^(a1m_phi2/20)
let tau = 1e9/(2*pi*ugf_phi2)
echo "pm_phi1_deg = $&pm1"
echo "pm_phi2_deg = $&pm2"
if $?ota_full
  let cpm1 = 180 + cmph_phi1
  let cpm2 = 180 + cmph_phi2
  let cpm = cpm1
  if cpm2 < cpm1
    let cpm = cpm2
  end
  let cugf1 = cmugf_phi1/1e6
  let cugf2 = cmugf_phi2/1e6
  echo "cm_pm_phi1_deg = $&cpm1"
  echo "cm_pm_phi2_deg = $&cpm2"
  set cpmv = "$&cpm"
end
echo "loop_ugf_phi1_mhz = $&ugf1"
echo "loop_ugf_phi2_mhz = $&ugf2"
if $?ota_full
  echo "cm_ugf_phi1_mhz = $&cugf1"
  echo "cm_ugf_phi2_mhz = $&cugf2"
end
echo "gbw_mhz = $&gbw"
echo "tau_phi2_ns = $&tau"
echo "gain_000_db = $&gain"
set gminv = "$&gain"
set pmv = "$&pm"
let cmerr2 = $cmerrv
if abs(cmerr2) > 10
  set okall = 0
  echo "output common mode is $cmerrv mV from vcm at zero swing: gain_db, pm_deg and cm_pm_deg withheld (R6)"
end
* ---- the swing (R9): differential output levels, both phases
set swname = ( m815 m650 m325 p325 p650 p815 )
set swhalfn = ( 0.4075 0.325 0.1625 -0.1625 -0.325 -0.4075 )
set swfull = ( 1 0 0 0 0 1 )
set okfs = 1
set gfsv = 1e6
alter @v.xloop.vzpda[acmag] = 1
alter @v.xloop.vznda[acmag] = 1
alter @v.xloop.vzpdb[acmag] = 1
alter @v.xloop.vzndb[acmag] = 1
set kv = 0
foreach nm $swname
* next level: its half-value from the list (variables, not vectors: each op starts a new plot); swhalfn holds -V/2
  let kn = $kv + 1
  set kv = "$&kn"
  set hvn = $swhalfn[$kv]
  set isfs = $swfull[$kv]
  alter @v.xloop.vzpda[dc] = $hvn
  alter @v.xloop.vznda[dc] = $hvn
  alter @v.xloop.vzpdb[dc] = $hvn
  alter @v.xloop.vzndb[dc] = $hvn
  set np = $#plots
  op
  let nplot = $#plots - $np
  if nplot <> 1
    if $isfs = 1
      set okfs = 0
      echo "op at level $nm did not run: gain_fs_db withheld"
    else
      set okall = 0
      echo "op at level $nm did not run: gain_db withheld"
    end
  end
  let lcma = 1000*(0.5*(v(xloop.xpa)+v(xloop.xna)) - v(xloop.vcm))
  let lcmb = 1000*(0.5*(v(xloop.xpb)+v(xloop.xnb)) - v(xloop.vcm))
  let lsw = v(xloop.xpb) - v(xloop.xnb)
  echo "swing_{$nm}_v = $&lsw"
  let lcmw = abs(lcma)
  if abs(lcmb) > lcmw
    let lcmw = abs(lcmb)
  end
  set lbad = 0
  if lcmw > 10
    set lbad = 1
    echo "output common mode is $&lcmw mV from vcm at level $nm (R6)"
  end
  set np = $#plots
  ac lin 1 100 100
  let nplot = $#plots - $np
  if nplot <> 1
    set lbad = 1
    echo "AC at level $nm did not run"
  end
  if $lbad = 1
    if $isfs = 1
      set okfs = 0
      echo "gain_fs_db withheld"
    else
      set okall = 0
      echo "gain_db withheld"
    end
  end
  let la = db((v(xloop.xpa)-v(xloop.xna))/(v(xloop.vgpa)-v(xloop.vgna)))
  let lb = db((v(xloop.xpb)-v(xloop.xnb))/(v(xloop.vgpb)-v(xloop.vgnb)))
  let lg = la
  if lb < la
    let lg = lb
  end
  echo "gain_{$nm}_db = $&lg"
  if $isfs = 1
    let gfsl = $gfsv
    if lg < gfsl
      set gfsv = "$&lg"
    end
  else
    let gminl = $gminv
    if lg < gminl
      set gminv = "$&lg"
    end
  end
end
if $okfs = 1
  echo "gain_fs_db = $gfsv"
end
if $okall = 1
  echo "gain_db = $gminv"
  echo "pm_deg = $pmv"
  if $?ota_full
    echo "cm_pm_deg = $cpmv"
  end
end
* back to zero swing, no AC drive, and one more op there: the including deck's next analysis
* starts from this solution, as it did before the swing levels were added (started from the
* +0.65 V level's solution, the settle transient at ss_cold stopped with "timestep too small"
* at 3 T even with the instance dead)
alter @v.xloop.vzpda[dc] = 0
alter @v.xloop.vznda[dc] = 0
alter @v.xloop.vzpdb[dc] = 0
alter @v.xloop.vzndb[dc] = 0
alter @v.xloop.vzpda[acmag] = 0
alter @v.xloop.vznda[acmag] = 0
alter @v.xloop.vzpdb[acmag] = 0
alter @v.xloop.vzndb[acmag] = 0
op
* park the instance for the including deck's later analyses: all sources off
alter @v.xloop.vdd[dc] = 0
alter @i.xloop.ib[dc] = 0
alter @v.xloop.vcms[dc] = 0
.endc
