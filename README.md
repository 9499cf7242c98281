# Radsil

Radsil is one capacitively coupled ECG and EEG channel on SKY130. A fully
differential folded-cascode OTA is closed around cap_mim_m3_1 capacitors in a
ratio of 100, so the gain is 40 dB and electrode DC never reaches the output.
The OTA's input pair is a large, long-channel low-threshold pfet pair in weak
inversion, its output common mode is held at VOCM by a differential-difference
pair (DDA), and pfet pseudo-resistors across the feedback capacitors set the DC
level of the summing nodes. A PTAT bias from pnp_05v5 and res_high_po, switched
by EN, feeds every block. The channel runs from 1.62 V to 1.98 V and 0 C to
70 C, with 10 kohm electrodes carrying up to 200 mV of differential DC and 5 pF
on each output.

## 1 Block diagram

```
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
```

OUTP - OUTN = +100 (ELP - ELN) in the passband. Cu is a 14 um by 14 um MIM
unit (400 fF typical).

## 2 Results

The table below gives every row of the specification and the rows that the
design adds, each with its worst value over the corners tt, slow_cold and
fast_hot, and over 30 fixed-seed mismatch samples where the row asks for them,
with the place of that worst value. Every figure comes from one
`signoff run signoff/radsil.toml` in `.ci/run` on a clean clone of revision
46b7665, in which the OTA, the CMFB and the pseudo-resistors are simulated from
their layout with extracted capacitance and the capacitor network and the bias
from their schematics (signoff labels such figures "on the schematic", because
two cells are not drawn). Every row is met, and the run ended SIGNOFF PASS.
The schematic-only figures of earlier revisions were not rerun on this one.
The datasheet (doc/datasheet.rst) gives every row at each corner with the
source and run of each figure, the curves, and the real-number model.

| Row | Figure | Limit | Worst, core extracted |
| --- | --- | --- | --- |
| noise | noise.vn_in_uvrms | at most 5 uVrms | 1.202 (fast_hot) |
| gain | ac.gain_db | 38.5 to 40.5 dB | 39.94 (tt sample 25) |
| f_low | ac.f_low_hz | at most 1 Hz | 0.06228 (fast_hot) |
| f_high | ac.f_high_hz | at least 1000 Hz | 4.468e+04 (slow_cold) |
| offset | offset.vos_out_mv | at most 20 mV | 0.6737 (tt temp=70 sample 12) |
| cmrr | cmrr.cmrr_db | at least 60 dB | 80.48 (tt sample 19) |
| pm | stb.pm_deg | at least 60 deg | 95.49 (slow_cold) |
| supply | supply.idd_ua | at most 100 uA | 48.3 (tt) |
| function_typical | function.gain_db | 38.5 to 40.5 dB | 39.94 (tt) |
| function | function.gain_db | 38.5 to 40.5 dB | 39.94 (slow_cold) |
| cmfb_pm | stb.cmfb_pm_deg | at least 60 deg | 70.88 (fast_hot) |
| startup | startup.settle_us | at most 200 us | 81.89 (slow_cold) |
| model | model.gain_error_db | at most 0.3 dB | 0.00999 (fast_hot) |
| gain_corners | ac.gain_db | 38.5 to 40.5 dB | 39.94 (slow_cold) |
| offset_corners | offset.vos_out_mv | at most 20 mV | 0.2105 (slow_cold temp=70) |
| bias_supply | bias.i_core_155_pct | at least 90 % | 93.36 (slow_cold) |
| ota_gain | ota.dc_gain_db | at least 75 dB | 87.35 (slow_cold) |
| rpr_low | pseudores.rpr_ohm | at least 1e+12 ohm | 6.77e+12 (fast_hot) |
| rpr_high | pseudores.rpr_ohm | at most 1e+16 ohm | 1.94e+13 (slow_cold) |
| restore_gain | restore.gain_db | 38.5 to 40.5 dB | 40.28 (tt) |
| restore_offset | restore.vos_out_mv | at most 20 mV | 1.408 (tt) |
| restore_offset_mismatch | restore.vos_out_mv | at most 20 mV | 2.547 (tt temp=70 sample 12) |
| rpr_mismatch | pseudores.rpr_ohm | at least 1e+12 ohm | 8.2e+12 (tt temp=70 sample 12) |
| restore_switch | pseudores.restore_ohm | at most 1e+09 ohm | 5.71e+07 (slow_cold) |
| hold | pseudores.hold_ms | at least 4 ms | 7.542 (fast_hot) |
| loop_gain | stb.loop_gain_db | at least 40 dB | 42.32 (fast_hot) |
| out_load | pseudores.out_load_ohm | at least 1e+10 ohm | 3.38e+14 (fast_hot) |
| release_cm | startup.release_cm_mv | at most 20 mV | 14.45 (fast_hot) |
| supply_window | supply.hold_clear_ms | at least 1 ms | 34.38 (tt) |
| dip_hold | dip.hold_ms | at least 4 ms | 7.515 (fast_hot dipcase=1) |
| dip_gain | dip.gain_db | 38.5 to 40.5 dB | 40.38 (tt dipcase=3) |
| dip_offset | dip.vos_out_mv | at most 20 mV | 0.9563 (tt dipcase=2) |
| hold_pm | stb.hold_pm_deg | at least 60 deg | 70.27 (fast_hot) |
| hold_cmfb_pm | stb.hold_cmfb_pm_deg | at least 60 deg | 71.94 (fast_hot) |
| detector_trip | detector.trip_v | 1.1 to 1.5 V | 1.221 (fast_hot) |
| detector_ripple | ripple.restores | at most 0 restores | 0 (tt vdd=1.62) |
| model_gain | model.gain_db | 38.5 to 40.5 dB | 39.94 (fast_hot) |
| model_loop_gain | model.loop_gain_error_db | at most 1 dB | 0.01901 (slow_cold) |
| rwave_nonlinear | pulse.nonlinear_mv | at most 5 mV | 1.837 (fast_hot temp=70) |
| thd_1hz | thd.thd_1hz_pct | at most 1 % | 0.03685 (fast_hot) |
| thd_10hz | thd.thd_10hz_pct | at most 0.1 % | 0.01629 (fast_hot) |
| restore_signal | release.vos_out_mv | at most 5 mV | 0.01736 (fast_hot) |

The stretch rows are printed and gate nothing. cmrr_stretch is met by 0.48 dB
at its worst sample.

Two rows read devices by name, so they are judged on the schematics alone, in
`signoff run signoff/radsil_devices.toml` in the same CI run: the headroom of
every current source (at least 50 mV) is 64.7 mV at fast_hot and 0 C, and the
noise of the folding sinks (at most 1.5 uVrms) is 0.80 uVrms at tt. The drawn
blocks pass DRC (KLayout and Magic) and LVS in `signoff run
signoff/radsil_core.toml`, which also gives, with each block extracted and its
neighbours built from kit devices, an OTA gain of 86.7 dB, a common-mode phase
margin of 71.6 degrees and a pseudo-resistance of 3.5e12 ohm at their worst.
`signoff run signoff/radsil_detector.toml` judges the detector's trip at four
process and resistor crossings at the ends of its range: 1.165 V to 1.408 V
(at least 1.10 V, at most 1.50 V).

The noise figure adds the elements' 4kT/RPR, measured at the same corner, to
what .noise gives, because the kit's fets give the elements almost no noise at
zero bias: 0.15 to 0.33 uVrms of the 1.17 to 1.20 uVrms.

## 3 Blocks

Each leaf is one xschem schematic, netlisted by `make` into `build/xschem/`.
The channel `netlist/radsil.spice` is hand-written SPICE above them and holds
the estimated wire loads between blocks. The OTA, the CMFB and the
pseudo-resistors are also drawn, each by one Magic script in `layout/`, which
`make layout` runs into `build/layout/`; their schematics carry no wire loads,
which the extraction of the drawn cells supplies.

| Cell | Contents | Ports |
|---|---|---|
| radsil | channel | elp eln outp outn vocm en vdd vss |
| radsil_ota | folded-cascode OTA with its own cascode bias | inp inn outp outn cmc ib vdd vss |
| radsil_cmfb | DDA sensing OUTP and OUTN against VOCM | outp outn vocm cmc ib vdd vss |
| radsil_capfb | CIN and CF of both halves | elp eln sp sn outp outn |
| radsil_pseudores | balanced pseudo-resistor pairs and their followers, gate bias, soft release, restore, hold timer, supply detector | sp sn outp outn vocm ib en vdd vss |
| radsil_bias | PTAT core, start-up, EN inverter, current outputs | en ib_ota ib_cmfb ib_pr vdd vss |

The bias block sinks 1.0 uA (ib_ota), 1.0 uA (ib_cmfb) and 0.1 uA (ib_pr) at
27 C from a diode-connected pfet in each client.

## 4 Design notes

The figures of this section come from the CI run of section 2, with the core
extracted, unless a sentence names another run.

**Input pair.** The pair is sky130_fd_pr__pfet_01v8_lvt, the low-threshold
flavour of the kit's 1.8 V pfet, not the standard pfet_01v8. The standard
device needs a VSG of 0.9 V to 1.1 V at these currents, so with its gate at the
0.7 V common mode its source would sit above a 1.62 V supply and the tail would
have no headroom at the slow, cold corner. The low-threshold pfet needs about
0.58 V there and also has a lower flicker coefficient. The CMFB pairs and the
bias core mirror use it for the same reason. Each pair device is 2000/2.5 um in
100 fingers, so its gate capacitance (10.7 pF) is near a quarter of CIN, which
was the noise minimum of a sweep of W at 15 uA.

**Pseudo-resistors.** Each half is a chain of six back-to-back pairs of
pfet_01v8_lvt of 0.42/10 um, from the output to the summing node. Each pair
has its sources and its n-well on its own midpoint, and its gate is driven from
that midpoint by a low-threshold source follower and a 0.42/20 um diode that
carries a PTAT sink current. The follower's level shift copies that of a
reference follower driven from a replica: a diode-connected replica with its
source and well on VOCM, lifted by a PTAT current times a 1.0 Mohm res_high_po.
So each pair sees the same gate drive whichever way its output moves, its
current is odd in the voltage across it, and RPR follows process and
temperature. The chain saturates only as tanh(V / 2nUT) with 2nUT near 0.3 V,
and a 5 mV, 40 ms R wave leaves at most 1.84 mV of baseline beyond a linear
high-pass's at 70 C (row rwave_nonlinear). The one junction on each summing
node, the drain of the last element in its pair's well, is reverse biased by
at most 0.1 uV at 70 C with 200 mV of electrode DC (the operating point of the
offset bench at the three corners on the netlists of the CI run, read by a
copy of the deck outside the project). The gate network hangs on VOCM, so it
loads neither output
(more than 3e14 ohm from 0.45 V to 1.26 V).

**Restore, hold and soft release.** With EN low a switch on each pair's gate
pulls it to VSS, which turns the elements fully on (16 to 57 Mohm). Because EN
low also stops the bias and the OTA, the restore is held on after EN rises, and
after a supply ramp, by a timer that a PTAT current charges (7.5 to 11 ms).
At its end the gates are handed to the followers, whose level shift starts
from a start replica at a higher current density and ramps over tens of
milliseconds to the working level, so the lower corner sweeps down past the
band instead of jumping. A 2 mVpp 100 Hz sine running through a 10 ms EN pulse
leaves at most 0.017 mV of offset 1 s later (row restore_signal), where the
earlier, sudden release left 42 to 81 times the input (make overload_run on
revision 54cff50, schematics). The timer, its
inverters, the detector's inverters and the EN inverter of the bias block are
the channel's only logic. It has no clock, so the logic bench, reset test and
digital flow of the sign-off do not apply.

**Supply dips.** A pfet_01v8_hvt sense with its gate on VSS against a 2 Mohm
res_high_po, with 1 Mohm more switched in once the supply is good, makes a
supply detector that does not depend on the bias. It trips on a falling supply
at 1.17 V to 1.41 V and lets go 80 to 100 mV higher, its sense node is filtered
by a 4 pF MOS capacitor, and EN low opens its resistor, so it draws nothing
then. A regulator droop to 1.52 V and 50 mVpp of ripple at 1.62 V restore
nothing (row detector_ripple), while a dip to 1.0 V for 100 us or to 0 V runs
the whole hold again, as EN does.

## 5 Building and testing

The project needs the SKY130 kit under `PDK_ROOT`, xschem, Magic, ngspice 45,
Icarus Verilog and Verilator, Python 3 with pytest and numpy, and `signoff`,
the project's sign-off tool.
signoff judges every row of the specification over corners and mismatch, and
the drawn blocks' DRC and LVS; its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that all that failed is listed in
`signoff/pending`. Four configurations are judged:

| Configuration | Kind | Judges |
|---|---|---|
| signoff/radsil.toml | models | every row of the specification and the channel's own rows, with the OTA, CMFB and pseudo-resistors extracted from their layout |
| signoff/radsil_core.toml | analog | DRC, LVS and extraction of the three drawn blocks, and one row on each with its neighbours built from kit devices |
| signoff/radsil_devices.toml | models | the rows that read devices by name (headroom, noise of the folding sinks), on the schematics |
| signoff/radsil_detector.toml | models | the supply detector's trip at the process and resistor crossings at the ends of its range |

Build the netlists and the layouts, and run the channel at typical:

    make netlist layout
    make typical

Run the project's tests and the whole sign-off, as CI does:

    make check

One bench at one corner while designing: `make bench BENCH=ac CORNER=slow_cold`.
The pictures of the drawn blocks in `doc/` come from their GDS by
`make pictures`, which needs a Python with the klayout module (`PYTHON_EXE`).

Run the block benches, the pseudores, function, headroom and supply-dip
benches once at each crossing of the supply and temperature ranges, outside
CI, and write their table to `doc/crossings.rst`:

    make crossings

The datasheet's results table, `doc/datasheet_results.rst`, is written from the
reports of the last whole sign-off run of each configuration in
`build/signoff/`, and its curves from the benches' own outputs in
`build/signoff/radsil/` and the model's record in `build/model/record/`. Either
target fails while an input is missing:

    make datasheet
    make plots

Four sweeps record the channel beyond the rows of the specification (Radsil
sweeps). Each runs in a few minutes at most on three cores and keeps its runs in
`build/sweeps/NAME`:

    make cmrr_split      # CMRR at tt under capacitor and transistor mismatch apart
    make overload_run    # 20 s after a 200 mV electrode step, with and without an EN pulse
    make offset_rwave    # output baseline under an R-wave-like pulse train at 70 C
    make slow_ramp       # gain and offset after supply ramps of 100 us to 1 s

The real-number model `model/radsil.sv` runs in Icarus Verilog, as the tests
run it, and in Verilator, which the two model targets use for their long
testbenches. Both read the same parameter file and draw the same noise.

    make model_compare   # restore, start-up and overload testbenches at tt and slow_cold
    make model_record    # ten-second ECG-like record on model/radsil_tt.params

`model_compare` takes the parameters of each corner from the model bench of the
sign-off (`signoff sim signoff/radsil.toml model`) and prints one table of the
figures, the overload ones from `scripts/overload.py` as for the transistors.

## 6 Open items

`signoff/pending` lists what is not built or not met. Three parts stand open
there: the eight-channel array with its shared bias, and the plan's rows swing
(the CMFB's common-mode range at slow_cold) and cmrr_nominal (CMRR with the
core extracted and no mismatch).

One built row is missed: wells_gain, the 100 Hz gain with the kit's n-well
diode on every well of the pseudo-resistor block, which no extracted netlist
carries. The wells' reverse current must cross the element pairs in their
limited direction, and the summing nodes fall from about 37 C on. The gain is
20.79 dB at fast_hot and 38.28 dB at tt, 37 C (wells bench, `signoff sim` on
revision bf364f7, core extracted). Three attempts at a fix missed other rows
(Radsil design notes, section 8), and none is in the circuit.

Outside CI, `make crossings` on revision 46b7665 missed one row: rpr_low at
the fs crossing at 1.62 V and 70 C, 9.2e11 ohm against 1e12 ohm, which still
puts the lower corner near 0.4 Hz there (Radsil at the crossings of the
ranges, section 4). The model releases the restore at once, where the
transistors release it softly, so a signal running through a release leaves
far more offset in the model than on the transistors (datasheet, section 8).
Without an EN pulse the balanced pairs drain the charge of a 200 mV electrode
step slowly, so 20 s later the output still carries 50 mV at tt and 105 mV at
slow_cold (make overload_run on revision 46b7665, core extracted, Radsil
sweeps, section 2). A 10 ms EN pulse clears it, and the datasheet asks for one
after every step or overload.

## 7 Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | pins, operating conditions, results with the source of each figure, curves, restore and hold |
| doc/datasheet_results.rst | the datasheet's results table, generated by `make datasheet` |
| doc/curve_*.png | the datasheet's curves, from `make plots` |
| doc/design_review.rst | failing cases found by review, with fix and covering run |
| doc/design_notes.rst | design failures met, with cause and fix |
| doc/crossings.rst | benches at the crossings of the ranges, generated by `make crossings` |
| doc/sweeps.rst | CMRR split, overload recovery, R-wave baseline and slow supply ramps, from their make targets |
| doc/layout_*.png | the drawn OTA, CMFB and pseudo-resistors, from their GDS by `make pictures` |
