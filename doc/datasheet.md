# kisel-buffer datasheet

kisel-buffer is a rail-to-rail-input unity-gain buffer, delivered as a hard
macro for IHP SG13G2. It drives the sampling capacitor of a microcontroller's
SAR ADC and follows any input level within its input range. It is built from
the kit's sg13_hv MOS devices, MIM capacitors and rppd resistors only. The
supply, temperature, input range, load and reference current that it is
specified for are listed under Operating conditions.

The buffer has a fast mode and a low-power mode, selected by a static pin. In
low-power mode every bias line carries its fast-mode current divided by the
mode ratio (the `line_ratio` lines below), so the buffer draws less supply
current and settles more slowly. The mode sets how many units of the
reference diode are in use, so every line follows from the one reference.
The only switch on a signal path bypasses the low-power section of the
nulling resistor in fast mode. The reference current comes from outside,
into the ibias pin.

## Connecting the buffer

Connect out to the ADC's sampling switch, with the sampling capacitor behind
the switch, and tie inn to out on the buffer's side of that switch. Never take
the feedback from the capacitor. While the ADC holds, the switch is open, so
feedback taken at the capacitor opens the loop, out runs to a rail, and the
next sample misses its settling time. The block diagram in the README shows
the wiring and the reasons for it, and `make hold-at-capacitor` runs the hold
testbench with the feedback taken at the capacitor, where the hold rows fail.

| Pin | Direction | Connection |
|---|---|---|
| vdd | supply | analog supply within the supply range below |
| vss | supply | ground |
| ibias | input | reference current below, driven into the pin by an outside source. It flows through the stacked reference diode to vss |
| enable | input | static, vss or VDD. At VDD the buffer runs. At vss every branch is off and out is left at high impedance |
| low_power | input | static, vss or VDD. VDD selects low-power mode, vss fast mode |
| inp | input | non-inverting input, within the input range below |
| inn | input | inverting input, tied to out ahead of the sampling switch |
| out | output | drives the sampling switch and capacitor, within the load range below |

## Operating conditions

The buffer is specified over the conditions below, and every figure in this
datasheet is simulated at the locked corners in the second table. Supply and
temperature span those corners, and the other conditions are those of the
testbenches.

<!-- conditions begin: written by tools/datasheet.py -->
| Parameter | Min | Typ | Max | Unit | Set by |
| --- | --- | --- | --- | --- | --- |
| Supply, vdd to vss | 2.7 | 3.3 | 3.6 | V | the locked corners |
| Temperature | −40 | 27 | 85 | °C | the locked corners |
| Input level, inp | 0.2 | | VDD − 0.2 | V | the follower sweep |
| Load on out | 0.5 | 4 | 4 | pF | the loads of `phase_margin`, the sampling capacitor of the settling testbench |
| Reference current into ibias | | 5 | | uA | the testbenches' reference source |

| Corner | Process | VDD (V) | Temperature (°C) | Resistors | Capacitors |
| --- | --- | --- | --- | --- | --- |
| typical | tt | 3.3 | 27 | typical | typical |
| slow_cold | ss | 2.7 | −40 | wcs | wcs |
| slow_hot | ss | 2.7 | 85 | wcs | wcs |
| fast_cold | ff | 3.6 | −40 | bcs | bcs |
<!-- conditions end -->

## Electrical characteristics

Every figure comes from the `signoff run` named in the Run column. Min and
Max are the least and the largest value over the locked corners and, for
the mismatch rows, over every sample. Typ is the value at the typical corner.
Where that corner has several values (input levels, loads or mismatch
samples), Typ is the one nearest the row's limit. A row that runs in both
modes has a line for each mode. The limits and their status are in the
README's results table, under the same row names.

The Source column says what was simulated:

- extracted core, rest schematic: the drawn core, extracted with its wiring
  capacitance, in every buffer run, and the bias block and the output stage
  as schematics with estimated wire loads,
- schematic: device operating points on the schematic netlists, because a
  capacitance-only extraction leaves every DC operating point unchanged,
- model: the Python model, whose parameters come from block simulations at
  the same corner.

The noise figures are estimates from ngspice's .noise analysis, because the
kit's devices make no noise in a transient run.

<!-- characteristics begin: written by tools/datasheet.py -->
Not written yet: `make datasheet` writes this table once the run of signoff/buffer.toml holds the model's figures.
<!-- characteristics end -->

## The model and how far it agrees

The Python model (model/buffer.py) states the buffer as two stages. The first
stage's transconductance is the sum of the two pairs' device gm across the
handover, and its output resistance is that of the two cascode branches. The
second stage is the PMOS driver against the sink. The model slews at the
current that the core gives when fully steered, less what the moving tails
take, and adds the current that the input edge couples through the pairs.
It then settles through the Miller capacitor and its nulling resistor, with
the roll-off of the first stage seen from inn and the doublet that out sees
through the sink's gate line. Offset is referred from each matched device's
gm and current to the input, with the kit's Pelgrom coefficients, and the
yields come from 100000 fixed-seed samples of every matched device. Noise is
the core's own .noise density with the output stage's referred through Cc.

Every parameter comes from block simulations that the model bench runs at
the same corner on the same netlists as the other testbenches: the core
between its bias block and output stage (swept, then held at five input
levels, then through both steps), the output stage with its output held at
the same levels, and the bias block alone. The bench also runs the whole
buffer's settle transient, so the first table compares the model with the
transistors of its own run. Phase margin, noise and gain on the transistor
side come from the loop, noise and gain testbenches at the same corner (fast
mode, 4 pF, least margin and largest noise over the input levels).

<!-- agreement begin: written by tools/datasheet.py -->
Not written yet: `make datasheet` writes these tables from the last run of signoff/buffer.toml.
<!-- agreement end -->

The model has no mismatch draw that the transistors miss, but it refers
offset to the input in small signal, so its yields are an estimate for the
tails that 40 samples cannot reach. Where both show every sample passing,
the two agree only in that.

## Area

The core is drawn, and its area is measured on the layout. The bias block and
the output stage are not drawn yet, so the macro's area is an estimate. Each
undrawn block's device area (W·L of every MOS, w·l of every MIM capacitor and
rppd resistor, from its schematic) is scaled by the packing factor of the
drawn core, which is its drawn area over its own device area.

<!-- area begin: written by tools/datasheet.py -->
| Block | Area (um²) | How it is found |
| --- | --- | --- |
| core | 5598 | drawn, core.area_um2 of `signoff run signoff/core.toml`, 2026-12-25, holding 1582 um² of devices |
| bias | 21879 | estimate, 6183 um² of devices times the packing factor 3.54 |
| output_stage | 12308 | estimate, 3478 um² of devices times the packing factor 3.54 |
| macro, ESTIMATE | 39784 | drawn core plus the estimates above |

The packing factor 3.54 is the drawn area of core over its own device area.
<!-- area end -->

## Plots

### Settling

![Settling error](settling_error.png)

Each panel shows how far out lies from its final value after the rising and
the falling step of the settle testbench, against the settling band, in one
mode. The corner is the one at which a settling row lies nearest its limit,
and the dotted lines mark where each step enters the band for good.

### Loop gain

![Loop gain](loop_gain.png)

The follower's loop gain is measured by Tian's two injections with every load
in place, at the corner, load, mode and input level of the least phase
margin. The dotted line marks the crossover, and the dashed line the phase at
which the phase margin would meet its limit.

### Gain and offset

![Gain and offset](gain_offset.png)

Open-loop DC gain and offset against the input level at the typical corner in
fast mode. The transistor curves come from the gain and follow testbenches,
without mismatch. The model's gain and systematic offset are drawn beside
them, with the band of its random offset.

### CMRR with mismatch

![CMRR of every mismatch sample](cmrr_samples.png)

CMRR of every mismatch sample of the `cmrr_mismatch` row, at both input
levels, in both modes and at both of its corners, against the limit.

### Noise

![Input-referred noise](noise.png)

Input-referred noise density of the follower in fast mode, at the typical
corner and at the corner and input level of the largest density in the noise
row. The marker is the stretch limit at the frequency where the row is
judged.

### Core layout

![Core layout](core_layout.png)

The drawn core holds the input pairs, the current switch with its NMOS tail
mirror, the folded sources, the cascodes and the NMOS mirror. The README
describes its rows and how it is drawn.

## Logic

The buffer contains no synthesised logic. enable and low_power are decoded by
transistor inverters inside the bias block, so there is no reset test and no
digital flow.

## Regenerating this datasheet

`make datasheet` writes the tables between the marker comments and every
plot from the last `signoff run` of signoff/buffer.toml and
signoff/devices.toml, the core's report from signoff/core.toml, and the
model's figures and curves (build/signoff/buffer/spec/model/CORNER/). It
fails when a run, a model file or a column is missing or garbled, instead of
leaving a blank. `python3 -m tools.datasheet --check` reads every input and
writes nothing, and `--block` writes one part alone.
