Design review
=============

The plan of the buffer was reviewed before any design work by reviewers who
had only the specification and the plan. Each fault below was shown with a
failing case worked by hand. A second reading of the plan and the
specification added three cases (SR1 to SR3), each checked here by the
shortest simulation that shows it. No limit was eased for any of them.

Figures quoted below come from ``signoff run signoff/buffer.toml`` on the
schematic netlists with estimated wire loads, at the four locked corners,
unless a row names another run. "Covered now" means that a row or printed
figure of that run checks the case at every corner. "Waits for the corners
step" means that the case needs a run that is not built yet, and the item
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 32

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - DR1
     - Low-power mode at fast_cold and typical, VDD/2, 4 pF: both pairs near
       6.6 MHz against p2 near 14 MHz, with Rz = 1/gm6 the zero does nothing,
       and the mirror doublet, folding nodes and junctions leave 53° to 55°.
     - Breaks a binding row
     - Rz is switched by low_power: 2.5 kOhm in fast mode, 8.5 kOhm in
       low-power mode, so each mode has its own left-half-plane zero.
       Extra Cc was not needed.
     - Row phase_margin at every corner, both modes, 0.5 pF and 4 pF, three
       inputs: least 76.6° (fast_cold, 4 pF, VDD/2). Row mirror_pole reports
       the diode side of the mirror (211 MHz at typical, fast mode). Covered
       now.
   * - DR2
     - slow_hot, 1.8 V to 0.6 V step with both pairs on: sources of 1.5 tails
       would ask the output-side NMOS cascode for −10 uA, and the falling slew
       would drop.
     - Erodes margin
     - Each folded source carries both tails plus one unit (7 units).
     - Rows fall_fast and fall_low_power (least margin 290 ns of 400 ns and
       715 ns of 2.5 us). Row output_cascode_current is unmet: the cascode
       cuts off for about 15 ns after each 5 ns input edge (see
       doc/failures.md). Listed in signoff/pending.
   * - DR3
     - slow_cold and slow_hot: one PMOS line for tail and folded sources puts
       the tail at 0.26 V to 0.37 V of VSD,sat and drops the PMOS pair near
       1.5 V.
     - Erodes margin
     - Separate lines ptail (low overdrive) and psource (gm/ID near 8).
     - Row tail_p_saturation over 0.2 V to VDD − 1.1 V: least 162 mV
       (slow_cold). Covered now.
   * - DR4
     - Fast process, 2.7 V, 85 °C, out at 0.2 V: stage 1 sits 0.63 V under
       VDD and the cascode of a folded source leaves saturation.
     - Likely breaks the gain row at a crossing
     - Folded sources at gm/ID near 8, pcas set for 0.35 V of source VSD,
       wide short PMOS cascodes.
     - follow prints source_margin_mv and cascode_margin_mv (least 64 mV
       and 90 mV, slow_hot); row open_loop_gain least 90.9 dB. The crossing
       itself waits for the corners step.
   * - DR5
     - slow_cold, low power, 40 samples: loads referred to the input give
       σ of 2.3 mV to 3 mV and a 12 % chance of two misses.
     - Erodes the yield row
     - Pairs, folded sources and mirror sized from the low-power case
       (64 um², 182 um² and 90 um² a device), cascodes at L = 2 um.
     - Row follower_error_yield, both modes, 40 samples at slow_cold: 1.0 in
       both modes. The model's σ for each pair's range waits for the model.
   * - DR6
     - typical, low power, inp at VDD − 0.2 V: DIBL of a short sink raises
       supply to 48 uA.
     - Erodes the supply row
     - Sink and nbias units at L = 2 um.
     - Rows supply_fast and supply_low_power: 220.4 uA and 45.3 uA, largest
       at VDD/2. follow prints the sink current's spread over the output
       range: 13.6 % to 30.9 %, above the 15 % of the budget at typical
       (18.5 %) and fast_cold. Open for the corners step.
   * - DR7
     - Budget slips, and late slew at slow_hot on the NMOS tail alone.
     - Erodes margin
     - Tables corrected.
     - settle prints slew_rise_early, slew_rise_late and slew_fall (15.2,
       13.8 and 10.9 V/us at typical). Covered now.
   * - DR8
     - Start-up at any corner: 55 us at reltol 1e-4 with no step limit can
       take many minutes.
     - Breaks CI time
     - Step of at most 10 ns, 50 us simulated.
     - Each startup run takes about 2 s; the spec check of every bench at
       four corners takes about one minute. Covered now.
   * - SR1
     - inn tied at the sampling capacitor opens the loop while the ADC holds,
       and the output rails before the switch closes.
     - Breaks a binding row in use
     - The port table and block diagram tie inn to out ahead of the sampling
       switch.
     - The hold bench with inn at the capacitor (``make hold-at-capacitor``,
       slow_cold) does not settle within its 1 us and 5 us windows. Rows
       hold_fast and hold_low_power hold the documented wiring: least margin
       225 ns of 400 ns and 858 ns of 2.5 us (slow_cold). Fixed.
   * - SR2
     - The start-up figure compares out only with its own final value, so an
       output that never starts passes.
     - Lets a dead part pass
     - The startup bench moves inp from 0.4 V to VDD − 0.4 V while enable is
       low, and row startup_follows requires out within 10 mV of inp after
       the ramp and after enable.
     - Planted fault nbias_held_off (reference line held at vss): startup
       still passes at 14.2 us, startup_follows misses by 2.2 V. Fixed.
   * - SR3
     - A starved tail keeps gain and error but loses slew, and no row reads
       tail current.
     - Lets a slow part pass
     - Conducting ranges: NMOS tail 1.1 V to VDD − 0.2 V, PMOS tail 0.2 V to
       VDD − 1.1 V, overlapping from 1.1 V to 1.6 V at 2.7 V. Rows for each
       tail's least current (at least 0.8 of three units) and saturation
       margin (at least 0 mV), both modes.
     - Least share 0.948 (NMOS, slow_cold), least margin 152 mV. Fixed.
