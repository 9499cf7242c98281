=======================
Radsil design review
=======================

1 Method
========

The plan was reviewed against the specification before any design work, and
each later change of the plan was reviewed again, against the specification and
the changed plan alone, before its design work. Each review worked concrete
cases through the plan at the worst corner (headroom, range, stability and
start-up, with real loads), recomputed the budgets the plan or change touched,
and reported only faults it could show with numbers. Single-device operating
points with the kit's models were the only simulations a review ran.

The tables below give each failing case in short, its severity, the fix or the
reason for none, the test or run that covers it, and where it stands. Unless a
row says otherwise, "met" and the figures refer to one ``signoff run
signoff/radsil.toml`` on revision 83c308e, with the OTA, CMFB and
pseudo-resistors extracted, at tt, slow_cold and fast_hot, and to
``signoff run signoff/radsil_devices.toml`` on the same revision for the rows
that read devices by name (headroom, noise of the sinks).

2 Review of the plan
====================

The plan was changed for every case below before design work. No limit of the
specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 22 18 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The standard pfet_01v8 needs a VSG of 0.9 to 1.1 V (1.13 V at ss, 0 C,
       W/L 25, 5 uA). With its gate at the 0.7 V common mode the pair's source
       sits at 1.6 to 1.7 V, leaving the tail no headroom at slow_cold. The DDA
       pairs fail the same way.
     - Blocks gain, function, noise, pm, cmfb_pm and startup at slow_cold, and
       offset at ss, 1.62 V, 70 C.
     - Input pair, DDA pairs and bias core mirror use pfet_01v8_lvt.
     - Row headroom (op bench: VSD - VDSAT of every current source at 0 C and
       70 C at each corner); rows gain_corners and function at slow_cold.
     - Met. Least margin 64.7 mV (fast_hot, 0 C); 71.9 mV at slow_cold and
       83.6 mV at ss, 1.62 V, 70 C, in the pseudo-resistors' sink.
   * - R2
     - The bias core's branch with the pfet mirror diode needs 1.83 to 1.92 V at
       ss, 0 C with the standard pfet, and the core nfet's VGS is 0.70 V with its
       source at VBE.
     - Blocks startup, and so every row, at slow_cold.
     - Low-threshold pfet mirror and nfets; design target 1.45 V at slow_cold.
     - Row startup at every corner; row bias_supply (bias bench DC sweep from
       1.2 V to 1.98 V: core current at 1.55 V against 1.98 V).
     - Met. Start-up 71 to 81 us; core at 1.55 V is 93.4 % at slow_cold, and
       93.2 % or more at every crossing (bias bench, ``make crossings``,
       Radsil at the crossings of the ranges, section 3).
   * - R3
     - A pseudo-resistor with a fixed gate drive gains 30 to 55 times in
       conductance from tt to fast_hot, so the lower corner reaches 4 to 6 Hz;
       gates tied to the element's own nodes give 1e17 to 1e18 ohm at
       slow_cold, below gmin.
     - Blocks f_low at fast_hot.
     - Four series low-threshold elements with gates lifted above a replica by
       a PTAT current times a res_high_po (section 5 for the gate bias as
       built).
     - Rows rpr_low, rpr_high and rpr_mismatch (pseudores bench); row f_low with
       the ac bench swept from 1e-5 Hz.
     - Met. RPR 2.5e12 to 1.05e14 ohm over the corners, 2.45e12 ohm worst of
       30 samples at 70 C; f_low 0.0033 to 0.16 Hz. At the crossings RPR is at
       least 2.0e12 ohm (pseudores bench, ``make crossings``, Radsil at the
       crossings of the ranges, section 3).
   * - R4
     - The noise budget assumed gm/ID of 36 and left the folding sinks at 8 uA
       with L of 20 um, whose flicker noise alone is about 4.9 uVrms.
     - Blocks noise and noise_stretch.
     - Budget at gm/ID 18: tail 30 uA, sinks 17 uA with two 20 um devices in
       series, 2 uA top sources, cmc on the top sources only.
     - Row noise at every corner, with each device group printed; row
       noise_sinks (at most 1.5 uVrms at tt).
     - Met. 1.15 to 1.18 uVrms over the corners; sinks 0.80 uVrms at tt.
   * - R5
     - With the pair's well on its common source the summing nodes follow 0.987
       of the electrode common mode, so capacitor mismatch limits CMRR only near
       98 dB and the OTA's own common-mode conversion sets the channel's CMRR.
     - Minor: aimed the stretch effort wrongly.
     - OTA common-mode rejection set by matching of sinks, top sources and the
       cmc path.
     - Row cmrr with 30 samples. A make target running the cmrr bench with
       capacitor mismatch alone and with transistor mismatch alone.
     - Met, 81.3 dB worst of 30 samples with the core extracted and 90.2 dB on
       the schematics (stretch 80 dB met). ``make cmrr_split`` gives 96.6 dB
       worst for capacitor mismatch alone (Radsil sweeps, section 1).
   * - R6
     - A 200 mV electrode step clips the outputs, and the summing nodes then
       discharge through femtoampere currents, so recovery takes seconds at tt
       and minutes at slow_cold.
     - Erodes margin; a ten-second record would stay clipped.
     - With EN low the summing nodes are tied to the outputs through at most
       1 Gohm; the restore is held after EN rises (section 4).
     - Rows restore_gain, restore_offset, restore_offset_mismatch and
       restore_switch. A make target with a 20 s transient and the step at tt
       and slow_cold, with and without a 10 ms EN-low pulse.
     - Rows met (sections 4 and 5). ``make overload_run`` records the 20 s
       recovery (Radsil sweeps, section 2).
   * - R7
     - 180 uS of gm at 5 uA is above the weak-inversion ceiling, so the upper
       corner and the thermal noise were optimistic.
     - Minor.
     - Budget restated at gm/ID 18.
     - Row f_high at every corner.
     - Met. 43.8 kHz at slow_cold.

3 Second review of the plan
===========================

A second reading of the plan and the specification gave one case, which held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 22 18 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - EN low removes the bias, so nothing drives OUTP and OUTN, and each restore
       path only shares charge between a summing node (about 40 pF) and a
       floating 5 pF output. After a 200 mV step about 145 mV stays between SP
       and SN; when EN rises, 10 mV of it calls for 1.26 V at the output, which
       clips again for minutes. No row applied a step.
     - Blocks recovery from overload; no locked row saw it.
     - The restore is held on after EN rises and after a supply ramp, with the
       OTA running, until the summing nodes have settled (section 4).
     - Rows restore_gain and restore_offset at every corner (200 mV step, 10 us
       EN-low pulse, then gain and offset), restore_offset_mismatch with 30
       samples at 70 C.
     - Fixed and met: 39.93 dB and at most 0.18 mV at the corners, 0.58 mV
       worst of 30 samples.

4 Change of the plan: restore and hold
======================================

The change answers S1 and the two reviews below; section 5 later replaced its
gate drive and soft release. In the plan, EN low turned
the pseudo-resistors fully on. The channel as built has no separate restore
switch. EN low, or the hold that follows EN rising or a supply ramp, pulls the
element gates to VSS, so the four elements of each half conduct (11 to 40 Mohm)
and the OTA, once biased, runs at unity DC feedback through them. During the
hold the replica is disconnected from the outputs. The hold is timed by an 8 pF
capacitor charged by a PTAT current from ib_pr, so it starts only once the bias
runs, and lasted 13.6 to 18.0 ms over the corners. A 4 pF capacitor on each
gate line was meant to let the gates rise over about 10 ms when the hold ends;
it did not (design notes 3.11).

4.1 Review of the first version (a separate restore switch)
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 22 18 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - The switch puts a second p+ diffusion on each summing node, which
       conducts about 3e-13 S at 70 C across RPR, so RPR at fast_hot falls to
       7.7e11 ohm.
     - Erodes f_low; breaks the RPR rule of 1e12 ohm.
     - No separate switch: the restore turns the elements themselves on.
     - Rows rpr_low, rpr_mismatch and restore_switch.
     - Fixed and met (section 2, R3).
   * - C2
     - The junction rule holds only at DC. With the well at the output, a large
       unipolar signal (R waves, 100 mV a side for 10 % of the time) forward
       biases the summing-node diffusion and rectifies about 13 fA, an estimated
       9 mV of output offset for each such diffusion at RPR of 1e12 ohm.
     - Offset in use; the offset row, with DC input, cannot see it.
     - Not fixed. With the switch gone one diffusion a node remains, about half
       the estimated error. Biasing the well at the summing node's DC level
       through a follower would remove it.
     - A make target with an R-wave pulse train at 70 C for several RPR CF.
     - Open. The target is built, and the baseline shifts by 11.4 to 13.5 mV at
       70 C, of which 5.8 to 7.0 mV is nonlinear (Radsil sweeps, section 3).
       Listed in pending.
   * - C3
     - The hold was 0.31 to 0.76 ms with mirror devices of a few square microns
       (23 % current sigma), close to the 0.2 ms it must cover.
     - Erodes the restore.
     - Hold of 13.6 to 18.0 ms, timer diode of 16 um2 and series devices of
       8 um2 each.
     - Row hold (at least 4 ms), row restore_offset_mismatch.
     - Fixed and met; the hold of section 5 lasts 16.9 to 24.0 ms at the
       corners.
   * - C4
     - The timer is emptied only by EN low. A supply dip to 1.0 to 1.3 V for
       100 us with EN high stops the bias core, but the timer stays above its
       threshold, so no hold follows.
     - Restore and start-up after supply events.
     - Not fixed. Emptying the timer while the core is off would cover it.
     - Rows dip_hold, dip_gain and dip_offset (dip bench, three dips with EN
       tied high) at every corner.
     - Fixed by the supply detector of section 5; met.
   * - C5
     - The loop during the hold (OTA at unity feedback through the restore into
       50 pF) was never checked for stability.
     - Not covered by pm or cmfb_pm.
     - stb bench measures both loops a second time with the timer forced empty.
     - Rows hold_pm and hold_cmfb_pm.
     - Met. At least 69.3 and 71.8 degrees.
   * - C6
     - Without mismatch the two halves are identical, so the restore row can't
       fail on offset.
     - Restore row weak.
     - Restore row under mismatch.
     - Row restore_offset_mismatch, 30 samples at 70 C.
     - Met, 0.58 mV worst. It found an offset of up to 24.4 mV from the
       elements' channel charge (design notes 3.9 and 3.11), removed by the
       gate ramp of section 5.
   * - C7
     - The kit's fets default to zero junction areas, and BSIM4 then uses a fixed
       1e-14 A a junction, which hides the real leakage.
     - Falsifies f_low, offset and noise on schematics.
     - Every device comes from the kit's symbols, which give AD, AS, PD and PS.
     - tests/test_netlists.py checks every transistor of every built netlist.
     - Handled.

4.2 Review of the second version (the elements as the restore)
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 22 18 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - Read with one inverter before the NAND, the restore line is low during
       the hold and high after it, which leaves no passband.
     - Would block every row.
     - The schematic has two inverters before the NAND, so the restore line is
       high from EN low to the end of the hold and low after it.
     - Rows restore_gain and function at every corner.
     - The case does not apply to the circuit as built; met.
   * - D2
     - The timer current given in the plan was wrong, and a hold of 5 to 12 ms
       is too short: after a supply ramp at ss, 0 C the summing nodes reach only
       0.37 V by 12 ms.
     - Blocks function and restore if their windows assume 12 ms.
     - Hold of 13.6 to 18.0 ms by simulation (pseudores bench); the restore
       bench measures from 50 ms.
     - Row hold; rows restore_gain and restore_offset. The summing nodes after
       a ramp come from one 80 ms run of the startup deck at slow_cold outside
       CI: 4.9 mV below the outputs at the end of the hold.
     - Met. That common-mode remainder then relaxes through RPR; a long startup
       run is not part of CI.
   * - D3
     - The replica's source is the output, and it drew 0.57 to 1.12 uA during
       the hold against 0.1 uA in use, so a mismatch of that step shows as
       offset after the release.
     - Erodes restore_offset.
     - During the hold two nfets open the replica's sink and lift, so nothing
       is drawn from the outputs; in use the replica carries 25 nA.
     - Rows restore_offset and restore_offset_mismatch.
     - Fixed and met.
   * - D4
     - As C4: the timer is reset only by EN.
     - As C4.
     - As C4.
     - As C4.
     - As C4.
   * - D5
     - With junction areas RPR at fast_hot is about 1.1e12 ohm, and with 11 %
       sigma of ln R its 3-sigma value falls below 1e12 ohm.
     - Erodes f_low margin.
     - RPR with the real bias and areas is 1.8e12 ohm at fast_hot; the lift is
       set for 1.45e13 ohm at tt.
     - Rows rpr_low and rpr_mismatch; row f_low.
     - Met. 2.45e12 ohm worst of 30 samples at 70 C; f_low 0.16 Hz at
       fast_hot.
   * - D6
     - As C5: the loop during the hold adds up to 27 degrees of lag at
       fast_hot.
     - Low.
     - As C5.
     - Rows hold_pm and hold_cmfb_pm.
     - Met.

5 Change of the plan: gate bias, hold sequence and supply detector
==================================================================

Three faults of the pseudo-resistor block led to this change (section 6, L6
and repairs 2 and 4). The replica network loaded each output with about
25 Mohm, because the output conductances of its sink and lift source reached
the output through the replica diode. The replica current was the small
difference of two large, poorly matched currents, and the gate lines were
stepped from VSS to their use level in about 10 us, so the release left
channel charge on the summing nodes and pulled on the output common mode. A
supply dip with EN high did not run the hold again.

As built after the review below, one gate-bias network serves both halves.
A pfet mirror drives 0.3 uA into GEL, a res_high_po of 0.35 by 1250 um runs
from GEL down to GREF, and a pfet_01v8_lvt replica (12 x 10/2 um) with its
source and n-well on VOCM feeds GREF, which a cascoded nfet sink of 3.5 units
of 0.1 uA pulls down. The network draws 21 to 50 nA from VOCM (pseudores
bench, revision 83c308e) and nothing from the outputs, and it runs through the
hold as in use. The elements of both halves share one gate line,
which an nfet joins to GEL in use and another to the ramp node VRAMP during
the hold. The hold has two timers: the first keeps the gate line at VSS, so
the elements are fully on, and the second then raises it slowly, so the
elements turn off while their channel charge still drains to the output; the
gate line is switched to GEL at the release. A pfet_01v8_hvt pull-up against
a 1 Mohm res_high_po pull-down makes the node LIVE, which is high above
about 1.3 to 1.45 V whether the bias runs or not, and EN and LIVE together
empty the first timer, which empties the second. The port list of
radsil_pseudores gains vocm.

The changed plan was reviewed against the specification and that plan
alone, before its design work, with single-device operating points of the
kit's models. The table gives the review's findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 22 18 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - With the network referred to each output, GREF sits one replica VSG
       below the output, so the cascoded sink leaves saturation once an
       output falls below 0.52 to 0.69 V over the corners (0.635 V at
       slow_cold), and the load on the output rises from 1.6 nS to 51 nS at
       0.55 V and 110 nS at 0.50 V.
     - Erodes loop gain and linearity on negative swings.
     - The network is referred to VOCM and shared by both halves, so it no
       longer follows the output (the reviewer's proposal).
     - Row out_load (pseudores bench: the resistance that the block adds on
       an output from 0.45 V to 1.26 V, at least 1e10 ohm); rows loop_gain
       and ota_gain.
     - Fixed and met.
   * - E2
     - On the high side GEL follows the output 0.18 to 0.40 V above it, so
       the lift mirror runs out of room: 22 nS at an output of 1.0 V and
       274 nS at 1.27 V at fs, 70 C, 1.62 V.
     - Erodes loop gain on positive swings; the 50 mV rule fails at the
       fast-hot low-supply crossing.
     - As E1: GEL is static, 0.58 to 1.10 V.
     - Row out_load at 1.26 V; row headroom (op bench, with the lift mirror
       and the sink and its cascode in its list).
     - Fixed and met.
   * - E3
     - The detector's pull-down was a mirror of the bias it watches. At
       1.0 V the hvt pull-up gives 1.5 to 44 nA and the pull-down about
       2.2 nA at ss, 0 C with high resistors, a ratio of 1.07.
     - Blocks the dip rows at slow_cold; undecided at fs.
     - A 1 Mohm res_high_po pull-down, independent of the bias.
     - Rows dip_hold, dip_gain and dip_offset at every corner (dip bench,
       cases 1 to 3), and the dip bench at the fifteen crossings
       (``make crossings``).
     - Fixed and met.
   * - E4
     - With a bias-mirror pull-down LIVE follows the supply as soon as it
       returns, so a fast return from 0 V did not empty the timer, and VT
       kept 0.535 to 0.61 V, near the inverter's trip.
     - Erodes the 0 V dip rows; no hold after short 0 V dips.
     - As E3: LIVE stays low until the supply exceeds the trip.
     - Rows dip_hold, dip_gain, dip_offset, case 2 (0 V for 1 ms) and case 3
       (0 V for 100 us).
     - Fixed and met.
   * - E5
     - The replica current was 14.5 to 21.5 nA with a sigma of about 4.5 nA
       from mirror mismatch.
     - Low (yield).
     - A sink of 3.5 units against a lift of 3, so the replica carries 21
       to 50 nA.
     - Rows rpr_mismatch (30 samples at 70 C) and rpr_high; the pseudores
       bench prints replica_na.
     - Fixed and met.
   * - E6
     - The nfet joining the gate line to GEL passes levels above about 1.1 V
       only in subthreshold, so a gate line following the output would lag.
     - Low.
     - With E1 the gate line is static, and the switch only has to settle
       after the release.
     - Rows rpr_low and rpr_high, measured through the switch.
     - Fixed.
   * - E7
     - Several figures of the changed plan did not match the kit: the lift
       resistor, the hvt current, the hold (19 to 34 ms estimated, not 15 to
       22 ms), the ramp rate and the timer source.
     - Low.
     - The figures in this document and the README are taken from the
       benches.
     - Row hold (pseudores bench) at every corner and at the crossings.
     - Fixed. The hold lasts 13.6 to 30.0 ms over corners and crossings.
   * - E8
     - Undecided: with a trip of 1.24 to 1.36 V, a supply ramp slower than
       about 20 mV/ms would release the hold below 1.62 V.
     - Undecided.
     - The detector's trip is raised to 1.3 to 1.45 V by the 1 Mohm
       pull-down (E3).
     - ``make slow_ramp`` (Radsil sweeps, section 4): ramps of 100 us, 100 ms
       and 1 s at tt, slow_cold and the sf and fs crossings at 1.62 V.
     - Held. On a 1 s ramp the hold ends at 1.36 to 1.49 V, and gain and
       offset afterwards are those of a fast ramp (offset at most 0.18 mV).

6 Review of the step that closes the corners and draws the core
===============================================================

A review of this step read the specification, the plan with its layout
section, the landed netlists, benches and configuration, and the work of the
step; it simulated nothing. Its cases L1 to L6 are below, followed by six
repairs of the landed design and benches found by reading their figures
against each other (M1 to M6). Each was accepted; no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 22 18 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - Extraction renumbers devices, so the op bench and the OTA bench, which
       read devices by name, void their runs once the core is extracted, and
       the noise grouping script prints 0 for the sinks and passes falsely.
     - Blocks rows; one row passes falsely.
     - Rows headroom and noise_sinks move to signoff/radsil_devices.toml, on
       schematics only; the OTA bench reads no device; the grouping script
       fails when the sinks group gets no device.
     - Rows headroom and noise_sinks in that configuration; a test of the
       grouping script with an empty sinks group
       (tests/test_noise_groups.py).
     - Fixed.
   * - L2
     - The planted circuit fault shortened the lift resistor in the
       pseudo-resistor schematic, which the extracted layout replaces, so it
       would no longer be caught.
     - Blocks the fault count.
     - The circuit fault now gives the ib_pr output of the bias, which stays
       schematic, the mult of its neighbours (10 instead of 1).
     - The [[fault]] entry of signoff/radsil.toml, caught by row rpr_high.
     - Fixed and caught.
   * - L3
     - Rows of long fingers in one tap ring leave inner diffusion 17 to 21 um
       from a tap (LU.2, LU.3), and dummies that abut a row ending on a drain
       form an extra device.
     - Blocks DRC of the OTA.
     - Tap strips between rows; fingers in source-drain-source units.
     - DRC and LVS of radsil_ota in signoff/radsil_core.toml.
     - Fixed: every row of the pair and of the sinks has its own tap ring, so
       a tap lies on both sides of each row; DRC and LVS pass.
   * - L4
     - A configuration listing only the three drawn cells voids the benches
       that instantiate the bias and the capacitor network, and the CMFB
       bench used ideal elements in their place.
     - Blocks rows of the drawn-block configuration.
     - signoff/radsil_core.toml also lists radsil_bias and radsil_capfb as
       schematic-only cells; the OTA and CMFB benches instantiate the real
       bias, capacitor network and pseudo-resistors.
     - The rows of signoff/radsil_core.toml, and rows ota_gain and cmfb_pm of
       the channel's configuration.
     - Fixed. signoff fails a row of a configuration of kind analog whose
       bench holds an undrawn cell, so the rows of radsil_core.toml use
       benches that hold the drawn blocks with a bias and feedback network
       of kit resistors and MIM units (benches/blocks/kit_neighbours.spice);
       the benches with the real bias and capacitor network carry the rows
       of the channel's configuration. All rows met.
   * - L5
     - A row's ``at`` moves only supply, temperature and parameters, so process
       and passive crossings cannot be rows of the main configuration.
     - Blocks the route for keeping a crossing.
     - Supply and temperature crossings of ss and ff become rows with ``at``;
       the others go into a separate configuration, or are listed.
     - ``make crossings`` (Radsil at the crossings of the ranges). No crossing
       missed a row after the changes of section 5, so no crossing had to be
       kept as a row.
     - Met.
   * - L6
     - The channel's loop gain at 100 Hz was 32.7 dB, 13 dB under what the OTA
       and the feedback factor predict, because the replica network loaded
       each output with about 25 Mohm.
     - Erodes the gain and the OTA's loaded gain.
     - Section 5: the gate bias hangs on VOCM and loads no output.
     - Row loop_gain (stb bench, at least 40 dB); row out_load; row ota_gain
       on the loaded OTA bench.
     - Fixed and met.
   * - M1
     - The supply bench averaged from 2.5 to 3 ms, inside the hold, not after
       it as its comment said.
     - Wrong figure for the supply row.
     - The bench averages from 45 to 50 ms and prints how long before its
       window the hold ended.
     - Row supply_window (at least 1 ms); test_supply in
       tests/test_benches.py.
     - Fixed and met.
   * - M2
     - The startup figure stopped at 2 ms. The release of the hold moved the
       output common mode by about 36 mV at tt.
     - Erodes the start-up row's meaning.
     - The startup bench runs to 45 ms, includes the release in its settling,
       and prints the common-mode error from the release on; the release of
       section 5 moves nothing.
     - Rows startup and release_cm (at most 20 mV); startup tests on a
       stand-in with a known release bump.
     - Fixed and met.
   * - M3
     - A release with a signal running samples the input, so the output
       starts with the gain times the instantaneous input as offset.
     - Behaviour to state.
     - Stated in the README's design notes.
     - ``make overload_run`` (Radsil sweeps, section 3).
     - Shown.
   * - M4
     - The offset after a restore reached 11.9 mV under mismatch while the
       static offset was 0.37 mV. It came from the nfet and standard pfet
       mismatch of the replica network and the lift, which moved the halves'
       gate lines up to 60 mV apart, stepped in 10 us at the release. The
       restore bench at tt and 70 C over 30 samples on revision 706e58a,
       with one kind's threshold mismatch zeroed by a parameter after the
       models as make cmrr_split does, gave 11.9 mV worst with all, 5.6 mV
       without the nfet_01v8 and 8.6 mV without the pfet_01v8 mismatch, and
       13.4 mV without the lvt pfet's.
     - Erodes restore_offset_mismatch.
     - Section 5: one shared gate line, raised slowly before the release.
     - Row restore_offset_mismatch (30 samples at 70 C).
     - Fixed and met.
   * - M5
     - The CMFB block bench used ideal capacitors and resistors, and the OTA
       bench ideal bias sources.
     - Against the rule that resistors and capacitors are the kit's.
     - Both benches instantiate the real neighbours.
     - Rows ota_gain and, in the drawn-block configuration, cmfb_pm.
     - Fixed and met.
   * - M6
     - As L6, seen from the loop gain against the OTA bench.
     - As L6.
     - As L6.
     - As L6.
     - As L6.

7 Review of the model-and-datasheet step
========================================

A review of this step read the specification, the plan, the landed design and
the work items of this step and the one before it; it simulated nothing. Its
cases are numbered N1 to N5 here (M1 to M5 in that review's own table). Each
was accepted and the work item changed; no limit was eased. The figures come
from ``signoff sim signoff/radsil.toml model`` at tt, slow_cold and fast_hot on
revision 00d5b1d (core extracted).

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 22 18 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - N1
     - One feedback capacitor drawn as two units moves the transistor gain
       to about 36.4 dB, and a model that takes its gain from the patched
       network moves with it, so the model row alone cannot catch it.
     - Blocks the model fault.
     - Project row model_gain on the model's own gain from its block
       parameters. The extraction takes each half on its own and accepts
       unequal halves.
     - The [[fault]] tests/faults/cf_two_units.patch, aimed at
       spec:model_gain. On the patched copy at tt the model gave 36.447 dB
       and the channel 36.444 dB.
     - Caught.
   * - N2
     - The OTA costs only about 0.2 dB of the 40 dB, so a model with no
       loop-gain term passes the 0.3 dB row.
     - Erodes margin.
     - Loop gain from the loaded open-loop OTA bench at 100 Hz times the
       feedback factor from the capacitor network and the OTA's input
       capacitance, compared with the channel's Tian loop gain in the same
       command.
     - Project row model_loop_gain (at most 1 dB): 0.008, 0.011 and
       0.011 dB at tt, slow_cold and fast_hot.
     - Met.
   * - N3
     - The restore bench pulls EN low 2 ms after the step, so the model's
       recovery without EN is never compared.
     - Erodes margin.
     - The summing nodes are states of the model, discharged through the
       elements' current against voltage from the pseudo-resistor block,
       with the loop open while an output is clipped.
     - ``make model_compare`` against ``make overload_run`` at tt and
       slow_cold (Radsil sweeps, section 6).
     - Recorded, with the differences stated.
   * - N4
     - The model had no supply input, so the hold after power-up and after
       a dip was missing from chip simulations.
     - Erodes margin.
     - A real VDD input. The timers empty below v_live, the supply at which
       the pseudo-resistor block's timers empty, and the hold is t_hold from
       its transient.
     - ``make model_compare``: the model's release 24.18 ms after the
       supply ramp at tt against 24.20 ms in the startup bench.
     - Recorded.
   * - N5
     - signoff labels a channel figure "schematic" whenever a listed cell
       has no layout, so a datasheet built from its table would call every
       figure schematic.
     - Minor.
     - scripts/datasheet.py takes each figure's source from the layout keys
       and the cells that the row's bench holds.
     - tests/test_datasheet.py.
     - Met.

8 Change of the plan: balanced pseudo-resistors, soft release and supply detector
==================================================================================

A review of this change read the specification and the plan with its new
section 11, and checked it with small ngspice decks on the kit's corners and
the built elements. Its cases on the pseudo-resistors, the release and the
detector are below, with the numbers of that review (C, K and P), together with
the cases of the review of the landed channel that this change answers. Each
was accepted; no limit was eased. Unless a row says otherwise, the figures come
from ``signoff run signoff/radsil.toml`` and ``signoff run
signoff/radsil_detector.toml`` in ``.ci/run`` on a clean clone of revision
46b7665, with the OTA, the CMFB and the pseudo-resistors extracted, at tt,
slow_cold and fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 22 18 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - The elements conducted one way, because their gate line was referred
       to VOCM and their wells sat on the outputs. A train of 5 mV, 40 ms
       pulses moved the baseline by -74 mV after one pulse at tt, 70 C, and
       THD of 5 mVpp at 1 Hz was 1.6 to 1.7 %.
     - Serious.
     - Six back-to-back pairs a half, each with its well and sources on its
       own midpoint and its gate driven from that midpoint by a follower.
     - Rows rwave_nonlinear (at most 5 mV), thd_1hz (at most 1 %) and
       thd_10hz (at most 0.1 %): 1.84 mV, 0.037 % and 0.016 % at worst.
     - Met.
   * - C3
     - Every restore sampled the input at its release: a 2 us EN glitch left
       43 mV with a 2 mVpp 100 Hz input at tt.
     - Serious.
     - Soft release: the followers' level shift ramps from a start level
       taken from a start replica, so RPR rises over tens of milliseconds.
     - Row restore_signal (at most 5 mV, 1 s after a 10 ms EN pulse with the
       sine running throughout): 0.017 mV at worst.
     - Met.
   * - C4
     - The detector tripped at up to 1.525 V, so a 100 mV droop from 1.62 V
       restored the channel.
     - Erodes margin.
     - An hvt sense against a resistor that does not depend on the bias,
       hysteresis from a shorted part of the resistor, about 10 us of
       filtering from a 4 pF MOS capacitor, and no current with EN low.
     - Rows detector_trip and detector_ripple, and detector_trip_crossings
       in signoff/radsil_detector.toml.
     - Met, as P3.
   * - C5
     - ngspice gives the elements' junctions no noise at zero bias, so the
       noise figure missed 4kT/RPR when hot.
     - Minor.
     - The noise bench measures RPR and CIN on a probe block at the same
       corner and adds both halves' 4kT/RPR through CIN to the figure, which
       it prints apart as vn_elements_uvrms.
     - Row noise: 1.20 uVrms at worst, of which 0.33 uVrms from the
       elements; tests/test_benches.py checks the added term.
     - Met.
   * - K4
     - The mirror of the pseudo-resistor block was called common centroid
       without being one, and had no end dummies.
     - Minor.
     - The sref mirror is common centroid with the reference at its centre
       and end dummies. The ib mirror has end dummies, and its comment says
       which groups share its centroid and which do not.
     - Row rpr_mismatch: 8.2e12 ohm at worst (at least 1e12).
     - Met.
   * - P1
     - A gate ramp from VSS slow enough for a soft release reaches the 14 Hz
       point 167 to 288 ms after it starts, which fails restore_gain.
     - Blocks restore_gain.
     - The ramp starts at a level referred to the replica (the start
       replica), and only the remaining rise is slow.
     - Rows restore_gain and restore_signal: 40.10 to 40.28 dB and 0.017 mV at worst.
     - Met.
   * - P2
     - A chain of two pairs saturates as tanh(V / 2nUT), so one pulse leaves
       5.2 mV of nonlinear baseline at fast_hot, 70 C, and the figure depends
       on when it is read.
     - Blocks rwave_nonlinear at fast_hot.
     - Six pairs a half, and the row reads the mean from 0.5 s to 0.95 s
       after the pulse starts. rpr_low is checked at 70 C by rpr_mismatch.
     - Row rwave_nonlinear: 1.84 mV at worst.
     - Met.
   * - P3
     - The built detector tripped from 1.281 V to 1.550 V over the
       combinations of process, resistor corner and temperature.
     - Blocks detector_trip.
     - Window 1.10 V to 1.50 V.
     - Row detector_trip: 1.221 V to 1.349 V at the corners; detector_trip_crossings:
       1.165 V to 1.408 V at ss and sf with low resistors at 0 C and at ff and fs with
       high resistors at 70 C. Row detector_ripple: no restore at 1.62 V.
     - Met.
   * - P5
     - A gate held by a capacitor drifts by volts a second through switch
       leakage at 70 C.
     - Blocks a capacitive gate drive.
     - A follower on each pair, driven continuously, and a restore switch
       on each pair's gate.
     - Rows rpr_low, rpr_high and restore_offset: 6.8e12 ohm, 1.9e13 ohm and
       1.41 mV at worst.
     - Met.

9 Leakage of the pseudo-resistor wells
======================================

The case below came from a review of the landed channel with the kit's n-well
diode added on the pseudo-resistor wells. Its figures come from the wells
bench (``signoff sim`` on revision bf364f7, core extracted).

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 22 18 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W1
     - The wells' current crosses pairs in their limited direction, so the
       gain falls from 37 C on (20.79 dB at fast_hot).
     - Blocks gain when hot.
     - None in three attempts (design notes, section 8).
     - Row wells_gain.
     - Open, listed.
