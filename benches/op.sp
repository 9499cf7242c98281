* ----------------------------------------------------------------------------
* op.sp  Radsil headroom of every current source
* ----------------------------------------------------------------------------
.include ../netlist/radsil.spice
.include fixture.spice
.option gmin=1e-18 num_threads=1

xdut   elp eln outp outn vocm en vdd 0  radsil
vdd    vdd   0  {vdd}
venx   enx   0  {vdd}
vsrcp  srcp  0  1.0
vsrcn  srcn  0  0.8

.control
set num_threads=1
op

* |VDS| - |VDSAT| of each current source and cascode, in mV. Diodes and
* switches are left out, and so is the ramp source of the pseudo-resistors,
* which rests on the supply once the ramp is over.
let margin_min_mv = 1e6
set ota = ( xota.xmtail.msky130_fd_pr__pfet_01v8_lvt xota.xmsinkp1.msky130_fd_pr__nfet_01v8 xota.xmsinkn1.msky130_fd_pr__nfet_01v8 xota.xmncascp.msky130_fd_pr__nfet_01v8 xota.xmncascn.msky130_fd_pr__nfet_01v8 xota.xmpcascp.msky130_fd_pr__pfet_01v8_lvt xota.xmpcascn.msky130_fd_pr__pfet_01v8_lvt xota.xmtopp.msky130_fd_pr__pfet_01v8_lvt xota.xmtopn.msky130_fd_pr__pfet_01v8_lvt xota.xmcmcp.msky130_fd_pr__pfet_01v8_lvt xota.xmcmcn.msky130_fd_pr__pfet_01v8_lvt xota.xmfeedsink.msky130_fd_pr__pfet_01v8_lvt xota.xmfeedncasc.msky130_fd_pr__pfet_01v8_lvt xota.xmpull1.msky130_fd_pr__nfet_01v8 )
set cmfb = ( xcmfb.xmtaila.msky130_fd_pr__pfet_01v8_lvt xcmfb.xmtailb.msky130_fd_pr__pfet_01v8_lvt xcmfb.xmmirror.msky130_fd_pr__nfet_01v8 )
set bias = ( xbias.xm1.msky130_fd_pr__pfet_01v8_lvt xbias.xm3.msky130_fd_pr__pfet_01v8_lvt xbias.xm5.msky130_fd_pr__nfet_01v8_lvt xbias.xm7.msky130_fd_pr__nfet_01v8 xbias.xm8.msky130_fd_pr__nfet_01v8 xbias.xm9.msky130_fd_pr__nfet_01v8 )
set pr = ( xpr.xmpt.msky130_fd_pr__pfet_01v8 xpr.xmpk.msky130_fd_pr__pfet_01v8 xpr.xmns.msky130_fd_pr__nfet_01v8 xpr.xmnc.msky130_fd_pr__nfet_01v8 xpr.xmnt1.msky130_fd_pr__nfet_01v8 xpr.xmnst.msky130_fd_pr__nfet_01v8 xpr.xmnrb.msky130_fd_pr__nfet_01v8 xpr.xmpa0.msky130_fd_pr__pfet_01v8 xpr.xmpa1p.msky130_fd_pr__pfet_01v8 xpr.xmpa6p.msky130_fd_pr__pfet_01v8 xpr.xmpa1n.msky130_fd_pr__pfet_01v8 xpr.xmpa6n.msky130_fd_pr__pfet_01v8 xpr.xmns1p.msky130_fd_pr__nfet_01v8 xpr.xmns6n.msky130_fd_pr__nfet_01v8 )
foreach device $ota $cmfb $bias $pr
  let margin = (abs(@m.xdut.xloop.{$device}[vds]) - abs(@m.xdut.xloop.{$device}[vdsat])) * 1000
  echo "headroom $device" "$&margin" mV
  if margin lt margin_min_mv
    let margin_min_mv = margin
  end
end
print margin_min_mv
.endc
.end
