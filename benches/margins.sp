jormash margins bench: OTA and bias saturation margins, schematic
* -------------------------------------------------------------------------
* margins.sp: OTA and bias device margins, schematic only
* -------------------------------------------------------------------------
* The stage-one OTA loop network (include/ota1_loop.sp: both OTA copies, phi1 and phi2
* connections, and the bias block) at its zero-swing op. Device margins are read by name
* (@m...[vds], [vdsat]), which only the schematic has: this deck runs in signoff/margins.toml,
* which gives no cell a layout; the benches of signoff/jormash.toml read none.
* Devices: every amplifying device of both OTA copies (input pair, tail, top sources, cascodes,
* sinks) and every device of the bias block, as instance path under xloop . model instance. The
* SC CMFB's switches are left out: they carry no DC current and sit in triode by design.
* Figures:
*   sat_margin_mv: the smallest Vds - Vdsat (PMOS |Vds| - |Vdsat|) at zero swing, with an echo
*     line naming its device (design review R10); withheld if any device cannot be read, or if
*     the op did not run.
*   out_cm_err_mv: the larger output common-mode error of the two copies at that op (R6).
.control
set num_threads=1
set ota_sat_nmos = ( xoa.xm1a.msky130_fd_pr__nfet_01v8_lvt xoa.xm1b.msky130_fd_pr__nfet_01v8_lvt xoa.xm1c.msky130_fd_pr__nfet_01v8_lvt xoa.xm1d.msky130_fd_pr__nfet_01v8_lvt xoa.xm2a.msky130_fd_pr__nfet_01v8_lvt xoa.xm2b.msky130_fd_pr__nfet_01v8_lvt xoa.xm2c.msky130_fd_pr__nfet_01v8_lvt xoa.xm2d.msky130_fd_pr__nfet_01v8_lvt xoa.xmt1.msky130_fd_pr__nfet_01v8 xoa.xmt2.msky130_fd_pr__nfet_01v8 xoa.xmt3.msky130_fd_pr__nfet_01v8 xoa.xmt4.msky130_fd_pr__nfet_01v8 xoa.xmcnn.msky130_fd_pr__nfet_01v8 xoa.xmcnp.msky130_fd_pr__nfet_01v8 xoa.xmsn1.msky130_fd_pr__nfet_01v8 xoa.xmsn2.msky130_fd_pr__nfet_01v8 xoa.xmsp1.msky130_fd_pr__nfet_01v8 xoa.xmsp2.msky130_fd_pr__nfet_01v8 xob.xm1a.msky130_fd_pr__nfet_01v8_lvt xob.xm1b.msky130_fd_pr__nfet_01v8_lvt xob.xm1c.msky130_fd_pr__nfet_01v8_lvt xob.xm1d.msky130_fd_pr__nfet_01v8_lvt xob.xm2a.msky130_fd_pr__nfet_01v8_lvt xob.xm2b.msky130_fd_pr__nfet_01v8_lvt xob.xm2c.msky130_fd_pr__nfet_01v8_lvt xob.xm2d.msky130_fd_pr__nfet_01v8_lvt xob.xmt1.msky130_fd_pr__nfet_01v8 xob.xmt2.msky130_fd_pr__nfet_01v8 xob.xmt3.msky130_fd_pr__nfet_01v8 xob.xmt4.msky130_fd_pr__nfet_01v8 xob.xmcnn.msky130_fd_pr__nfet_01v8 xob.xmcnp.msky130_fd_pr__nfet_01v8 xob.xmsn1.msky130_fd_pr__nfet_01v8 xob.xmsn2.msky130_fd_pr__nfet_01v8 xob.xmsp1.msky130_fd_pr__nfet_01v8 xob.xmsp2.msky130_fd_pr__nfet_01v8 xbias.xmnr.msky130_fd_pr__nfet_01v8 xbias.xmn1.msky130_fd_pr__nfet_01v8 xbias.xmn2.msky130_fd_pr__nfet_01v8 xbias.xmnd.msky130_fd_pr__nfet_01v8 xbias.xmnc4.msky130_fd_pr__nfet_01v8 xbias.xmn4.msky130_fd_pr__nfet_01v8 )
set ota_sat_pmos = ( xoa.xmpa1.msky130_fd_pr__pfet_01v8 xoa.xmpa2.msky130_fd_pr__pfet_01v8 xoa.xmpa3.msky130_fd_pr__pfet_01v8 xoa.xmpa4.msky130_fd_pr__pfet_01v8 xoa.xmpb1.msky130_fd_pr__pfet_01v8 xoa.xmpb2.msky130_fd_pr__pfet_01v8 xoa.xmpb3.msky130_fd_pr__pfet_01v8 xoa.xmpb4.msky130_fd_pr__pfet_01v8 xoa.xmcpn.msky130_fd_pr__pfet_01v8_lvt xoa.xmcpp.msky130_fd_pr__pfet_01v8_lvt xob.xmpa1.msky130_fd_pr__pfet_01v8 xob.xmpa2.msky130_fd_pr__pfet_01v8 xob.xmpa3.msky130_fd_pr__pfet_01v8 xob.xmpa4.msky130_fd_pr__pfet_01v8 xob.xmpb1.msky130_fd_pr__pfet_01v8 xob.xmpb2.msky130_fd_pr__pfet_01v8 xob.xmpb3.msky130_fd_pr__pfet_01v8 xob.xmpb4.msky130_fd_pr__pfet_01v8 xob.xmcpn.msky130_fd_pr__pfet_01v8_lvt xob.xmcpp.msky130_fd_pr__pfet_01v8_lvt xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt xbias.xmpc0.msky130_fd_pr__pfet_01v8_lvt xbias.xmpc3.msky130_fd_pr__pfet_01v8_lvt xbias.xmpc4.msky130_fd_pr__pfet_01v8_lvt xbias.xmp0.msky130_fd_pr__pfet_01v8 xbias.xmp3.msky130_fd_pr__pfet_01v8 xbias.xmp4.msky130_fd_pr__pfet_01v8 )
set np = $#plots
op
let nplot = $#plots - $np
set satok = 1
if nplot <> 1
  set satok = 0
  echo "zero-swing op did not run"
end
* output common mode at this op
let cm_a = 1000*(0.5*(v(xloop.xpa)+v(xloop.xna)) - v(xloop.vcm))
let cm_b = 1000*(0.5*(v(xloop.xpb)+v(xloop.xnb)) - v(xloop.vcm))
let cmerr = cm_a
if abs(cm_b) > abs(cm_a)
  let cmerr = cm_b
end
echo "out_cm_err_mv = $&cmerr"
* saturation margin: NMOS then PMOS
set satn = ( $ota_sat_nmos )
set satp = ( $ota_sat_pmos )
let satmin = 1e6
set satdev = "none"
foreach dv $satn
  let vds = -999
  let vdsat = 999
  let vds = @m.xloop.{$dv}[vds]
  let vdsat = @m.xloop.{$dv}[vdsat]
  if vds = -999
    set satok = 0
    echo "cannot read $dv"
  end
  let mg = 1000*(vds - vdsat)
  if mg < satmin
    let satmin = mg
    set satdev = "$dv"
  end
end
foreach dv $satp
  let vds = -999
  let vdsat = 999
  let vds = @m.xloop.{$dv}[vds]
  let vdsat = @m.xloop.{$dv}[vdsat]
  if vds = -999
    set satok = 0
    echo "cannot read $dv"
  end
  let mg = 1000*(abs(vds) - abs(vdsat))
  if mg < satmin
    let satmin = mg
    set satdev = "$dv"
  end
end
if $satok = 1
  echo "sat_margin_mv = $&satmin"
  echo "smallest saturation margin at zero swing: xloop.$satdev"
else
  echo "a device could not be read: sat_margin_mv withheld"
end
.endc
.include include/ota1_loop.sp
.end
