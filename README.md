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
with the place of that worst value. The column "Extracted core" comes from one
`signoff run signoff/radsil.toml` on revision 83c308e, in which the OTA, the
CMFB and the pseudo-resistors are simulated from their layout with extracted
capacitance and the capacitor network and the bias from their schematics
(signoff labels such figures "on the schematic", because two cells are not
drawn). The column "Schematic" comes from
`signoff sim signoff/radsil.toml BENCHES --schematic` with every bench, on the
same revision, with every block from its schematic. Every row is met in both. The model row comes from the CI run on revision
9c580cb. The datasheet (doc/datasheet.rst) gives every row at each corner with
the source and run of each figure, the curves, and the real-number model.

| Row | Figure | Limit | Schematic | Extracted core |
| --- | --- | --- | --- | --- |
| noise | noise.vn_in_uvrms | at most 5 uVrms | 1.17 (slow_cold) | 1.18 (slow_cold) |
| gain | ac.gain_db | 38.5 to 40.5 dB | 39.95 (tt sample 28) | 39.93 (tt sample 28) |
| f_low | ac.f_low_hz | at most 1 Hz | 0.166 (fast_hot) | 0.162 (fast_hot) |
| f_high | ac.f_high_hz | at least 1 kHz | 45.5 kHz (slow_cold) | 43.8 kHz (slow_cold) |
| offset | offset.vos_out_mv | at most 20 mV | 0.397 (tt temp=70 sample 19) | 0.47 (tt temp=70 sample 5) |
| cmrr | cmrr.cmrr_db | at least 60 dB | 90.16 (tt sample 30) | 81.30 (tt sample 25) |
| pm | stb.pm_deg | at least 60 deg | 95.97 (slow_cold) | 95.38 (slow_cold) |
| supply | supply.idd_ua | at most 100 uA | 48.08 (tt) | 47.96 (tt) |
| function_typical | function.gain_db | 38.5 to 40.5 dB | 39.94 (tt) | 39.93 (tt) |
| function | function.gain_db | 38.5 to 40.5 dB | 39.94 (tt) | 39.93 (slow_cold) |
| cmfb_pm | stb.cmfb_pm_deg | at least 60 deg | 71.50 (fast_hot) | 71.53 (fast_hot) |
| startup | startup.settle_us | at most 200 us | 77.36 (slow_cold) | 81.17 (slow_cold) |
| model | model.gain_error_db | at most 0.3 dB | not run | 0.037 (fast_hot, revision 9c580cb) |
| noise_stretch | noise.vn_in_uvrms | at most 3 uVrms (stretch) | 1.14 (tt) | 1.16 (tt) |
| cmrr_stretch | cmrr.cmrr_db | at least 80 dB (stretch) | 90.16 (tt sample 30) | 81.30 (tt sample 25) |
| gain_corners | ac.gain_db | 38.5 to 40.5 dB | 39.94 (tt) | 39.93 (slow_cold) |
| offset_corners | offset.vos_out_mv | at most 20 mV | 0.000129 (tt temp=70) | 0.000927 (tt temp=70) |
| bias_supply | bias.i_core_155_pct | at least 90 % | 93.36 (slow_cold) | 93.36 (slow_cold) |
| ota_gain | ota.dc_gain_db | at least 75 dB | 87.24 (slow_cold) | 87.35 (slow_cold) |
| rpr_low | pseudores.rpr_ohm | at least 1e+12 ohm | 2.48e+12 (fast_hot) | 2.53e+12 (fast_hot) |
| rpr_high | pseudores.rpr_ohm | at most 1e+16 ohm | 9.11e+13 (slow_cold) | 1.05e+14 (slow_cold) |
| restore_gain | restore.gain_db | 38.5 to 40.5 dB | 39.94 (tt) | 39.93 (slow_cold) |
| restore_offset | restore.vos_out_mv | at most 20 mV | 0.185 (fast_hot) | 0.18 (fast_hot) |
| restore_offset_mismatch | restore.vos_out_mv | at most 20 mV | 0.625 (tt temp=70 sample 16) | 0.58 (tt temp=70 sample 12) |
| rpr_mismatch | pseudores.rpr_ohm | at least 1e+12 ohm | 2.25e+12 (tt temp=70 sample 23) | 2.45e+12 (tt temp=70 sample 12) |
| restore_switch | pseudores.restore_ohm | at most 1e+09 ohm | 4.03e+07 (slow_cold) | 4.03e+07 (slow_cold) |
| hold | pseudores.hold_ms | at least 4 ms | 15.79 (fast_hot) | 16.86 (fast_hot) |
| loop_gain | stb.loop_gain_db | at least 40 dB | 44.35 (fast_hot) | 42.33 (fast_hot) |
| out_load | pseudores.out_load_ohm | at least 1e+10 ohm | 1.07e+14 (slow_cold) | 2.22e+14 (tt) |
| release_cm | startup.release_cm_mv | at most 20 mV | 12.11 (fast_hot) | 13.98 (fast_hot) |
| supply_window | supply.hold_clear_ms | at least 1 ms | 23.16 (tt) | 21.84 (tt) |
| dip_hold | dip.hold_ms | at least 4 ms | 15.76 (fast_hot dipcase=1) | 16.83 (fast_hot dipcase=1) |
| dip_gain | dip.gain_db | 38.5 to 40.5 dB | 39.94 (tt dipcase=2) | 39.93 (slow_cold dipcase=1) |
| dip_offset | dip.vos_out_mv | at most 20 mV | 0.186 (fast_hot dipcase=2) | 0.18 (fast_hot dipcase=1) |
| hold_pm | stb.hold_pm_deg | at least 60 deg | 70.81 (fast_hot) | 69.33 (fast_hot) |
| hold_cmfb_pm | stb.hold_cmfb_pm_deg | at least 60 deg | 71.83 (fast_hot) | 71.84 (fast_hot) |

Two rows read devices by name, so they are judged on the schematics alone, in
`signoff run signoff/radsil_devices.toml` on the same revision: the headroom of
every current source (at least 50 mV) is 64.7 mV at fast_hot and 0 C, and the
noise of the folding sinks (at most 1.5 uVrms) is 0.80 uVrms at tt. The drawn
blocks pass DRC (KLayout and Magic) and LVS in `signoff run
signoff/radsil_core.toml`, which also gives, with each block extracted and its
neighbours built from kit devices, an OTA gain of 86.7 dB, a common-mode phase
margin of 72.3 degrees and a pseudo-resistance of 2.3e12 ohm at their worst.

The noise bench of the devices configuration also prints each device group's
share on the schematics. At tt the folding sinks give 0.80 uVrms, the input
pair 0.64, the 10 kohm electrodes 0.41, the top sources 0.28, the cascodes 0.09
and the pseudo-resistors 0.001 uVrms. The tail, the CMFB and the bias add
nothing without mismatch, because their noise is common mode, and so does the
pseudo-resistors' gate bias, which drives both halves through one gate line.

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
| radsil_pseudores | pseudo-resistors, their gate bias, restore, hold timers, supply detector | sp sn outp outn vocm ib en vdd vss |
| radsil_bias | PTAT core, start-up, EN inverter, current outputs | en ib_ota ib_cmfb ib_pr vdd vss |

The bias block sinks 1.0 uA (ib_ota), 1.0 uA (ib_cmfb) and 0.1 uA (ib_pr) at
27 C from a diode-connected pfet in each client.

## 4 Design notes

**Input pair.** The pair is sky130_fd_pr__pfet_01v8_lvt, the low-threshold
flavour of the kit's 1.8 V pfet, not the standard pfet_01v8. The standard
device needs a VSG of 0.9 V to 1.1 V at these currents, so with its gate at the
0.7 V common mode its source would sit above a 1.62 V supply and the tail would
have no headroom at the slow, cold corner. The low-threshold pfet needs about
0.58 V there and also has a lower flicker coefficient. The CMFB pairs and the
bias core mirror use it for the same reason. Each pair device is 2000/2.5 um in
100 fingers, so its gate capacitance (10.7 pF) is near a quarter of CIN, which
was the noise minimum of a sweep of W at 15 uA.

**Pseudo-resistors.** Each element is four pfet_01v8_lvt of 0.42/20 um in one
n-well tied to the output of its half, so the one diffusion on the summing node
is at zero DC bias to its well. One gate-bias network serves both halves: a
diode-connected replica of the same flavour, with its source and well on VOCM,
carries 20 to 50 nA, and a pfet mirror lifts the gate line above it by 0.3 uA
times a 1.25 Mohm res_high_po. The lift is PTAT and independent of threshold,
so RPR follows process and temperature. Because the network hangs on VOCM and
not on the outputs, it loads neither output (more than 1e14 ohm from 0.45 V to
1.26 V) and draws its replica current from VOCM. The gate line is common to
both halves, so noise on it is common mode.

**Restore and hold.** With EN low the gate line is at VSS, which turns the
elements fully on (11 to 40 Mohm). Because EN low also stops the bias and the
OTA, the restore is held on after EN rises, and after a supply ramp, by two
timers that PTAT currents from ib_pr charge. The first (8 pF) keeps the gate
line at VSS while the OTA, at unity DC feedback, brings the summing nodes to
the output level. The second (4 pF) then raises the gate line slowly, so the
elements turn off while their channel charge still drains to the outputs, and
at its end the gate line is switched to the gate bias. The whole hold lasts
13.6 to 30 ms over the corners and crossings on the schematics, and about 6%
longer with the pseudo-resistors extracted. The timers, their inverters and
the EN inverter of the bias block are the channel's only logic. It has no
clock, so the logic bench, reset test and digital flow of the sign-off do not
apply.

**Supply dips.** A pfet_01v8_hvt pull-up against a 1 Mohm res_high_po makes a
supply detector that reads low below about 1.3 to 1.45 V, whether the bias runs
or not. EN and the detector together empty the timers, so a dip of the supply
with EN tied high, to 1.0 V for 100 us or to 0 V, runs the whole hold again, as
EN does, and a slow supply ramp (1 s) ends its hold at 1.36 to 1.49 V with no
offset left after it.

**A restore with a signal running.** The release of the hold samples the input,
as any AC-coupled amplifier does, but over the few milliseconds in which the
gate line ramps, so the output starts with an offset of 42 to 81 times the
input of that moment, with its sign (20 mV at tt and 38 to 40 mV at slow_cold
with a 1 mVpp 100 Hz signal), which then decays with RPR times CF, 18 s at tt
and 37 to 42 s at slow_cold. Where a clean baseline matters, EN should be
pulsed while the electrodes carry no signal; `make overload_run` shows the case
(Radsil sweeps, section 2).

## 5 Building and testing

The project needs the SKY130 kit under `PDK_ROOT`, xschem, Magic, ngspice 45,
Icarus Verilog and Verilator, Python 3 with pytest and numpy, and `signoff`,
the project's sign-off tool.
signoff judges every row of the specification over corners and mismatch, and
the drawn blocks' DRC and LVS; its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that all that failed is listed in
`signoff/pending`. Three configurations are judged:

| Configuration | Kind | Judges |
|---|---|---|
| signoff/radsil.toml | models | every row of the specification and the channel's own rows, with the OTA, CMFB and pseudo-resistors extracted from their layout |
| signoff/radsil_core.toml | analog | DRC, LVS and extraction of the three drawn blocks, and one row on each with its neighbours built from kit devices |
| signoff/radsil_devices.toml | models | the rows that read devices by name (headroom, noise of the folding sinks), on the schematics |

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

`signoff/pending` lists what is not built or not met. It is empty: every row of
the specification, every planted fault and every part of the plan is built,
and every row is met.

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
