================
Radsil datasheet
================

1 Description
=============

Radsil is one capacitively coupled ECG and EEG channel on SKY130. A fully
differential folded-cascode OTA is closed around cap_mim_m3_1 capacitors in a
ratio of 100, which sets a gain of 40 dB, and electrode DC never reaches the
output. The OTA's input pair is a large, long-channel pfet_01v8_lvt pair in
weak inversion. A differential-difference pair (the CMFB) holds the output
common mode at VOCM. Pfet pseudo-resistors across the feedback capacitors set
the DC level of the summing nodes and place the lower corner below 1 Hz. Each
is a chain of six balanced pairs whose current is odd in the voltage across
it, so a unipolar R wave leaves no baseline of its own. A
PTAT bias from pnp_05v5 and res_high_po, switched by EN, feeds every block.
The channel contains no trim and no clock.

The block diagram shows one channel between its pins. CIN is 100 units and CF
is 1 unit (Cu) of a 14 um by 14 um MIM capacitor, and RPR is the
pseudo-resistor of each half.

::

              10k    CIN = 100 Cu                       CF = 1 Cu
    ELP ---/\/\/---||-----+-----------------------------||------+
                          | SP                          +-RPR---+
                          +-------- inp                         |
                                     radsil_ota  outn ----------+---- OUTN --|| 5 pF
                          +-------- inn          outp ----------+---- OUTP --|| 5 pF
                          | SN          cmc ^                   |
    ELN ---/\/\/---||-----+-------------|---|---------||--------+
              10k    CIN                |   |     CF, RPR
                                  radsil_cmfb <-- VOCM, OUTP, OUTN
                radsil_bias (PTAT, start-up, EN) --> ib_ota, ib_cmfb, ib_pr

In the passband OUTP - OUTN = +100 (ELP - ELN). The 10 kohm resistors and the
5 pF loads belong to the testbench and stand for the electrodes and the next
stage.

2 Pins
======

The channel has the following pins.

====  =========  ================================================================
Pin   Direction  Use
====  =========  ================================================================
elp   input      Positive electrode, coupled through CIN to the summing node SP.
eln   input      Negative electrode, coupled through CIN to the summing node SN.
outp  output     Positive output. OUTP - OUTN = +100 (ELP - ELN) in the passband.
outn  output     Negative output, with its common mode held at VOCM.
vocm  input      Output common-mode reference. It also feeds the replica of
                 the pseudo-resistors' gate bias.
en    input      Enable, active high. Low stops the bias, the OTA and the
                 supply detector and ties each summing node to its output
                 (the restore).
vdd   supply     Supply of every block.
vss   supply     Ground and substrate.
====  =========  ================================================================

3 Operating conditions
======================

The channel is specified and simulated under the conditions below. The supply
and temperature ranges are those of the specification's corners, and the
others are the conditions of every channel testbench. The VOCM current is the
whole current of the pseudo-resistor block from VOCM (replica_na of the
pseudo-resistor bench at tt, slow_cold and fast_hot, ``signoff sim`` on
revision 458ae42, core extracted), which the gate-bias replicas draw.

==========================  ===============================================
Condition                   Value
==========================  ===============================================
Supply VDD                  1.62 V to 1.98 V, 1.8 V typical
Temperature                 0 C to 70 C
Electrode DC                up to 200 mV differential (1.0 V and 0.8 V)
Electrode source impedance  10 kohm in series with each electrode
Load                        at least 5 pF from each output to ground,
                            which compensates the common-mode loop
VOCM                        0.7 V, supplying 50 nA to 111 nA
EN                          driven to VDD or VSS through 1 kohm
==========================  ===============================================

Every row is judged at the three corners of the table below, and rows that ask
for it also under mismatch, over 30 fixed-seed samples of the kit's mismatch
models at tt. Some rows add cases of their own at each corner, such as 70 C for
the offset rows or three supply dips.

=========  =======  ==========  ===============  ===================
Corner     Process  Supply (V)  Temperature (C)  Resistors and MIM
=========  =======  ==========  ===============  ===================
tt         tt       1.8         27               typical
slow_cold  ss       1.62        0                high
fast_hot   ff       1.98        70               low
=========  =======  ==========  ===============  ===================

The extracted netlist holds no reverse current of the n-wells to the
substrate. With the kit's n-well diode on every well of the pseudo-resistor
block, the wells' current pulls the summing nodes down when hot. The 100 Hz
gain is then 39.27 dB at tt, 38.28 dB at tt and 37 C, 29.94 dB at tt and
70 C, and 20.79 dB at fast_hot, so the gain rows of section 4 hold on the
transistors with that current only below about 37 C (wells bench,
``signoff sim`` on revision bf364f7, core extracted). No fix is in the
circuit.

4 Results
=========

Every figure of this section comes from one ``signoff run`` of each of the
sign-off configurations on revision 46b7665, in ``.ci/run`` on a clean
clone. Each configuration ended SIGNOFF PASS.

The Limit column gives the specification's limit for the locked rows (noise
to cmrr_stretch and model in section 4.1) and the design's own limit for the others.
Worst is the worst value over every corner, case and sample, with its place
in Where. The corner columns give the worst value at each corner without
mismatch, and Mismatch the worst of the samples. A corner or mismatch run that
a row does not judge reads "not run".

The Source column says what was simulated for the figure. The OTA, the CMFB
and the pseudo-resistors are drawn, and their extracted netlists with wiring
capacitance take the place of their schematics in the channel's benches. The
capacitor network and the bias stay schematic. The column names the cells
that the row's bench holds, read from the layout keys of the configuration,
because signoff marks a channel figure "on the schematic" as soon as any cell
of the configuration has no layout. The drawn blocks' rows are simulated
extracted, with their neighbours built from kit devices, and the device rows
on the schematics of every block, because extraction renumbers the devices
that they read.

.. include:: datasheet_results.rst

5 Curves
========

The curves come from the benches' own outputs in the sign-off run of
section 4, drawn by ``make plots`` with ``PLOT_RUNS`` set to that run's folder
of signoff/radsil.toml. That target also draws the model's record of
section 8.

The gain from the electrodes to the differential output is 39.93 dB to
39.94 dB at 100 Hz over the corners. The lower -3 dB corner is 0.020 Hz to
0.062 Hz and the upper one 44.7 kHz to 64.2 kHz.

.. figure:: curve_gain.png

   Gain against frequency at tt, slow_cold and fast_hot (ac bench).

The input-referred noise density falls with flicker noise over the whole
band. At tt it is 376 nV/sqrt(Hz) at 1 Hz, 51 nV/sqrt(Hz) at 100 Hz and
33 nV/sqrt(Hz) at 500 Hz. At fast_hot the elements' thermal noise raises it
to 462 nV/sqrt(Hz) at 1 Hz, and above 100 Hz the corners lie within 3% of
each other. Integrated from 1 Hz to 500 Hz it is 1.17 uVrms to 1.20 uVrms,
with 0.15 uVrms to 0.33 uVrms of it from the elements' 4kT/RPR, which the
noise bench adds to what .noise gives.

.. figure:: curve_noise.png

   Input-referred noise density against frequency at the three corners (noise
   bench, referred to the differential electrode voltage).

In the restore testbench a 200 mV differential step on top of 200 mV of
electrode DC clips the outputs at 1 ms. EN is then pulled low for 10 us at
3 ms, and within 0.17 ms of the end of the pulse the differential output is
back within 5 mV of zero at every corner. A 2 mV peak-to-peak sine at 100 Hz follows from
40 ms, after the hold.

.. figure:: curve_restore.png

   Differential input and both outputs through a 200 mV electrode step and a
   10 us EN-low pulse at 3 ms (restore bench).

6 Restore and hold
==================

With EN low the bias, the OTA and the supply detector are off, and the gates
of the pseudo-resistor pairs are pulled to VSS, so each summing node is tied
to its output (the restore). When EN rises, the restore is held on while the
bias starts and the OTA, at unity DC feedback, brings the summing nodes to the
output level. At the end of the hold the pair gates are handed to their
followers, whose level shift ramps from a start level taken from a start
replica to the working level over tens of milliseconds, so RPR rises
gradually and the lower corner sweeps down past 100 Hz instead of jumping
there. No signal is passed during the hold. The supply detector empties the
hold timer while the supply is low, so a power-up and a dip of the supply
with EN tied high run the same hold as EN does.

The table gives the figures of the restore, the hold and the detector, from
the sign-off run of section 4 unless the Run column says otherwise.

==================================================  =====================  ===========================
Figure                                              Value                  Run
==================================================  =====================  ===========================
Summing node to output with EN low                  16 Mohm to 57 Mohm     sign-off, 46b7665
Hold after EN rises                                 7.5 ms to 11.0 ms      sign-off, 46b7665
Hold after a supply dip, EN high                    7.5 ms to 11.1 ms      sign-off, 46b7665
Bias and output common mode settled                 in at most 82 us       sign-off, 46b7665
Output common-mode error at the release             at most 14.4 mV        sign-off, 46b7665
Offset 100 ms after EN rises, after a 200 mV step   at most 1.41 mV        sign-off, 46b7665
The same under mismatch at 70 C                     at most 2.55 mV        sign-off, 46b7665
Offset 1 s after EN, 100 Hz sine running            at most 0.017 mV       sign-off, 46b7665
Phase margins while held                            70.3 deg and 71.9 deg  sign-off, 46b7665
Detector trip, supply falling                       1.221 V to 1.349 V     sign-off, 46b7665
Detector trip at the crossings                      1.165 V to 1.408 V     detector crossings, 46b7665
Detector hysteresis                                 83 mV to 103 mV        both runs, 46b7665
==================================================  =====================  ===========================

Both offset rows are read 100 ms after EN rises, while the soft release still
runs. Under mismatch the offset then grows for a while before it decays to the
DC offset, so it can exceed these figures. At tt and 70 C the worst sample
reads 2.6 mV at 0.1 s, 6.5 mV at 0.5 s, 7.5 mV at 0.8 s and 7.3 mV at 1.2 s,
and three other samples 3.8 mV to 6.0 mV at 1.2 s (restore bench extended to
1.2 s, samples 4, 6, 9 and 12 of its mismatch run, revision 458ae42, core
extracted).

The detector is built to trip on the falling supply between 1.10 V and 1.50 V
at every combination of process, resistor corner and temperature. The
sign-off judges the three corners and, in signoff/radsil_detector.toml, the
four combinations at the ends of the range (ss and sf with low resistors at
0 C, ff and fs with high resistors at 70 C). Ripple and droops that stay above
1.52 V restore nothing (row detector_ripple: 50 mV
peak-to-peak of 1 kHz ripple and a 100 mV, 1 ms droop from 1.62 V), while a dip
to 1.0 V for 100 us restores the channel. Its sense node is filtered, so the
restore line rises 10 us to 12 us after the supply reaches 1.0 V (dip bench,
sign-off, 46b7665). It draws about 0.5 uA with EN high and nothing with
EN low (a channel deck outside the project on the schematics, tt, revision
1cae90d). The dips of the sign-off are
to 1.0 V for 100 us and to 0 V for 100 us and 1 ms.

7 A restore with a signal running
=================================

The release of the hold samples the input, as in any AC-coupled amplifier,
but the soft release spreads the sampling over the sweep of the lower corner
past the signal's frequency, so a signal running through the release leaves
little offset. With a 2 mV peak-to-peak sine at 100 Hz running throughout, the
offset 1 s after a 10 ms EN pulse is at most 0.017 mV over the corners (row
restore_signal). The 100 Hz gain read 100 ms after EN rises is 40.10 dB to
40.28 dB (row restore_gain), above the passband gain of 39.94 dB, while the
soft release still runs.

Without an EN pulse a 200 mV electrode step leaves its charge on the summing
nodes, and the balanced pairs discharge it slowly: at 20 s the differential
output still carries 50 mV at tt and 105 mV at slow_cold, and at slow_cold the
100 Hz gain takes 7.75 s to return within 1 % (make overload_run on revision
46b7665, core extracted, Radsil sweeps, section 2). A 10 ms EN pulse after the
step clears it: the gain is back within 0.25 s and the offset stays within
1.6 mV, with the 1 mV peak-to-peak sine of that run running through the
release. EN should therefore be pulsed after every electrode step or
overload.

8 Model
=======

``model/radsil.sv`` is a real-number SystemVerilog model of the channel for
chip simulations, in Icarus Verilog or Verilator. Its ports are the pins of
section 2 with ELP, ELN, VOCM, VDD, OUTP and OUTN as reals. It reads its
parameters at time 0 from the file named by ``+radsil_params=FILE``;
``model/radsil_tt.params`` holds the typical ones, generated by ``make
model_params``. ``+radsil_seed=N`` and ``+radsil_noise=0|1`` set its noise.

The model holds the summing nodes' charges as states, with CIN, CF, the
summing-node capacitance and the OTA's own output-to-gate coupling. The OTA is
a single pole with its offset and clipping levels, the elements follow their
current against voltage from the pseudo-resistor block, and the loop opens
while an output is clipped. The input-referred noise has a white and a flicker
part. EN low, a supply below v_live and the hold after either tie each summing
node to its output through the restore resistance.

The model bench (``model`` in signoff/radsil.toml) extracts every parameter
from block benches at the same corner in the same run and compares the
model's 100 Hz gain with the transistor channel's. The table gives its figures
from the sign-off run of section 4 on revision 46b7665 (core extracted).

=========================  ========  =========  ========
Figure                     tt        slow_cold  fast_hot
=========================  ========  =========  ========
Model gain (dB)            39.937    39.936     39.941
Channel gain (dB)          39.938    39.939     39.931
Gain error (dB)            0.002     0.002      0.010
Model loop gain (dB)       43.15     43.02      42.32
Channel Tian loop gain     43.14     43.00      42.32
Hold t_hold (ms)           10.6      11.0       7.6
v_live (V)                 1.38      1.43       1.32
=========================  ========  =========  ========

The ten-second record (``make model_record``) runs the typical model on an
ECG-like input with beats at 60 to 80 a minute and 1 mV R waves, a 0.3 Hz
baseline, 20 mV of 50 Hz common mode, a 200 mV electrode step at 2 s and EN
low for 10 ms at 6 s. On the parameters of revision 46b7665 it printed a gain
of 99.28 V/V after the restore and an offset of 27.2 mV left by the restore,
which the model releases at once (below). The outputs stay outside their
linear range for 2.10 s after the step, while the elements discharge the
step's charge from the summing nodes.

.. figure:: curve_record.png

   The model's ten-second record (differential input and output).

The model differs from the transistors in these ways (Radsil sweeps,
section 6). It releases the elements at once at the end of the hold, so a
signal running through the release is sampled with a ratio near -100, where
the transistors' soft release leaves far less (section 7). Its offset decays 35 to 44% faster
than the transistors' at slow_cold. It has no common-mode path apart from
capacitor mismatch, no supply rejection, a single OTA pole, so its upper corner
is near 57 kHz at tt against 52.6 kHz, and no electrode noise, which belongs to
the source. During EN low its outputs hold, where the transistors' fall for
the 10 us of the pulse.

9 What does not apply
=====================

The channel has no clocked logic. Its only logic is the EN inverter of the
bias, the inverters of the hold timer and the supply detector, whose timing
is set by PTAT currents and resistors into capacitors, so they are simulated as transistors in the
channel's testbenches. Three parts of the sign-off therefore have nothing to
judge.

- **Logic bench.** There is no state machine or datapath whose function a
  self-checking bench could compare with a model. The hold and its release
  are judged on transistors by the hold, dip, startup and release_cm rows.
- **Reset test.** A reset test looks for unknown outputs of registers after
  reset, and the channel has no register. Its only state is the charge on the
  timer and summing-node capacitors, which EN and the supply detector empty,
  as the startup and supply-dip testbenches show.
- **Digital flow.** There is no standard cell to place or route. The drawn
  blocks are full-custom Magic layouts, judged by DRC and LVS in the drawn
  blocks' configuration (section 4.2).
