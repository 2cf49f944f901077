# kisel-buffer

kisel-buffer is a hard macro for IHP SG13G2: the rail-to-rail-input unity-gain
buffer that drives the 4 pF sampling capacitor of a microcontroller's SAR ADC.
It settles a 0.6 V to 1.8 V step to 1 mV within 400 ns, follows any input from
0.2 V to VDD − 0.2 V, and runs from 2.7 V to 3.6 V between −40 °C and 85 °C.
A static pin selects a low-power mode in which every branch carries one fifth
of its fast-mode current. The circuit uses only the kit's 3.3 V MOS devices
(sg13_hv_nmos, sg13_hv_pmos), MIM and MOS capacitors and rppd resistors.

Complementary NMOS and PMOS input pairs fold into one cascoded summing stage,
whose single-ended output drives a class-A common-source output stage. One
PMOS tail of four units feeds the PMOS pair. As the input rises, a PMOS current
switch takes that tail away from the pair and hands it through a 1:1 NMOS
mirror to the NMOS pair, so one pair conducts near each end of the range and
the input gm stays within 25 % of its largest value across the handover. The
switch's gate line vswitch is one NMOS VGS plus an offset that is the same in
both modes. The 5 uA reference flows into a stacked diode of one unit in fast
mode and of five units in low-power mode, and every bias line is made by a
cascoded copy of it, so each line carries 5 uA or 1 uA per unit within 1 %.
The mode is set by device count alone, and the only switch on a signal path
bypasses the low-power section of the nulling resistor in fast mode. Every
line is decoupled to its own rail. The inverting input
is a pin of its own, and you tie it to out ahead of the ADC's sampling switch
so that the loop stays closed while the ADC holds.

The buffer has no synthesised logic. enable and low_power are decoded by
transistor inverters inside the bias block, so there is no reset test or
digital flow.

## Block diagram

```
 ibias (5 uA)  enable  low_power
      |           |        |
 +----v-----------v--------v-----------------+
 | bias: stacked reference 1 or 5 units,     |
 | cascoded generators, decoupling, inverters|
 +--+------+------+------+-------+-------+---+
  ncas   ptail  psource pcas  vswitch  nsink     (5 uA or 1 uA per unit)
    |      |      |      |       |       |
 +--v------v------v------v-------v-+     |     +-------------------------+
 | core: PMOS tail, current switch |     +---->| output_stage: PMOS      |
 |       NMOS pair + switched tail |  stage1   | driver, NMOS sink,      |---+--> out --/ --+ ADC sampling
 |       PMOS pair                 |---------->| Cc + Rz to stage1       |   |     switch    |  capacitor
 |       folded-cascode summing    |           +-------------------------+   |              === 4 pF
 +--^------------^-----------------+                                         |
    inp          inn <------------------------------------------------------+
                      tied to out ahead of the sampling switch
```

## Results

Every row is simulated by `signoff run` at the four locked corners: typical
(tt, 3.3 V, 27 °C), slow_cold (ss, 2.7 V, −40 °C, wcs passives), slow_hot
(ss, 2.7 V, 85 °C, wcs passives) and fast_cold (ff, 3.6 V, −40 °C, bcs
passives). Two configurations judge the buffer:

| Configuration | Netlist | Rows |
|---|---|---|
| signoff/buffer.toml | extracted core (capacitance), schematic bias and output stage | the specification's rows, the model's agreement, and the project's rows on settling, bias-line excursion, CMRR with mismatch, start-up, hold and the mirror's pole |
| signoff/devices.toml | schematic | device operating points: the tails at the handover centre, the off pair's share, input gm flatness, generator currents and mode ratio, the output-side cascode current |

The benches of signoff/buffer.toml read node voltages and source currents
only, because the extracted core's devices are renumbered. A capacitance-only
extraction leaves every DC operating point unchanged, so the device figures
are judged on the schematic. The core alone is signed off by
signoff/core.toml (DRC, LVS, extraction and its first-stage gain). The
crossings of the ranges that the locked corners leave out are recorded in
doc/crossings.md.

<!-- results begin: written by tools/results_table.py -->
Figures from `signoff run signoff/buffer.toml` on 2026-12-25, simulated with core extracted from the layout (capacitance) and the other cells as schematics with estimated wire loads, and from `signoff run signoff/devices.toml` on 2026-12-25, simulated on the schematic netlists with estimated wire loads. The Model column holds the model's worst over the corners, from its figures of 2026-12-25 in the run of signoff/buffer.toml.

| Row | Limit | Typical | Worst corner | Model | Status | Netlist | Run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| function_typical | ≤ 10 mV | 0.2977 | 0.2977 at typical low_power=1 | | met | extracted core, rest schematic | buffer, 2026-12-25 |
| function | ≤ 10 mV | 0.2977 | 0.5436 at fast_cold low_power=1 | | met | extracted core, rest schematic | buffer, 2026-12-25 |
| settle_fast | ≤ 400 ns | 179 | 219.5 at slow_hot low_power=0 | 222 at slow_hot | met | extracted core, rest schematic | buffer, 2026-12-25 |
| settle_low_power | ≤ 2500 ns | 763 | 895.9 at slow_hot low_power=1 | 898.8 at slow_hot | met | extracted core, rest schematic | buffer, 2026-12-25 |
| phase_margin | ≥ 55 deg | 71.34 | 65.13 at fast_cold cload=4p low_power=0 vin={vdd-0.4} | 66.02 at fast_cold | met | extracted core, rest schematic | buffer, 2026-12-25 |
| startup | ≤ 20 us | 6.132 | 6.91 at slow_cold low_power=1 | | met | extracted core, rest schematic | buffer, 2026-12-25 |
| open_loop_gain | ≥ 60 dB | 103.7 | 97.84 at fast_cold low_power=1 | 116.6 at slow_hot | met | extracted core, rest schematic | buffer, 2026-12-25 |
| cmrr | ≥ 55 dB | 98.1 | 92.21 at fast_cold low_power=1 vin=0.4 | | met | extracted core, rest schematic | buffer, 2026-12-25 |
| follower_error_yield | ≥ 0.975 | | 1 at slow_cold low_power=0, mean of 40 samples | 1 at typical | met | extracted core, rest schematic | buffer, 2026-12-25 |
| supply_fast | ≤ 250 uA | 211.6 | 211.6 at typical low_power=0 | | met | extracted core, rest schematic | buffer, 2026-12-25 |
| supply_low_power | ≤ 50 uA | 43.51 | 43.51 at typical low_power=1 | | met | extracted core, rest schematic | buffer, 2026-12-25 |
| model_agreement | ≤ 20 % | 0.003126 | 2.252 at slow_cold | | met | extracted core, rest schematic | buffer, 2026-12-25 |
| noise | ≤ 40 nV/rtHz | 32.08 | 38.46 at slow_hot low_power=0 vin=0.4 | 38.45 at slow_hot | met | extracted core, rest schematic | buffer, 2026-12-25 |
| fall_fast | ≤ 400 ns | 165.7 | 218.3 at slow_hot low_power=0 | 239 at slow_hot | met | extracted core, rest schematic | buffer, 2026-12-25 |
| fall_low_power | ≤ 2500 ns | 978.2 | 1149 at slow_hot low_power=1 | 1042 at slow_hot | met | extracted core, rest schematic | buffer, 2026-12-25 |
| bias_kick | ≤ 20 mV | 10.49 | 10.66 at slow_hot low_power=1 | | met | extracted core, rest schematic | buffer, 2026-12-25 |
| cmrr_mismatch | ≥ 55 dB | 72.81 | 72.81 at typical low_power=0 vin=0.4 sample 30 | | met | extracted core, rest schematic | buffer, 2026-12-25 |
| startup_follows | ≤ 10 mV | 0.295 | 0.5403 at fast_cold low_power=1 | | met | extracted core, rest schematic | buffer, 2026-12-25 |
| hold_fast | ≤ 400 ns | 154 | 186.9 at slow_hot low_power=0 | | met | extracted core, rest schematic | buffer, 2026-12-25 |
| hold_low_power | ≤ 2500 ns | 564.9 | 643.6 at slow_hot low_power=1 | | met | extracted core, rest schematic | buffer, 2026-12-25 |
| mirror_pole | ≥ 47 MHz | 66.46 | 59.96 at slow_hot low_power=0 | | met | extracted core, rest schematic | buffer, 2026-12-25 |
| tail_p_saturation | ≥ 50 mV | 1359 | 536.1 at slow_cold low_power=0 | | met | schematic | devices, 2026-12-25 |
| tail_n_saturation | ≥ 50 mV | 212 | 194.6 at fast_cold low_power=0 | | met | schematic | devices, 2026-12-25 |
| tail_n_off_share | ≤ 0.01 | 0.002166 | 0.002632 at slow_hot low_power=1 | | met | schematic | devices, 2026-12-25 |
| tail_p_off_share | ≤ 0.01 | 3.221e-07 | 6.365e-06 at fast_cold low_power=1 | | met | schematic | devices, 2026-12-25 |
| input_gm_flatness | ≥ 0.75 | 0.7787 | 0.7755 at slow_hot low_power=0 | | met | schematic | devices, 2026-12-25 |
| generator_current | ≤ 3 % | 0.6879 | 0.9906 at fast_cold low_power=0 | | met | schematic | devices, 2026-12-25 |
| line_ratio | 4.85 to 5.15 | 5.016 | 5.035 at slow_hot low_power=0 | | met | schematic | devices, 2026-12-25 |
| output_cascode_current | ≥ 1 units | 2.101 | 1.803 at fast_cold low_power=1 | | met | schematic | devices, 2026-12-25 |
<!-- results end -->

![Settling error](doc/settling_error.png)

The plot above shows how far out lies from its final value after each edge
of the settle bench, on a log scale against the 1 mV band, with the core
extracted, at slow_hot in both modes. `make sim` simulates it afresh, and
`make datasheet` draws it from the last `signoff run`.

The datasheet, doc/datasheet.md, is the user's view of the buffer: how to
connect it, its operating conditions, every figure of both configurations
and of the model as minimum, typical and maximum over the corners, the
area, and the plots. `make datasheet` writes its tables and plots from the
last runs and the model's figures, and fails when any of them is missing.

signoff/pending lists every row, cell and fault that is not met or not built,
with its reason. The design review and its coverage are in
doc/design_review.rst, and the failures met on the way in doc/failures.md.

## Model

model/buffer.py states the buffer as two stages, one short function for
each effect: the first stage's transconductance as the sum of the two pairs'
device gm across the handover, the cascode branches' output resistance, the
stage gains, offset referred from every matched device's gm and current with
the kit's Pelgrom coefficients, slewing at the current that the core gives
when fully steered, the loop through the Miller capacitor and its nulling
resistor with the first stage's roll-off and the doublet of the sink's gate
line, the step response that follows from them, and the input-referred noise.

The model takes no typed parameter. The bench `model` of
signoff/buffer.toml (model/bench.py) simulates the blocks at signoff's corner
on the same netlists as every other bench, the drawn core extracted: the core
between its bias block and output stage (swept, held at five input levels,
and stepped), the output stage with its output held, and the bias block
alone (model/decks/). It fits the model's parameters to those runs, draws
100000 fixed-seed mismatch samples for the yields, and runs the whole
buffer's settle transient to print settle_error_pct, the row
model_agreement. The datasheet compares the model with the transistors at
every corner, and its yields with the 40-sample mismatch runs.

## Core layout

![Core layout](doc/core_layout.png)

The core is drawn in Magic by layout/core.tcl from the kit's device
generators, and `make layout` builds build/layout/core.mag from it. Every
finger is a cell of its own, placed in rows from the bottom up:

| Row | Devices | Arrangement |
|---|---|---|
| mirror | xmn_mir_in, xmn_mir_out, xmn_cas_in, xmn_cas_out | mirror as ABBA between dummies, cascodes in turn |
| npair | xmn_inp, xmn_inn, xmn_tail_in, xmn_tail | pair as ABBA ABBA and tail mirror as ABBA, each between dummies |
| ppair | xmp_inp, xmp_inn, xmp_switch | pair as ABBA ABBA ABBA ABBA between dummies, then the switch, in an n-well on tail_p |
| source | xmp_src_in, xmp_src_out | interleaved between dummies, in the n-well on vdd |
| tail | xmp_cas_in, xmp_cas_out, xmp_tail | in turn, in the n-well on vdd |
| keep | xmp_keepalive | alone, in the n-well on vdd |

NMOS dummies have every terminal on vss, and PMOS dummies on their well's
net, so LVS drops them. A substrate tie runs below, between and above the
NMOS rows, and an n-well tie along each PMOS row. Sources and drains reach
Metal2 tracks over their row, gates reach Metal2 tracks above it, and each
net that leaves its row has a vertical Metal3 trunk. The ports are labelled
on their trunks at the top edge, in the order of circuit/core.spice.

To change a size, edit the device's line in the table at the top of
layout/core.tcl (total width and length as in circuit/core.spice, and the
drawn finger count) and run `make layout`. The script stops if a finger
width falls off the 0.005 um grid or a row's shortest finger cannot hold its
source and drain tracks. LVS compares total widths, so the drawn finger
count may differ from ng in the schematic; today they agree.

The drawn core is about 70 um by 80 um, and `signoff run signoff/core.toml` on
2026-12-25 gives core.area_um2 = 5598 with DRC clean and LVS matched. The
project's rules script measured the same core's GDS on that day: the farthest
N+ point lies 7.1 um from a substrate tie (LU.b, at most 20 um), and no
wide-metal spacing rule applies or is violated.

`signoff run signoff/core.toml` checks the core alone: DRC, LVS, the
extraction and the first-stage gain with the bias block and the output stage
around it. `make doc/core_layout.png` draws the picture above from the GDS
that the extraction writes.

## Ports

| Pin | Kind | Function |
|---|---|---|
| vdd | supply | 2.7 V to 3.6 V |
| vss | supply | ground |
| ibias | input | 5 uA from outside into the stacked reference diode (the cascode gate). No gate whose drain swings with out hangs on this pin |
| enable | input | static, 0 or VDD. Low turns every branch off and leaves out at high impedance |
| low_power | input | static, 0 or VDD. High selects low-power mode |
| inp | input | non-inverting input, 0.2 V to VDD − 0.2 V |
| inn | input | inverting input. Tie it to out ahead of the ADC's sampling switch |
| out | output | drives 0.5 pF to 4 pF |

You must tie inn to out on the buffer's side of the sampling switch. Feedback
taken at the capacitor opens the loop whenever the ADC holds, the output then
runs to a rail, and the next sample misses the settling limit (the hold
bench with `tap=1`, run by `make hold-at-capacitor`).

## Using it

`make check` runs what CI runs: the unit tests, the core's layout from its
script, `signoff run` on each configuration in signoff/, the datasheet's
tables and plots from those runs (`make datasheet`), the extraction of the
core, the project's own measurement of the latch-up tie distance (LU.b) and
the wide-metal spacing rules on the core's GDS (`make rules`), and then prints
signoff/pending. `make sim` simulates the follower's 0.6 V to 1.8 V step and
back at slow_hot in both modes and writes doc/settling_error.png.
`make results` writes the table above from the last runs. `make crossings`
runs the follow, loop, settle, gain, cmrr, devices and cascode benches once at
each crossing of the specification's ranges that the locked corners leave
out, on the schematic, and writes doc/crossings.md (about 20 minutes with
`JOBS=2`).

The project needs:

- ngspice 45 with the kit's OSDI models,
- Magic 8.3 for the core's layout, and KLayout's Python module for the rules
  script and the layout picture,
- the IHP SG13G2 kit under `$PDK_ROOT`,
- signoff, the sign-off command,
- Python 3.11 with numpy, scipy, matplotlib, pytest and klayout.

signoff judges the project. Its last line is the verdict, and only SIGNOFF
PASS is signed off. All three configurations end SIGNOFF PASS, and
signoff/pending is empty. Note that signoff calls a run in which only the
core is extracted a run "on the schematic"; the table above names the drawn
core in its Netlist column.

## Files

| Path | Contents |
|---|---|
| circuit/bias.spice | stacked reference with its mode switch, cascoded generators, vswitch offset, decoupling, inverters |
| circuit/core.spice | PMOS tail, current switch and NMOS tail mirror, input pairs, folded sources, cascodes, NMOS mirror |
| circuit/output_stage.spice | driver, sink, Cc, switched Rz, power-down clamp |
| circuit/buffer.spice | top-level wiring and estimated wire loads between the blocks |
| layout/core.tcl | the core's layout script |
| model/ | the buffer's model, its bench and the block decks that it simulates |
| benches/ | one ngspice deck for each figure group |
| signoff/ | configurations, the locked limits and the pending list |
| crossings/ | the crossings' configuration, run by `make crossings` only |
| tests/ | unit tests, their cases and the planted faults |
| tools/ | netlist reader, results table, datasheet tables and plots, model figure reader, layout plot, crossings record, rules script |
| doc/ | datasheet, design review, failures, crossings, plots |
