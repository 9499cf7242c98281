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
the DC level of the summing nodes and place the lower corner below 1 Hz. A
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
en    input      Enable, active high. Low stops the bias and the OTA and ties
                 each summing node to its output (the restore).
vdd   supply     Supply of every block.
vss   supply     Ground and substrate.
====  =========  ================================================================

3 Operating conditions
======================

The channel is specified and simulated under the conditions below. The supply
and temperature ranges are those of the specification's corners, and the
others are the conditions of every channel testbench. The current into the
gate-bias replica from VOCM is the one that the pseudo-resistor bench printed
(replica_na) in the sign-off run of section 4.

==========================  ===============================================
Condition                   Value
==========================  ===============================================
Supply VDD                  1.62 V to 1.98 V, 1.8 V typical
Temperature                 0 C to 70 C
Electrode DC                up to 200 mV differential (1.0 V and 0.8 V)
Electrode source impedance  10 kohm in series with each electrode
Load                        5 pF from each output to ground
VOCM                        0.7 V, supplying 21 nA to 50 nA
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

4 Results
=========

Every figure of this section comes from one ``signoff run`` of each of the
three sign-off configurations on revision 9c580cb, in ``.ci/run`` on a clean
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

The curves come from three runs of the command below, one for each corner
(CORNER), on revision 8028c15 with the core extracted as in section 4.

::

    signoff sim signoff/radsil.toml ac noise restore --corner CORNER --samples 0 \
        -j 1 --out build/curves/CORNER

Their figures agree with those of section 4 at every corner. The pictures
are drawn by ``make plots`` with ``PLOT_RUNS`` set to the three run folders.
That target also draws the model's record of section 8.

The gain from the electrodes to the differential output is 39.92 dB to
39.93 dB at 100 Hz over the corners. The lower -3 dB corner is 0.0033 Hz to
0.16 Hz and the upper one 43.8 kHz to 62.8 kHz.

.. figure:: curve_gain.png

   Gain against frequency at tt, slow_cold and fast_hot (ac bench).

The input-referred noise density falls with flicker noise over the whole
band. At tt it is 325 nV/sqrt(Hz) at 1 Hz, 51 nV/sqrt(Hz) at 100 Hz and
33 nV/sqrt(Hz) at 500 Hz, and the other corners lie within 3% of it. Integrated
from 1 Hz to 500 Hz it is 1.15 uVrms to 1.18 uVrms.

.. figure:: curve_noise.png

   Input-referred noise density against frequency at the three corners (noise
   bench, referred to the differential electrode voltage).

In the restore testbench a 200 mV differential step on top of 200 mV of
electrode DC clips the outputs at 1 ms. EN is then pulled low for 10 us at
3 ms, and within 50 us of the pulse the differential output is back within
5 mV of zero at every corner. A 2 mV peak-to-peak sine at 100 Hz follows from
40 ms, after the hold.

.. figure:: curve_restore.png

   Differential input and both outputs through a 200 mV electrode step and a
   10 us EN-low pulse at 3 ms (restore bench).

6 Restore and hold
==================

With EN low the bias and the OTA are off, and the pseudo-resistor elements are
turned fully on, so each summing node is tied to its output (the restore).
When EN rises, the restore is held on while the bias starts and the OTA, at
unity DC feedback, brings the summing nodes to the output level. The elements
then turn off slowly and the channel amplifies. No signal is passed during
the hold. A supply detector empties the hold timers while the supply is low,
so a power-up and a dip of the supply with EN tied high run the same hold as
EN does.

The table gives the figures of the restore and the hold, from the sign-off run
of section 4 unless the Run column says otherwise.

=========================================  ======================  =============================
Figure                                     Value                   Run
=========================================  ======================  =============================
Summing node to output with EN low         11 Mohm to 40 Mohm      sign-off, 83c308e
Hold after EN rises                        16.9 ms to 24.0 ms      sign-off, 83c308e
Hold at the crossings of the ranges        13.6 ms to 30.0 ms      crossings, 40de0e6, schematic
Hold after a supply dip, EN high           16.8 ms to 24.0 ms      sign-off, 83c308e
Bias and output common mode settled        in at most 81 us        sign-off, 83c308e
Output common-mode error at the release    at most 14.0 mV         sign-off, 83c308e
Offset after a 200 mV step and EN pulse    at most 0.18 mV         sign-off, 83c308e
The same under mismatch at 70 C            at most 0.58 mV         sign-off, 83c308e
Phase margins while held                   69.3 deg and 71.8 deg   sign-off, 83c308e
Supply at the end of the hold, 1 s ramp    1.36 V to 1.49 V        slow_ramp, 54cff50, schematic
=========================================  ======================  =============================

A pulse of 10 us on EN is enough to clear an overload (restore bench), and the
dips of the sign-off are to 1.0 V for 100 us and to 0 V for 100 us and 1 ms.
The crossings run is documented in Radsil at the crossings of the ranges, and
the slow ramps in Radsil sweeps, section 4. Both ran on the schematics of
every block with their estimated wire loads.

7 A restore with a signal running
=================================

The release of the hold samples the input, as in any AC-coupled amplifier,
but over the few milliseconds in which the gate line of the elements ramps.
If the electrodes carry a signal at the release, the output starts with an
offset of 42 to 45 times the input of that moment at tt and 79 to 81 times at
slow_cold, with the sign of the input. It then decays with RPR times CF, 18 s
at tt and 37 s to 42 s at slow_cold. Where a clean baseline matters, EN should
be pulsed while the electrodes carry no signal.

The table gives the last release of each run of ``make overload_run`` on
revision 54cff50, on the schematics of every block (Radsil sweeps, section 2).
A 1 mV peak-to-peak sine at 100 Hz runs throughout, and a 200 mV electrode
step is applied at 1 s. Without the pulse the last release is the one of the
power-up, and with it the release after EN is held low for 10 ms from 1.105 s.

=========  ========  ==============  =========  ===============  ==================
Corner     EN pulse  Input at the    Offset at  Time constant    Offset at 20 s
                     release (uV)    release    (s)              (mV)
                                     (mV)
=========  ========  ==============  =========  ===============  ==================
tt         no        459.3           20.48      18.06            1.54
tt         yes       -465.6          -19.63     17.96            -6.95
slow_cold  no        487.7           39.71      41.50            41.38
slow_cold  yes       -484.9          -38.18     37.13            -23.01
=========  ========  ==============  =========  ===============  ==================

Without the pulse the 100 Hz gain returns within 1% of its final value 0.55 s
(tt) and 0.30 s (slow_cold) after the step, but the summing nodes keep the
charge of the step, and the output still carries 41 mV at 20 s at slow_cold.
With the pulse the gain returns within 0.15 s and the offset is that of the
sampled sine. These offsets exceed the specification's offset limit of 20 mV
right after a release, and at slow_cold still at 20 s. The offset row itself
is judged at DC and is met (section 4).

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
from the runs on revision 00d5b1d (core extracted).

=========================  ========  =========  ========
Figure                     tt        slow_cold  fast_hot
=========================  ========  =========  ========
Model gain (dB)            39.937    39.938     39.936
Channel gain (dB)          39.928    39.929     39.918
Gain error (dB)            0.009     0.008      0.018
Model loop gain (dB)       43.14     43.01      42.32
Channel Tian loop gain     43.13     43.00      42.33
Hold t_hold (ms)           23.1      24.0       16.9
v_live (V)                 1.41      1.45       1.36
=========================  ========  =========  ========

The ten-second record (``make model_record``) runs the typical model on an
ECG-like input with beats at 60 to 80 a minute and 1 mV R waves, a 0.3 Hz
baseline, 20 mV of 50 Hz common mode, a 200 mV electrode step at 2 s and EN
low for 10 ms at 6 s. On revision 9c580cb it printed a gain of 99.30 V/V after
the restore and an offset of 36.9 mV left by the restore. The outputs leave
their linear range for 0.28 ms after the step, and the differential output
then carries the step's charge, which decays over seconds.

.. figure:: curve_record.png

   The model's ten-second record (differential input and output).

The model differs from the transistors in these ways (Radsil sweeps,
section 6). It releases the elements at once at the end of the hold, so a
signal running through the release is sampled with a ratio near -100, where
the transistors' gate ramp gives -28 to +68. Its offset decays 35 to 44% faster
than the transistors' at slow_cold. It has no common-mode path apart from
capacitor mismatch, no supply rejection, a single OTA pole, so its upper corner
is near 57 kHz at tt against 52.6 kHz, and no electrode noise, which belongs to
the source. During EN low its outputs hold, where the transistors' fall for
the 10 us of the pulse.

9 What does not apply
=====================

The channel has no clocked logic. Its only logic is the EN inverter of the
bias and the inverters of the two hold timers, whose timing is set by PTAT
currents into capacitors, so they are simulated as transistors in the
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
