=============
Radsil sweeps
=============

The Radsil channel is recorded here in four conditions that the rows of the
specification leave out. These are common-mode rejection under each kind of
mismatch alone, recovery from a 200 mV electrode step over 20 s, the output
baseline under an R-wave-like pulse train at 70 C, and slow supply ramps. Each
condition has a make target, whose configuration in ``sweeps/`` includes the
sign-off configuration and adds corners or benches only. The figures of
sections 2 and 3 come from one run of each make target on 2026-12-23 at
revision 46b7665, with the OTA, the CMFB and the pseudo-resistors extracted;
the tree held changes to documents only. Those of sections 1 and 4 come from
the transistor schematics of all blocks, with their estimated wire loads, in
one run of each make target on 2026-12-23 at revision 54cff50, which ``git
describe --always --dirty`` gave clean, before the pseudo-resistors became
balanced pairs; they were not rerun. Each target keeps its runs, its log and
its summary in ``build/sweeps/NAME``.

1 Common-mode rejection under split mismatch
============================================

1.1 Method
----------

``make cmrr_split`` runs the cmrr bench (CMRR at 50 Hz) at tt with 30
fixed-seed mismatch samples at each of five corners. Every corner is tt at
1.8 V and 27 C, and each writes the kit's mismatch coefficients as parameters
after the models. The kit multiplies each random draw by its coefficient, so a
coefficient of zero removes that share of the mismatch.

The corners set the coefficients as follows.

==========  ==================================================================
Corner      Mismatch coefficients
==========  ==================================================================
tt          the kit's own (full mismatch)
tt_caps     sw_mm_cmim at the kit's value, every other coefficient zero
tt_fets     the twelve sw_mm_vth0 coefficients at the kit's values, those of
            the capacitors, resistors, bipolars and oxide zero
tt_kit      all 23 coefficients restated at the kit's values
tt_small    all 23 coefficients at a hundredth of the kit's values
==========  ==================================================================

1.2 Results
-----------

The figures come from the run of ``make cmrr_split`` at revision 54cff50, on
the transistor schematics. The table gives the worst (least),
median and sample standard deviation of cmrr_db over the 30 samples of each
corner.

=============================  ========  ==========  ===========  =========
Mismatch                       Corner    Worst (dB)  Median (dB)  Sigma (dB)
=============================  ========  ==========  ===========  =========
full                           tt        90.15       102.04       8.79
capacitors alone               tt_caps   96.56       111.47       9.38
transistor thresholds alone    tt_fets   91.21       102.65       7.44
all restated                   tt_kit    90.15       102.04       8.79
all at 1/100                   tt_small  112.83      139.19       14.07
=============================  ========  ==========  ===========  =========

Transistor threshold mismatch sets the median and the worst sample.
Capacitor mismatch alone is worst at 96.6 dB, close to the 98 dB that the
design review estimated for it (Radsil design review, section 2, case R5).
Every corner meets the cmrr row (at least 60 dB) and its stretch (80 dB).

1.3 Checks of the overrides
---------------------------

``scripts/cmrr_split.py`` reads the values of the same run and fails the target
unless both of these checks hold:

- tt_kit equals tt in every sample. The largest difference was 0 dB, so
  writing the coefficients after the models leaves the draws alone.
- tt_caps and tt_fets differ from tt in every sample. The least differences
  were 0.905 dB and 0.0099 dB, so the zeroed coefficients took effect.

A test (``tests/test_cmrr_split.py``) also checks that every corner sets each
of the 23 coefficients of the kit's global model file to the intended value.

1.4 Resolution of the bench
---------------------------

If the common-mode output were linear in the mismatch, every sample of tt_small
would lie 40 dB above the same sample of tt. On revision 3ada485, before the
gate bias of the pseudo-resistors was referred to VOCM, sixteen of thirty
samples rose by only 1.1 to 16.6 dB and stopped between 108.9 and 109.7 dB. On
revision 54cff50 the least of tt_small is 112.8 dB and its median 139.2 dB, so
the floor, whatever its cause, now lies above the figures that matter. Its
cause was not found.

2 Recovery from overload
========================

2.1 Method
----------

``make overload_run`` runs ``benches/sweeps/overload.sp`` at tt and slow_cold,
20 s each, for both values of its parameter pulse. The supply ramps in 10 us
with EN following it, and CIN starts charged to the electrode voltage. A 1 mV
peak-to-peak differential sine at 100 Hz runs from the start to the end. A
200 mV differential electrode step is applied at 1 s, on top of the 200 mV of
electrode DC. With pulse=1, EN is held low from 1.105 s for 10 ms, so the
restore and its hold run with the sine present.

``scripts/overload.py`` computes the figures below from the record. The gain
and the DC are taken in consecutive windows of 50 ms (five periods).

=====================  ======================================================
Figure                 Definition
=====================  ======================================================
gain_before            median 100 Hz gain between the power-up release and
                       the step
settle_s               time from the step to the first window after which
                       every window is within 1% of the final gain (median of
                       the last second)
release_s              last falling edge of the restore line
vin_release_uv         differential input at the release less its DC
vos_release_mv         DC of OUTP - OUTN in the window from 20 ms after the
                       release
release_ratio          vos_release_mv over vin_release_uv, in V/V
tau_s                  exponential fit to the DC of the windows from that
                       window to the step, or to the end if the step came
                       first
vos_end_expected_mv    vos_release_mv decayed with tau_s to the last window
vos_end_mv, vcm_end_v  differential DC and common mode of the last window
=====================  ======================================================

The script prints "not settled" and no settle_s unless the gain stays within
the band for at least the last 2 s and the final gain is at least half of
gain_before. Its resolution is one window (50 ms).

2.2 Gain recovery
-----------------

The figures of sections 2.2 to 2.4 come from the run of ``make overload_run``
on revision 46b7665, in a tree whose only changes were to documents, with the
OTA, the CMFB and the balanced pseudo-resistors extracted. Every run settled,
and the table counts the times from the step.

=========  =====  =================  ============  =================
Corner     pulse  gain_before (V/V)  settle_s (s)  gain_final (V/V)
=========  =====  =================  ============  =================
tt         0      99.29              0.30          99.35
tt         1      99.29              0.25          99.29
slow_cold  0      99.29              7.75          99.39
slow_cold  1      99.29              0.25          99.29
=========  =====  =================  ============  =================

Without the EN pulse the gain is back within 1% after 0.30 s at tt but only
after 7.75 s at slow_cold, because the outputs are pushed far from their
working level by the step's charge on the summing nodes (section 2.3).

2.3 Offset after a release
--------------------------

A release samples the input, so the output starts with an offset of a ratio
times the input at the release, and then decays with RPR times CF. The table
gives the last release of each run, which is the power-up release without the
pulse and the release after the pulse with it.

=========  =====  ==========  =============  ==========  ======  =======
Corner     pulse  release_s   vin (uV)       vos (mV)    ratio   tau_s
=========  =====  ==========  =============  ==========  ======  =======
tt         0      0.0106      179.8          -1.51       -8.4    0.92
tt         1      1.1255      -148.5         1.54        -10.4   none
slow_cold  0      0.0111      317.3          -1.32       -4.1    0.52
slow_cold  1      1.1261      -313.9         1.35        -4.3    none
=========  =====  ==========  =============  ==========  ======  =======

The soft release samples 4 to 10 times the input with the opposite sign, where
the sudden release of revision 54cff50 took 42 to 81 times with its sign. With
the pulse the offset after the release stays within 1.6 mV and falls to
0.4 mV or less by 20 s, so the fit finds no decay and gives no tau_s. Without
the pulse the fit covers only the second between the power-up release and the
step.

The table gives the differential output DC at later times, from the windows of
the same runs.

=========  =====  ========  ========  ========  =========  =========
Corner     pulse  1.15 s    2 s       5 s       10 s       19.95 s
=========  =====  ========  ========  ========  =========  =========
tt         0      1059.2    879.3     576.9     265.3      49.8
tt         1      -1.5      -0.1      -0.2      -0.3       -0.4
slow_cold  0      877.0     786.4     641.8     398.9      105.2
slow_cold  1      -1.1      -0.0      -0.1      -0.1       -0.1
=========  =====  ========  ========  ========  =========  =========

Without the EN pulse the summing nodes keep the charge of the step, and the
balanced pairs discharge it slowly: their current saturates as the voltage
across a chain grows, where the one-way elements of revision 54cff50 conducted
more the further the step drove them. The output still carries 0.9 V to 1.1 V
of DC at 1.15 s and 50 mV (tt) and 105 mV (slow_cold) at 20 s, against 1.5 mV
and 41 mV on revision 54cff50. A 10 ms EN pulse clears it, and should follow
every electrode step or overload.

2.4 Output at 20 s
------------------

The table gives the differential and common-mode output over the last window.

=========  =====  ====================  ==================
Corner     pulse  OUTP - OUTN (mV)      common mode (V)
=========  =====  ====================  ==================
tt         0      49.81                 0.7013
tt         1      -0.39                 0.7031
slow_cold  0      105.20                0.6935
slow_cold  1      -0.09                 0.6935
=========  =====  ====================  ==================


3 Baseline under an R-wave train
================================

3.1 Method
----------

``make offset_rwave`` runs ``benches/sweeps/rwave.sp`` at tt, slow_cold and
fast_hot, all at 70 C. The channel starts from its operating point with EN high
and 200 mV of electrode DC. From 1 s, ten unipolar differential pulses of 2 mV,
40 ms long, are applied once a second, so each output swings about 100 mV one
way for 4% of the time. The record ends at 11 s. The deck then runs the same
train at 0.2 mV.

``scripts/rwave.py`` takes the baseline as the mean of OUTP - OUTN from 0.5 s
to 0.95 s after each pulse starts, and before the train from 0.5 s to 0.05 s
before the first pulse. The shift is the last baseline less the one before the
train. Ten times the shift of the 0.2 mV train is the linear share, which any
AC-coupled channel shows under a unipolar train, because the output of a linear
AC-coupled channel averages to zero. The rest is the nonlinear share. It holds
the rectification at the junctions of the pseudo-resistors on the summing nodes
(Radsil design review, section 4.1, case C2) together with any nonlinearity of
the elements themselves, and this run does not separate the two. For an ideal
junction at 70 C about 2% of the rectification is left in the linear share,
because the 0.2 mV train still swings each output by 10 mV.

3.2 Results
-----------

The figures come from the run of ``make offset_rwave`` on revision 46b7665, in a
tree whose only changes were to documents, with the OTA, the CMFB and the
balanced pseudo-resistors extracted. The table gives the shift against the
specification's offset limit of 20 mV (the magnitude of the differential output
DC offset).

=========  ===============  ==========  ===========  ==============  =========
Corner     Output pulse     Shift (mV)  Linear (mV)  Nonlinear (mV)  Against
           (mV)                                                      20 mV
=========  ===============  ==========  ===========  ==============  =========
tt         198.8            -6.88       -8.98        2.11            met
slow_cold  198.7            -6.31       -9.27        2.96            met
fast_hot   199.1            -6.98       -7.85        0.87            met
=========  ===============  ==========  ===========  ==============  =========

The baseline after each pulse, in mV, builds up with RPR times CF. The columns
marked x10 give ten times the baseline of the 0.2 mV train.

=====  ========  ========  =========  =========  ========  ========
Pulse  tt        tt x10    slow_cold  slow_cold  fast_hot  fast_hot
                                      x10                  x10
=====  ========  ========  =========  =========  ========  ========
1      -1.46     -1.47     -0.99      -0.72      -2.45     -2.61
2      -2.70     -2.95     -1.96      -2.03      -4.07     -4.49
3      -3.68     -4.04     -2.79      -3.11      -5.12     -5.65
4      -4.47     -5.01     -3.51      -4.06      -5.80     -6.35
5      -5.11     -5.89     -4.13      -4.98      -6.24     -6.82
6      -5.62     -6.64     -4.68      -5.81      -6.52     -7.11
7      -6.03     -7.28     -5.15      -6.53      -6.71     -7.35
8      -6.37     -8.03     -5.56      -7.15      -6.84     -7.59
9      -6.64     -8.55     -5.93      -7.85      -6.92     -7.73
10     -6.85     -8.73     -6.23      -8.53      -6.97     -7.73
=====  ========  ========  =========  =========  ========  ========

Every baseline before the train is within 0.08 mV of zero. The balanced pairs
conduct alike both ways, so the nonlinear share is 0.87 mV to 2.96 mV, of the
opposite sign to the linear share, where the one-way elements of revision
54cff50 gave -4.83 mV to -6.48 mV. At tt and slow_cold the baseline is still
building at the tenth pulse, because RPR times CF is several seconds there.
These runs have no mismatch. The shift adds to the offset left by a restore
under mismatch (row restore_offset_mismatch, README section 2). No run here
combines them. The single-pulse row rwave_nonlinear of the sign-off judges the
nonlinear share at every corner.

4 Slow supply ramps
===================

4.1 Method
----------

``make slow_ramp`` runs ``benches/sweeps/slowramp.sp`` at tt, slow_cold and the
crossings sf at 1.62 V, 0 C and fs at 1.62 V, 70 C (sweeps/crossings.toml), for
supply ramps from 0 V to the corner's supply over 100 us, 100 ms and 1 s, with
EN tied to the supply and 200 mV of electrode DC. A 2 mV peak-to-peak sine at
100 Hz starts 40 ms after the ramp, and gain and output offset are taken over
the last two periods, 50 to 70 ms after the ramp. The supply detector holds
both timers empty until the supply passes its trip, so on a slow ramp the hold
runs, and may end, before the supply is complete.

4.2 Results
-----------

The figures come from the run of ``make slow_ramp`` at revision 54cff50, on
the transistor schematics. The release is counted from the end of the ramp.

====================  ========  ============  ==================  =========  ==============
Corner                Ramp      Release (ms)  Supply at release   Gain (dB)  Offset (mV)
                                              (V)
====================  ========  ============  ==================  =========  ==============
tt                    100 us    21.8          1.80                39.943     0.012
tt                    100 ms    0.0           1.80                39.943     0.012
tt                    1 s       -196.6        1.45                39.943     0.010
slow_cold             100 us    22.7          1.62                39.942     0.006
slow_cold             100 ms    12.9          1.62                39.942     0.007
slow_cold             1 s       -79.3         1.49                39.942     0.006
sf_1v62_0c            100 us    18.7          1.62                39.939     0.010
sf_1v62_0c            100 ms    9.3           1.62                39.939     0.011
sf_1v62_0c            1 s       -78.6         1.49                39.939     0.010
fs_1v62_70c           100 us    21.3          1.62                39.938     0.178
fs_1v62_70c           100 ms    3.5           1.62                39.938     0.178
fs_1v62_70c           1 s       -157.7        1.36                39.938     0.168
====================  ========  ============  ==================  =========  ==============

On a ramp of 1 s the hold ends at 1.36 to 1.49 V, before the supply is
complete, and gain and offset afterwards are those of a fast ramp.

5 Running the sweeps
====================

Each target builds the netlists first and uses at most three cores. The times
are those of the runs above, with three other workers sharing the machine.

================  =================================================  ========
Target            Runs                                               Time
================  =================================================  ========
cmrr_split        5 corners of 30 samples of the cmrr bench          63 s
overload_run      4 transients of 20 s                               4.1 min
offset_rwave      3 corners of two 11 s transients                   17 s
slow_ramp         4 corners of 3 ramps                               110 s
================  =================================================  ========

6 Model against the transistors
===============================

``make model_compare`` runs the model's restore, start-up and overload
testbenches, which copy the stimulus of the restore, startup and overload
benches, on the parameters that the model bench extracted at tt and
slow_cold, on revision 9c580cb. The transistor figures come from ``make
overload_run`` on the same revision (core extracted), from the startup bench
at tt on revision 18d36bd, and from the restore bench of the curve runs on
revision 8028c15 (Radsil datasheet, section 5). This comparison was not rerun
after the pseudo-resistors became balanced pairs with a soft release, so it
describes the one-way elements of those revisions. The model still releases
the restore at once and has no element current that saturates, so on revision
46b7665 it would miss the slower recovery without the EN pulse of section 2.

=========================  =========  ===========  =========  ===========
Figure                     Model tt   Transistors  Model      Transistors
                                      tt           slow_cold  slow_cold
=========================  =========  ===========  =========  ===========
restore gain_db            39.938     39.928       39.939     39.929
restore vos_out_mv         0.0087     0.0159       0.0055     0.0099
startup release_ms         24.18      24.20        25.00      not run
settle_s, no pulse         0.55       0.55         0.50       0.30
settle_s, pulse            0.15       0.15         0.15       0.15
release_ratio, no pulse    -101.0     -27.6        -104.2     67.8
tau_s, no pulse            18.3       19.2         28.4       50.5
tau_s, pulse               18.3       19.4         28.2       43.4
vos_end_mv, no pulse       8.13       2.00         27.14      37.17
vos_end_mv, pulse          16.36      4.78         15.78      -10.80
=========================  =========  ===========  =========  ===========

The gain after the restore, the release after a supply ramp and the time
until the gain recovers from the step agree, except the recovery without a
pulse at slow_cold (0.50 s against 0.30 s). The model releases the elements
at once at the end of the hold, while the transistors raise the gate line over
a few milliseconds, so a signal running through the release is sampled with
another weight and sign (release_ratio), and the offsets at 20 s differ
accordingly. The decay of the offset follows the element tables within 5% at
tt and is 35 to 44% faster than the transistors at slow_cold, where the
element's law is most curved near 0 V between the table's 5 mV points. These
differences are known limits of the model and are stated in the datasheet.
