* ----------------------------------------------------------------------------
* pseudores_bench.spice  sources and measurements of the pseudores bench
* ----------------------------------------------------------------------------

vdd    vdd   0  {vdd}
* EN: 10 us low at 100 us, and a step source that holds it low for an op
.csparam vsupply={vdd}
ven    enx   enlow  pwl(0 {vdd} 100u {vdd} 100.01u 0 110u 0 110.01u {vdd})
venlow enlow 0  0
ren    enx   en  1k

* outputs held at VOCM; 10 mV across each element, in both directions
vvocm  vocm  0  0.7
vop    outp  0  0.7
von    outn  0  0.7
vsp    sp    0  0.69
vsn    sn    0  0.71

.control
set num_threads=1
save vsp#branch vsn#branch von#branch vvocm#branch

* elements in use: EN high and the hold long over
op
let rpr_p = 0.01 / vsp#branch
let rpr_n = -0.01 / vsn#branch
print rpr_p rpr_n
let rpr_ohm = rpr_p
print rpr_ohm
let rpr_ohm = rpr_n
print rpr_ohm
let replica_na = -i(vvocm) * 1e9
print replica_na

* load on an output apart from the elements: the summing node moved with its
* output over the output swing, so only the gate bias and the junctions draw
set loads = ( )
foreach level 0.45 0.46 0.7 0.71 1.25 1.26
  alter von dc=$level
  alter vsp dc=$level
  op
  let i_out = i(von)
  set loads = ( $loads $curplot )
end
let g_low = abs({$loads[2]}.i_out - {$loads[1]}.i_out) / 0.01
let g_mid = abs({$loads[4]}.i_out - {$loads[3]}.i_out) / 0.01
let g_high = abs({$loads[6]}.i_out - {$loads[5]}.i_out) / 0.01
let g_most = (g_low + g_mid + abs(g_low - g_mid)) / 2
let g_most = (g_most + g_high + abs(g_most - g_high)) / 2
let out_load_ohm = 1 / g_most
print out_load_ohm
alter von dc=0.7
alter vsp dc=0.69

* restore: EN low turns the elements fully on
alter venlow dc=-$&vsupply
op
let restore_p = 0.01 / vsp#branch
let restore_n = -0.01 / vsn#branch
let restore_ohm = restore_p
print restore_ohm
let restore_ohm = restore_n
print restore_ohm

* hold: EN low for 10 us, then the time until the elements are released
alter venlow dc=0
save xpr.rst
tran 10u 80m 0 20u
let half = vsupply / 2
meas tran t_release when v(xpr.rst)=$&half fall=last
let hold_ms = (t_release - 110u) * 1000
print hold_ms
.endc
