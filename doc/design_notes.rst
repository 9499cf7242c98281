===================================
Radsil design notes: failures met
===================================

Each first cut that did not work is kept here with its cause and its fix. Unless
a note names another run, every figure comes from the transistor schematics, in a
``signoff sim`` run of the bench named in brackets at the corner named, on the
revision that made the fix. "The runs of README section 2" are the
``signoff run signoff/radsil.toml`` on revision 83c308e, with the OTA, CMFB and
pseudo-resistors extracted, and the ``signoff sim --schematic`` run of every
bench on the same revision. Figures of sections 1 and 2 without a corner are at
tt.

1 OTA and CMFB
==============

1.1 Outputs stuck at 1.7 V
--------------------------
The first nfet-cascode bias diode (1.2/4 um) set the cascode gates to only
0.72 V, so the folding nodes sat at 0.16 V and the sinks were in triode. A
narrower, longer diode (0.6/10 um) gives 0.95 V and folding nodes at 0.31 V
(ota bench, tt).

1.2 Top sources with 46 to 51 mV of headroom
--------------------------------------------
The pfet-cascode bias diode (1.5/2 um) was too strong. At 1.2/5 um the top
sources keep about 0.27 V and 110 mV of margin (ota bench, all corners).

1.3 DC gain of 80 dB
--------------------
Cascodes of 2 um length left the gain at 80 dB. At 5 um it is 88 dB (ota bench).

1.4 Output common mode 24 mV low at slow_cold
---------------------------------------------
Channel-length modulation of the 5 um bias mirrors moved the current that the
steered top halves must supply (ota bench). The ib mirror units moved to 10 um.

1.5 Common-mode loop margin fell to 75 degrees
----------------------------------------------
Moving the steered top halves to the 10 um unit put 1.1 pF on cmc. They stay on
small 7/5 um devices with a matching cmc diode (cmfb bench).

1.6 Start-up missed at fast_hot (282 us)
----------------------------------------
With only half of each top source on cmc, the CMFB transconductance was about
13 uS a side. While the summing nodes were still low after a supply ramp the
OTA needed more top current than the steered half could give, and the output
common mode stayed 20 to 22 mV high for about 280 us (startup bench, fast_hot).
Both halves of each top source now sit on cmc, which doubles the transconductance.
Start-up was 70 to 81 us at every corner and the common-mode loop kept 75 to 80
degrees (startup and stb benches, ``signoff run signoff/radsil.toml`` on revision
5d607e7, on the schematics).

1.7 DC gain of 74 to 76 dB with the real loads
----------------------------------------------
Biased by the bias block and loaded by the feedback network, the
pseudo-resistors and 5 pF as in the channel, the OTA has 75.07 dB of open-loop
gain at tt, 74.09 dB at slow_cold and 75.70 dB at fast_hot (ota bench). With
ideal bias currents and 5 pF alone it had 87.85, 87.89 and 87.37 dB. A copy of
the bench outside the project with the pseudo-resistor outputs moved to 0.7 V
sources reads 87.91, 87.26 and 87.74 dB, so the real bias costs at most 0.6 dB
and the rest is the output load of the pseudo-resistor block.

The replica's source is the output, so the output conductance of the replica's
sink and of the lift current source reaches the output through the replica
diode. Each output sees about 37 nS there, against about 11 nS of the OTA's
own, and the 4 um nfet of the sink gives 34 nS of it (AC current and operating
point of a copy of the bench outside the project, tt). The channel benches
always carried this load, so their figures do not move. The differential loop
gain at 100 Hz is 32.7 dB and the common-mode loop gain at 1 Hz is 50.1 dB
(cmfb bench, tt). Fixed by the gate bias of 3.10: the loaded gain is at least
87.24 dB on the schematics and 87.35 dB with the core extracted (ota bench, the
runs of README section 2).

2 Bias
======

2.1 Supply sensitivity of the core
----------------------------------
With the mirror pfets at 32/4 um and the core nfets at 16/4 um the core at
1.55 V (slow_cold) was only 91 % of its 1.98 V value. At 64/8 and 32/8 um it is
93 % (bias bench, slow_cold). Longer devices gave nothing more in the kit's model.

2.2 Load currents wrong after the EN edges
------------------------------------------
Trapezoidal integration rang after the EN edges and corrupted the load ammeters
for the rest of the run, although no node voltage moved. The bias, pseudores,
startup and restore benches use Gear integration.

2.3 False operating point after a transient
-------------------------------------------
A DC sweep run after the transient in the same control block settled at half
the core current (bias bench). A ``reset`` before the sweep fixes it.

3 Pseudo-resistors and restore
==============================

3.1 A replica diode alone cannot reach 1e12 ohm
-----------------------------------------------
With a low-threshold replica diode driving the element gates directly, the
replica's own leakage at VSG = 0 exceeded its 15 pA bias at fast_hot, so the
elements sat at VSG = 0 and gave 8.7e9 ohm (a one-element ngspice deck outside
the project, ff, 70 C). The elements need their gates above
their sources there. The gates are now lifted above the replica by a PTAT current
times a res_high_po, which is independent of threshold.

3.2 A standard-threshold replica has no headroom at slow_cold
-------------------------------------------------------------
A pfet_01v8 replica needs 0.65 V at picoamperes at ss and 0 C, which puts its
gate near 0.05 V, below what the nfet sink needs (the same deck, ss, 0 C). The low-threshold flavour with
the lift keeps the replica gate at 0.25 V or more.

3.3 Junction areas left at zero hide the leakage
------------------------------------------------
Without AD, AS, PD and PS the kit's fets use a fixed saturation current, which
gave a flat 4e12 ohm floor at every temperature. With the areas of the symbols
the chain's own leakage floor is 3.8e12 ohm at 70 C and far higher when cold
(a one-chain ngspice deck outside the project).
A test checks that every transistor of every built netlist carries its areas.

3.4 No model at ss for two long narrow sizes
--------------------------------------------
nfet_01v8 at 0.42/20 um and pfet_01v8 at 0.42/20 um stop ngspice at ss with a
negative Pclm in their bin. The timer uses 0.5/20 and 0.5/16 um instead.

3.5 A restore switch on the summing node halves RPR at 70 C
-----------------------------------------------------------
A separate pfet switch adds a second diffusion on each summing node, which leaks
about 3e-13 S at 70 C, across RPR (single-device runs of the review). There is no separate switch: the restore pulls
the element gates to VSS and turns the four elements fully on.

3.6 Hold of 1.4 ms in the first cut
-----------------------------------
The first timer mirror gave far more current than estimated, so the hold was
1.4 ms (a block deck with ideal bias currents outside the project, tt). Four series devices, a larger diode (8/2 um) and 20 capacitor units give
13.6 to 18.0 ms (pseudores bench, all corners).

3.7 Output common mode 12.6 mV low in the channel
-------------------------------------------------
The replicas drew 100 nA from each output, which the CMFB could only supply with
about 13 mV of error (op bench, tt). The replica now carries 25 nA.

3.8 Output common mode dragged to 0.59 V during the hold
--------------------------------------------------------
With the gates pulled to VSS the lift resistor pulled its current out of the
replica node, and the replica took it from the outputs, about 0.9 uA each. During
the hold the replica's sink and lift are now opened by two nfets, so no current
is drawn from the outputs (restore bench, tt).

3.9 Offset of 24 mV after the restore under mismatch
----------------------------------------------------
When the gates rose in microseconds, the channel charge of the elements was left
on the summing nodes, and its mismatch gave up to 24.4 mV of output offset
(restore bench, 30 samples at 70 C, in a whole ``signoff run``). A 4 pF capacitor
on each gate line was meant to let the gates rise over about 10 ms and brought the
worst of 30 samples to 11.9 mV. The lift current charged it in about 10 us, so it
did not slow the gates as meant (3.11), and it is removed.

3.10 The replica network loaded each output with 25 Mohm
--------------------------------------------------------
The replica followed its output, and its nfet sink (1/4 um, 0.4 uA) had a drain
conductance of 34 nS on a node that moves with the output, so the channel's loop
gain at 100 Hz was 32.7 dB where the OTA predicts 45.8 dB (stb bench, tt). A
cascode on the sink brought the load to 1 to 2 nS, but the review of the change
showed that an output swing of 0.1 to 0.2 V then took the sink or the lift
source out of saturation (design review, E1 and E2). The gate bias is now one
network referred to VOCM, which no output loads: the block adds at least
1.07e14 ohm on an output from 0.45 V to 1.26 V (pseudores bench, out_load_ohm),
and the loop gain is at least 44.35 dB on the schematics and 42.33 dB with the
core extracted (stb bench, the runs of README section 2).

3.11 The gate lines rose in 10 us, not 10 ms
--------------------------------------------
At the release the 4 pF gate capacitors were charged by the 0.4 uA lift current,
so the gate lines rose from VSS to their use level in about 10 us. The channel
charge of the elements was left on the summing nodes, and the replica pulled the
charging current from the outputs, a common-mode dip of 36 mV (startup bench run
to 40 ms, tt). The hold now has two timers: the first keeps the gate line at VSS,
the second raises it over 6 to 11 ms, and only then is the line switched to the
gate bias. The offset after a restore is at most 0.63 mV over 30 samples at
70 C on the schematics and 0.58 mV with the core extracted, and the output
common mode stays within 12.1 and 14.0 mV of VOCM from the release on
(restore and startup benches, the runs of README section 2).

3.12 One ramp from the start left the summing nodes low
-------------------------------------------------------
A first cut let the gate line follow the one timer from the start of the hold.
After a supply ramp the summing nodes start at 0 V and charge through the
elements, which turned off before they had charged: 0.22 V at slow_cold and
0.6 V at tt at the release (a startup deck run to 40 ms outside the project).
The second timer keeps the gate line at VSS through the whole of the first, and
the summing nodes reach 0.68 to 0.71 V.

3.13 The gate line overshot to 1.7 V at the release
---------------------------------------------------
With the lift source switched off during the hold, its drain rose to VDD and
dumped its charge on the gate line when it was switched back, and the replica
node, left floating, jumped 0.3 V, which moved the output common mode by 15 to
21 mV (same deck, tt). The gate-bias network now runs through the hold as in
use, and only the gate line is switched.

3.14 The sink 48 mV over saturation at fast_hot, 0 C
----------------------------------------------------
With a 40/1 um cascode the sink's own drain sat 48 mV above its saturation
voltage (op bench, fast_hot at 0 C). A 100/1 um cascode raises it to 65 mV or
more. At the sf crossing the replica then left the cascode only 12 mV (make
crossings), and a wider replica (12 x 10/2 um) with a 3-unit lift over
1.25 Mohm restored at least 64 mV everywhere (op bench at the corners and at the
sf, fs and ff crossings).

3.15 A supply detector pulled down by the bias it watches
---------------------------------------------------------
The first supply detector set an hvt pull-up against a mirror of the bias
current. Both fade at 1.0 V, and at ss, 0 C with high resistors their ratio was
1.07, while a fast return from 0 V read as good before the bias had started
(design review, E3 and E4). A 1 Mohm res_high_po now pulls the detector down,
independent of the bias; the dip rows hold at every corner and crossing.

4 Channel and benches
=====================

4.1 Restore offset of 29 mV at typical
--------------------------------------
The 100 Hz sine ran through the release of the restore, and its value there was
held on CF as offset, as in any AC-coupled amplifier (29 mV, restore bench, tt).
The restore bench now starts its sine after the hold.

4.2 Start-up measured from a false initial state
------------------------------------------------
With all nodes at zero at the start, the electrode step charged CIN through the
summing nodes and lifted them to the electrode voltage, far from any real
power-up (startup bench, slow_cold: 990 us). The startup bench now starts with
CIN charged to the electrode voltage and the summing nodes at 0 V.

4.3 Overlapping symbols shorted nets
------------------------------------
Two devices of the pseudo-resistor schematic were placed at the same point, so
xschem joined their pins and exited with code 10 after writing the netlist. The
devices were moved, and make deletes a netlist whose netlister failed.

4.4 Noise integrated to 447 Hz
------------------------------
A sweep of 20 points a decade from 1 Hz ends at 447 Hz, short of 500 Hz. The
noise bench sweeps linearly from 1 Hz to 500 Hz in 1 Hz steps.

4.5 Control-language traps
--------------------------
In ngspice's control language ``>`` in a ``let`` is an output redirection and a
word in ``if`` is a vector name. The benches use ``gt``, ``le`` and numbers.

4.6 A re-arm measured from the end of the dip
---------------------------------------------
The dip bench first looked for the restore line rising after the dip ended, but
the detector empties the timers and raises it during the dip itself, so the
measure found nothing (dip bench, tt). It now looks from the start of the dip.

4.7 Control-language vectors belong to one plot
-----------------------------------------------
A vector made by ``let`` belongs to the plot that was current, and each new
operating point makes a new plot, so a value kept across several ``op`` runs was
lost (pseudores bench). The bench keeps each plot's name and reads
``{$plot}.vector``.

5 Layout
========

5.1 Output common mode 19 mV low with the CMFB extracted
--------------------------------------------------------
The layout drew the cmc diode (7/5 um) as two fingers of 3.5 um, while the top
sources it mirrors into stay single fingers of 7 um. The kit's model bins the
threshold by finger width, so the ratio moved, the top sources gave less
current at the DDA's balance, and the output common mode sat 11.5 mV (tt) and
19.2 mV (slow_cold) below VOCM, against the 20 mV band of the startup and
release rows (startup bench, the drawn core extracted). The schematic now has
the cmc diode as the layout does, in two fingers, with the total width trimmed
to 6.25 um, and the layout's fingers are 3.125 um. The error is 4.2, 6.3 and
14.0 mV at tt, slow_cold and fast_hot (startup bench, extracted core).

5.2 The pair's gate capacitance and the summing-node wiring
-----------------------------------------------------------
The schematic took 10 fF of wiring on each OTA input and 10 fF on each summing
node between the capacitor array and the OTA. The extracted OTA puts 721 fF
(inp) and 723 fF (inn) of wiring on its inputs, mostly to the pair's common
source (348 fF), to its own drains (175 fF) and from one input to the other
(141 fF), because the metal of each source and drain column runs beside the
gates. With the pair's own 10.69 pF the inputs carry 11.41 pF, 6.7% more than
the schematic, and the extracted pseudo-resistors add 0.46 fF on each summing
node. The larger input capacitance raises the noise gain: the noise rises from 1.14 to 1.16 uVrms
at tt and from 1.17 to 1.18 uVrms at slow_cold, and the upper corner falls from
45.5 to 43.8 kHz at slow_cold (noise and ac benches, schematic and extracted
core, the runs of README section 2). The estimate of 10 fF is kept for the
summing nodes in the channel netlist, because that wiring lies outside the
drawn cells.

5.3 A tap joined only through its well
--------------------------------------
The CMFB's two vdd tap strips were joined only through the n-well, so LVS
found a device that reached vdd through the well alone. Metal links join them.

5.4 Contact heads of a resistor in segments
-------------------------------------------
The lift resistor drawn as 20 segments of 62.5 um in series adds the contact
head of each segment, so the pseudo-resistance is 2 to 15% above the
schematic's (pseudores bench, extracted); 40 shorter segments gave 22%, so 20
are kept.

5.5 A timer diode split into fingers
------------------------------------
The timer diode (8/2 um) drawn as two fingers of 4 um moved the hold by 34%,
again through the width binning of the model. It is drawn as one finger.

5.6 Magic exits 0 after a script error
--------------------------------------
A layout script that stopped on a Tcl error left Magic's exit status at 0, so
an old GDS could pass the make rule. The rule removes the GDS first and fails
on an error line in Magic's log.

6 Model
=======

6.1 Model loop gain 2 dB above Tian's
-------------------------------------
The OTA's open-loop gain at 100 Hz times CF over CIN, CF and the OTA's input
capacitance with its outputs held (12.65 pF at tt) gave 45.1 dB, against the
channel's Tian loop gain of 43.1 dB. About 0.6 fF of the extracted OTA's own
coupling from each output to the opposite input gate, multiplied by its gain,
adds 13 pF of Miller capacitance at the summing node while the outputs move.
The model bench takes the input capacitance in the loaded open loop (25.9 pF)
for the loop gain, and the model carries the coupling as its own capacitor, so
the two agree within 0.011 dB at every corner (model bench on revision
00d5b1d, core extracted).

6.2 Offset decay 20% fast in the model
--------------------------------------
The element tables had 20 mV steps in VS and were interpolated at the same VS
between output levels 0.1 V apart, across which the current changes by orders
of magnitude. The offset after a release decayed with 14.7 s at tt against
18 to 19 s on transistors (make model_compare). The tables now have 5 mV steps
from 0.58 V to 0.82 V and levels every 0.05 V near VOCM, and are interpolated at
equal element voltage, which gives 18.3 s at tt (make model_compare on
revision 9c580cb). At slow_cold the model still decays 35 to 44% faster.

7 Balanced pseudo-resistors, soft release and supply detector
=============================================================

Figures of this section come from ``signoff sim --schematic`` runs of the bench
named on the revision of the fix, unless a note names the extracted core or a
block deck outside the project.

7.1 The elements conducted one way
----------------------------------
Four elements on one gate line referred to VOCM, with their wells on the
outputs, raised the VSG of the element at an output that rose, so a unipolar
R-wave was rectified (the review of the landed channel measured -74 mV after
one pulse at tt, 70 C). Each half is now six back-to-back pairs. Each pair has
its well and sources on its own midpoint and its gate driven from that
midpoint by a follower and a diode (0.42/20 um) carrying a PTAT sink current,
so the current is odd in the voltage across the pair. The baseline shift
beyond a linear high-pass is at most 1.84 mV at 70 C, and the THD of 5 mVpp
is at most 0.037 % at 1 Hz (pulse and thd benches, core extracted, in
``.ci/run`` on revision 46b7665).

7.2 A starved follower diode at fast_hot
----------------------------------------
The first follower diode was starved at ff, 70 C, so the level shift of each
pair no longer followed the replica (a block deck outside the project,
fast_hot). A 0.42/20 um diode at 0.1 uA keeps it set by the sink current (pseudores
bench, fast_hot).

7.3 A start branch that saturated
---------------------------------
A first soft release took its start level from a branch carrying 37 times the
replica current, whose source saturated (the same deck). The start level now
comes from a replica diode of its own (XMRS) at a higher current density, with
its own sink.

7.4 A ramp of 13 V/s
--------------------
The first ramp current, a plain copy of the bias, charged the 20 pF ramp
capacitor at 13 V/s, far faster than the soft release needs (the same deck,
tt). The ramp current is now divided by
a wide diode (80/1 um) into two 0.5/16 um devices in series, which gives the
e-folding time of RPR of 18 ms to 26 ms from the start of the ramp to the
14 Hz point (the same deck, all corners, with the 20 um elements of that
revision).

7.5 Midpoints pumped at the release
-----------------------------------
At the release the followers' gates step from VSS, and their gate-to-source
charge lifts the pair midpoints, briefly by up to 1.1 V to 1.9 V, and later in
the ramp by about 0.5 V (the same deck, tt and fast_hot). The lift is common
to both halves and returns within about 300 ms. The output common mode stays
within release_cm (startup bench), and restore_signal holds.

7.6 A current floor from the solver
-----------------------------------
Below about 1e-17 A the elements' currents in the block decks were set by
abstol and double precision, not by the devices. The pseudores bench
measures at 10 mV, where the current is far above that floor.

7.7 The kit's fets give little of the elements' thermal noise
-------------------------------------------------------------
.noise gave each half about a twentieth of 4kT/RPR at fast_hot, because the
elements sit at zero bias. The noise bench now measures RPR and CIN on a probe
block at the same corner and adds 4kT/RPR of both halves through CIN, 0.15 to
0.33 uVrms (noise bench, core extracted, in ``.ci/run`` on revision 46b7665).

7.8 A hold of 20 ms with one timer
----------------------------------
With the second timer gone, the soft release adds its own tens of
milliseconds after the hold, so the first timer's 20 capacitor units were cut
to 14, which hold the restore for 7.5 ms to 11.0 ms (pseudores bench,
extracted, revision 99e9007).

7.9 A supply detector 270 mV wide
---------------------------------
The hvt pull-up against a fixed 1 Mohm resistor tripped from 1.28 V to 1.55 V
over process, resistor corner and temperature. A narrower hvt sense (0.5/10 um)
against 2 Mohm moves the falling trip to 1.17 V to 1.41 V over the 30
combinations (a block deck outside the project), and a second 1 Mohm, shorted
while the supply is low, gives 80 mV to 100 mV of hysteresis. A 0.42 um wide
hvt sense has no model at ss, as in 3.4. The trip is 1.17 V to 1.41 V at the
corners and at the process and resistor crossings (detector bench, core
extracted, in ``.ci/run`` on revision 46b7665), and the detector draws
0.53 uA, 0.1 pA with EN low (a channel deck outside the project on the
schematics, tt, revision 1cae90d).

7.10 A start replica sink 42 mV from triode
-------------------------------------------
At the sf crossing at 1.62 V and 0 C the start replica diode (2/2 um) put its
sink only 41.5 mV above saturation (make crossings). A 4/2 um diode raises the
start level by about 20 mV and gives 66.6 mV (op bench at that crossing).

7.11 A comparison read as a redirection
---------------------------------------
In an ngspice ``let``, ``a > 0`` writes the value of ``a`` to a file named 0,
so the ripple bench first printed a voltage as its count of restores. The
benches compare with ``gt``.

7.12 Sources tied through the substrate only
--------------------------------------------
The first drawing of the new block matched by device count, but the full LVS
check of the sign-off refused it, because the sources of the nfet sinks, the
logic row, the detector's capacitor and the start replica reached their nets
only through the substrate or a well. Every such ring is joined with metal. A
via placed between two joined drains in the logic rows landed on a ring bridge
and shorted rst and enb to vdd, so those risers start on metal2.

7.13 A hold release that chattered once drawn
---------------------------------------------
With the block extracted, RST fell, rose and fell again within 10 us at the
end of the hold, because its wiring coupled back into the slowly rising timer
node, and the ripple bench counted two restores at tt and three at fast_hot
(the extracted core in ``.ci/run`` on revision fd1a795). A 1/2 um pfet from
VDD to the timer node, driven by the first timer inverter, now snaps the node
up once it crosses, and the ripple bench counts none (extracted, revision
0eb8399).

7.14 Start-up settling of 235 us at fast_hot
--------------------------------------------
After a supply ramp the summing nodes sit near 0.11 V while the restore
charges them through twelve elements, which conduct weakly at that level. At
fast_hot the output common mode then stays 20.0 mV above VOCM, just outside
the settling band, and settling took 235 us against 200 us (startup bench,
extracted, revision fd1a795). Elements of 0.42/10 um charge the summing nodes
twice as fast, and the settling is 80.6 us at worst (startup bench, extracted,
revision 99e9007). RPR halved with them, to 6.4e11 ohm at the fs crossing at
1.62 V and 70 C (make crossings), so the lift resistor went from 0.85 Mohm to
1.0 Mohm. The restore does not use the lift, so it keeps its speed, and the
settling is 74.7 us at fast_hot (startup bench, extracted, revision 9e18574).
RPR at the other corners rose by 2.7 to 3.3 times with the longer lift, but at
the fs crossing only to 9.2e11 ohm, still under the 1e12 ohm of rpr_low (make
crossings on revision 46b7665), which puts the lower corner near 0.4 Hz there.
The cause of the weak response at fs was not found. The miss is listed in
Radsil at the crossings of the ranges, section 4.

7.15 Slow recovery from a step without EN
-----------------------------------------
The balanced pairs' current saturates as the voltage across a chain grows, so
the charge that a 200 mV electrode step leaves on the summing nodes drains
slowly. Without an EN pulse the output still carries 50 mV at tt and 105 mV at
slow_cold 20 s after the step, and the gain takes 7.75 s to recover at
slow_cold (make overload_run on revision 46b7665, core extracted). The one-way
elements drained it in under a second. No fix was made: a 10 ms EN pulse
clears the step in 0.25 s, and the datasheet asks for one after every step or
overload.

8 Leakage of the pseudo-resistor wells
======================================

8.1 Summing nodes pulled down from 37 C on
------------------------------------------
Each element pair sits in an n-well tied to its midpoint, and the well's
reverse current to the substrate can only come from the output along the
chain. A balanced pair passes at most its saturation current away from its
midpoint, so the pair next to the output must carry the leakage of the five
wells beyond it. Magic's extraction gives a well its capacitance and no
junction, so no netlist carried that current. The wells bench adds the kit's
n-well diode (sky130_fd_pr__model__parasitic__diode_ps2nw) on every well inside
the block, with the drawn area and edge. A pair's well of 114 um2 and 54.3 um
leaks 0.46 fA at 27 C, 7.1 fA at 45 C and 205 fA at 70 C at 0.7 V (the card
alone in ngspice).

With the diodes the summing nodes fall and the 100 Hz gain is 20.79 dB at
fast_hot, 39.27 dB at tt and 39.92 dB at slow_cold. At tt it is 38.28 dB at
37 C, 36.89 dB at 45 C and 29.94 dB at 70 C, and at slow_cold's process and
supply 37.11 dB at 70 C. The collapse is common to both halves, so the DC
offset stays under 0.002 mV (wells bench, ``signoff sim`` on revision
bf364f7, core extracted).

No fix has been found. Three attempts were run on copies of the ac, wells
and pulse benches' ``signoff sim`` run folders of revision bf364f7 at 70 C
(core extracted), outside the project, with the extracted netlist of the
block edited as below and the kit's diode on every well that an attempt left
inside the block.

1. Element wells on the pair's follower source fk, which the follower's
   current source feeds from VDD. The well current no longer passes an
   element, but the elements' sources and drains are then reverse biased by
   about 0.2 V, and the kit's lvt 0.42/10 um element leaks 24 fA from its two
   junctions at ff and 70 C (one device alone). At fast_hot the summing nodes
   rise to 1.83 V and the gain is -7.7 dB, and 0.34 dB with the replica and
   start replica wells moved to their follower node too. The figures are the
   same without the well diodes.
2. Element wells on an ideal buffer of mk with an offset. An offset common to
   every well of both halves moves the summing nodes by 27 mV per mV at
   fast_hot, and 10 mV collapses the chain. Offsets of +0.5 mV and -0.5 mV on
   the two halves give 27 mV of differential output offset, and 1 mV gives
   54 mV. Two lvt 4/4 um followers at equal currents differ by -5 mV with a
   sigma of 3.8 mV (40 mismatch draws, ff, 70 C), so no buffer of this kind
   comes near the 0.3 mV needed.
3. Every element well of a half on that half's output, which the OTA drives.
   The DC state is restored (39.93 dB at fast_hot and at tt, 70 C). The
   junctions at the summing end then see the output swing, and a 5 mV pulse
   leaves 16.7 mV of nonlinear baseline at fast_hot and 32.6 mV at tt, 70 C
   (pulse bench, limit 5 mV, 1.84 mV and 0.19 mV on the present circuit).

At fast_hot the first pair passes about 55 fA away from its midpoint. With a
current sink on each of the five midpoints beyond it and no well diode, 10 fA
each leave the gain at 39.92 dB and 12 fA collapse it (wells bench copy, same run). Any
current into or out of a chain node shows at the summing node through the
chain's resistance (RPR 6.8e12 ohm at fast_hot). A chain that carried 1.2 pA
of well current a half needs about 20 times less resistance at fast_hot. The
lower corner would then hold only with about 20 times the feedback
capacitance, and the nonlinear baseline of a pulse, which scales with the
chain's current over the feedback capacitance, would need the same. The row
wells_gain stays listed in signoff/pending with 20.79 dB.
