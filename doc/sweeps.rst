=============
Radsil sweeps
=============

The Radsil channel is recorded here in three conditions that the rows of the
specification leave out. These are common-mode rejection under each kind of
mismatch alone, recovery from a 200 mV electrode step over 20 s, and the output
baseline under an R-wave-like pulse train at 70 C. Each condition has a make
target, whose configuration in ``sweeps/`` includes the sign-off configuration
and adds corners or benches only. Every figure below comes from the transistor
schematics of all blocks (no block is drawn yet), in one run of the make target
of its section, and names that run by its date and by the revision that
``git describe --always --dirty`` gave. Each target keeps its runs, its log and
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

The figures come from the run of ``make cmrr_split`` on 2026-12-23 at revision
3ada485, on the transistor schematics. The table gives the worst (least),
median and sample standard deviation of cmrr_db over the 30 samples of each
corner.

=============================  ========  ==========  ===========  =========
Mismatch                       Corner    Worst (dB)  Median (dB)  Sigma (dB)
=============================  ========  ==========  ===========  =========
full                           tt        88.03       99.38        4.55
capacitors alone               tt_caps   96.56       111.47       9.38
transistor thresholds alone    tt_fets   92.12       99.32        7.15
all restated                   tt_kit    88.03       99.38        4.55
all at 1/100                   tt_small  108.92      109.65       17.96
=============================  ========  ==========  ===========  =========

Transistor threshold mismatch sets the median, and both kinds matter for the
worst sample. The worst sample of tt, tt_caps and tt_fets is sample 5, whose
capacitor share (96.56 dB) and transistor share (92.12 dB) together give the
88.03 dB of the full run. Capacitor mismatch alone is worst at 96.6 dB, close to the 98 dB that
the design review estimated for it (Radsil design review, section 2, case R5).
Every corner meets the cmrr row (at least 60 dB) and its stretch (80 dB).

1.3 Checks of the overrides
---------------------------

``scripts/cmrr_split.py`` reads the values of the same run and fails the target
unless both of these checks hold:

- tt_kit equals tt in every sample. The largest difference was 0 dB, so
  writing the coefficients after the models leaves the draws alone.
- tt_caps and tt_fets differ from tt in every sample. The least differences
  were 0.51 dB and 0.098 dB, so the zeroed coefficients took effect.

A test (``tests/test_cmrr_split.py``) also checks that every corner sets each
of the 23 coefficients of the kit's global model file to the intended value.

1.4 Resolution of the bench
---------------------------

If the common-mode output were linear in the mismatch, every sample of tt_small
would lie 40 dB above the same sample of tt. Fourteen samples rise by 37.5 to
57.8 dB, but sixteen rise by only 1.1 to 16.6 dB and end between 108.9 and
109.7 dB. The bench therefore does not resolve a CMRR above about 109 dB at tt.
The floor leaves the worst samples alone, but it limits the upper samples of
tt_caps and tt_fets and so their medians and sigmas. Its cause has not been
found.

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
on 2026-12-23 at revision 3ada485, on the transistor schematics. Every run
settled, and the table counts the times from the step.

=========  =====  =================  ============  =================
Corner     pulse  gain_before (V/V)  settle_s (s)  gain_final (V/V)
=========  =====  =================  ============  =================
tt         0      97.65              0.75          97.63
tt         1      97.65              0.15          97.61
slow_cold  0      97.48              0.85          97.32
slow_cold  1      97.48              0.15          97.45
=========  =====  =================  ============  =================

2.3 Offset after a release
--------------------------

A release samples the input at that instant, so the output starts with an
offset of the closed-loop gain times the input at the release, with opposite
sign, and then decays with RPR times CF. The table gives the last release of
each run, which is the power-up release without the pulse and the release after
the pulse with it.

=========  =====  ==========  =============  ==========  ======  =======  ============  ==========
Corner     pulse  release_s   vin (uV)       vos (mV)    ratio   tau_s    expected at   vos_end_mv
                                                                          20 s (mV)
=========  =====  ==========  =============  ==========  ======  =======  ============  ==========
tt         0      0.0180      -476.7         46.13       -96.8   5.20     none          176.4
tt         1      1.1331      470.3          -45.02      -95.7   5.49     -1.47         -1.59
slow_cold  0      0.0175      -500.0         48.48       -97.0   12.17    none          222.0
slow_cold  1      1.1325      500.0          -48.18      -96.4   8.69     -5.53         -5.45
=========  =====  ==========  =============  ==========  ======  =======  ============  ==========

The ratio is within 2% of the gain of 97.5 to 97.7 V/V, and the offsets after
the pulse decay to within 0.12 mV of the value that the fit predicts. Without
the pulse the fit covers only the second between the power-up release and the
step, and the step then sets the offset at 20 s. The pseudores bench gives RPR
of 1.45e13 and 2.08e13 ohm at tt and 1.93e13 and 2.89e13 ohm at slow_cold in the
two directions (``signoff sim signoff/radsil.toml pseudores --corner
tt,slow_cold`` on the same revision). With CF of 400 fF at tt and 453 fF at
slow_cold (the kit's model of a 14 um by 14 um unit), RPR times CF is 5.8 to
8.3 s at tt and 8.7 to 13.1 s at slow_cold. The fitted time constants lie up to
10% below the range at tt and within it at slow_cold. Note that they are fitted
to offsets of 45 to 48 mV, while the pseudores bench applies 10 mV.

Every offset right after a release, and every offset at 20 s without the pulse,
is above the specification's offset limit of 20 mV. The offset row itself is
judged at DC, and these are transients.

The table gives the differential output DC at later times, from the windows of
the same runs.

=========  =====  ========  ========  ========  =========  =========
Corner     pulse  1.15 s    2 s       5 s       10 s       19.95 s
=========  =====  ========  ========  ========  =========  =========
tt         0      772.1     428.7     292.4     230.5      176.4
tt         1      -45.1     -38.9     -22.3     -9.2       -1.6
slow_cold  0      1143.1    464.0     327.3     271.7      222.0
slow_cold  1      -48.2     -43.5     -30.2     -17.0      -5.4
=========  =====  ========  ========  ========  =========  =========

Without the EN pulse the gain returns within 1% in less than a second, but the
summing nodes keep the charge of the step, and the output still carries 176 mV
(tt) and 222 mV (slow_cold) at 20 s. With the pulse, the offset is that of the
sampled sine, and by the fitted decay it falls below 20 mV about 4.5 s (tt) and
7.6 s (slow_cold) after the release.

2.4 Output at 20 s
------------------

The table gives the differential and common-mode output over the last window.

=========  =====  ====================  ==================
Corner     pulse  OUTP - OUTN (mV)      common mode (V)
=========  =====  ====================  ==================
tt         0      176.4                 0.7028
tt         1      -1.59                 0.7002
slow_cold  0      222.0                 0.6903
slow_cold  1      -5.45                 0.6912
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

The figures come from the run of ``make offset_rwave`` on 2026-12-23 at
revision 3ada485, on the transistor schematics. The table gives the shift
against the specification's offset limit of 20 mV (the magnitude of the
differential output DC offset).

=========  ===============  ==========  ===========  ==============  =========
Corner     Output pulse     Shift (mV)  Linear (mV)  Nonlinear (mV)  Against
           (mV)                                                      20 mV
=========  ===============  ==========  ===========  ==============  =========
tt         190.0            -12.52      -6.16        -6.36           met
slow_cold  191.3            -13.50      -6.52        -6.98           met
fast_hot   188.0            -11.43      -5.67        -5.76           met
=========  ===============  ==========  ===========  ==============  =========

The baseline after each pulse, in mV, shows both shares building up with RPR
times CF. The columns marked x10 give ten times the baseline of the 0.2 mV
train.

=====  ========  ========  =========  =========  ========  ========
Pulse  tt        tt x10    slow_cold  slow_cold  fast_hot  fast_hot
                                      x10                  x10
=====  ========  ========  =========  =========  ========  ========
1      -8.91     -4.00     -8.60      -3.71      -9.04     -4.19
2      -11.45    -5.41     -11.70     -5.31      -10.87    -5.28
3      -12.18    -5.90     -12.83     -6.00      -11.25    -5.57
4      -12.39    -6.07     -13.24     -6.29      -11.34    -5.65
5      -12.46    -6.13     -13.39     -6.42      -11.37    -5.67
6      -12.48    -6.15     -13.45     -6.47      -11.39    -5.67
7      -12.49    -6.16     -13.47     -6.50      -11.40    -5.67
8      -12.50    -6.16     -13.48     -6.51      -11.41    -5.67
9      -12.51    -6.16     -13.49     -6.51      -11.42    -5.67
10     -12.52    -6.16     -13.50     -6.51      -11.43    -5.67
=====  ========  ========  =========  =========  ========  ========

Every baseline before the train is within 0.3 uV of zero. The shift settles
within about five pulses and stays under the limit at every corner, and the
nonlinear share is about half of it. These runs have no mismatch. The shift
adds to the offset left by a restore under mismatch, which is 11.9 mV worst of
30 samples at 70 C (Radsil README, section 2, Results), so the two together can exceed
20 mV. No run here combines them.

4 Running the sweeps
====================

Each target builds the netlists first and uses at most three cores. The times
are those of the runs above.

================  =================================================  ========
Target            Runs                                               Time
================  =================================================  ========
cmrr_split        5 corners of 30 samples of the cmrr bench          56 s
overload_run      4 transients of 20 s                               3.5 min
offset_rwave      3 corners of two 11 s transients                   14 s
================  =================================================  ========
