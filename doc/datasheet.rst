=================
volbias datasheet
=================

volbias is a trimmed 20 nA current reference with four matched 20 nA current sinks, a
hard macro for the always-on domain of a chip on IHP SG13G2. A subthreshold beta
multiplier sets its current as the voltage V_R, close to UT ln 8, across a string of
rhigh resistors in the source of M2. Sixty-three graded units of that string are bypassed
one by one by switches driven from a thermometer decoder, so every count raises the
current by the same 1.7%. A start-up circuit brings the core to its running state from
any supply ramp and draws no current once the core runs. A cascoded NMOS mirror bank
copies the core current to the four outputs, 20 nA each in the low range and 100 nA each in
the high range, which the pin range_high selects.

Pins
====

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.1 to 1.3 V
   * - vss
     - ground
     - substrate and every resistor body
   * - trim0 to trim5
     - input
     - trim code, two's complement from -32 to +31, trim5 the sign bit, CMOS levels
       of vdd
   * - range_high
     - input
     - output range, static, CMOS levels of vdd: 0 (reset) sets 20 nA at each output,
       1 sets 100 nA
   * - iout1 to iout4
     - output
     - 20 nA sinks (100 nA with range_high = 1), held by their loads between 0.3 V and
       vdd - 0.3 V

The decoder takes the count as the code plus 32, so the reset code 0 (all bus lines low)
is count 32, the middle of the range. Stepping the code by one in signed order moves the
count by one.

.. list-table::
   :header-rows: 1

   * - Code
     - trim5 to trim0
     - Count
     - Lines asserted
   * - -32
     - 100000
     - 0
     - none
   * - -1
     - 111111
     - 31
     - t1 to t31
   * - 0 (reset)
     - 000000
     - 32
     - t1 to t32
   * - +31
     - 011111
     - 63
     - t1 to t63

Operating conditions
====================

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.1 to 1.3 V
   * - Temperature
     - 0 to 70 C
   * - Output voltage of each sink
     - 0.3 V to vdd - 0.3 V
   * - Trim bus and range_high
     - static during operation, driven from a register in the vdd domain

Production trim
===============

Output 1 is read at 1.2 V and 27 C with its voltage held at vdd / 2. The trim starts from
the reset code, steps one code at a time toward 20 nA until the error changes sign, and
keeps the better of the last two codes (volbias/trim.py). The same procedure serves the
transistor benches and the model dies. At tt it keeps code +3.

Output range
============

range_high selects the output range as a mode of the macro: 0 (the reset level) sets every
output to 20 nA, 1 sets every output to 100 nA. The core runs at the same current in both
ranges. The bank's reference copies the core's PMOS mirror through one copy unit in the low
range and through five in the high range. Each unit repeats the core's own two 2/40 fingers
under a 2/0.3 cascode at vcp, behind an identical 2/0.5 source switch, so the ratio 5 is set
by design and the one production trim at 20 nA serves both ranges: the high range is read
at the code that the low range's trim keeps, with no second walk.

The four high-range units are switched off at their sources, so their fingers leave
inversion while their gates stay on vbp, and nothing is switched on vcp. Two 0.3 um wide
PMOS pull-downs hold an off unit's finger drains and sources low, so its leakage goes to vss
and not to the bank's vbn. In the low range a ballast of four 2/40 fingers, held in
inversion at zero VDS, takes the high-range fingers' place on vbp, so the core's mirror
carries the same gate current in both ranges. The sinks' cascode bias follows the range
(four 0.3/100 diode fingers in the low range, one in the high), so the sinks keep their
saturation voltage at 100 nA with an output at 0.3 V. The decoder buffers range_high into
the complementary lines range_on and range_off; after reset range_on is low and range_off
high.

The range bench (benches/range.py) runs the macro at each corner's supply and temperature
with a 10 us supply ramp, and drives trim0 to trim5 and range_high through 1 kohm from
sources with 1 ns edges, as a trim register does. It toggles range_high while the macro
runs and prints the time that output 1 takes to settle within 5% of its final value after
each change: at the reset code, at the code that the production trim keeps, and for that
part read at 0 C. Going down from 100 nA, the bank's vbn (the ten 1.75/200 gates, about 40
pF effective by the estimate of Design review of the plan, finding 27) discharges through
the reference's own 20 nA, which sets the longer of the two directions. Figures from the
range bench in the .ci/run of a clean clone of commit 218b559 with an empty HOME, with the
core, the bank and the start-up extracted from their layouts and the routed decoder
simulated from its netlist.

.. list-table::
   :header-rows: 1

   * - Settling within 5% (us)
     - tt (code +3)
     - slow_cold (code +15)
     - fast_hot (code -12)
   * - reset code, 0 to 1
     - 90
     - 99
     - 79
   * - reset code, 1 to 0
     - 194
     - 214
     - 172
   * - trimmed code, 0 to 1
     - 88
     - 88
     - 87
   * - trimmed code, 1 to 0
     - 190
     - 190
     - 189
   * - trimmed at 27 C, read at 0 C, 0 to 1
     - 88
     - 88
     - 86
   * - trimmed at 27 C, read at 0 C, 1 to 0
     - 189
     - 190
     - 187

A range change puts a short spike on the outputs. The bench reads output 1 against its
level at the edge over the first microsecond after each change, on the simulator's own time
points. The peak is the largest excursion and the
charge is the integral of the excursion over that microsecond. An integrator can judge it
against the load's own capacitance: 4.5 fC moves 1 pF by 4.5 mV. The spike was simulated
with the core, the bank and the start-up extracted one by one (commit 218b559) and joined by
the schematic top, not on the macro's own top-cell extraction, whose wiring changes it. The
table is therefore no bound for the drawn macro, whose falling peak is higher.

.. list-table::
   :header-rows: 1

   * - Spike on output 1, 1 ns edges
     - tt
     - slow_cold
     - fast_hot
   * - range_high falling, peak (nA)
     - +630 to +690
     - +393 to +447
     - +720 to +1036
   * - range_high falling, charge (fC)
     - +3.9 to +4.3
     - +3.3 to +3.8
     - +3.8 to +4.5
   * - range_high rising, peak (nA)
     - +85 to +90
     - +50 to +52
     - +119 to +136
   * - range_high rising, charge (fC)
     - -0.47 to -0.42
     - -0.39 to -0.31
     - -0.78 to -0.46

Each range is the spread over the reset code, the trimmed code and the part read at 0 C
(at slow_cold the first two, because that corner is itself at 0 C). With the bank
simulated from its schematic (the landed commit e2ca517, run beside this one) the rising
spike peaked at about 10 nA. With 100 ns edges the falling spike peaks at only 175 to
348 nA with about the same charge, 3.2 to 4.4 fC (range_stepped_edges, below).

The same bench steps the trim code while the macro runs and prints the time that output 1
takes to settle within 1% of its final value: the wait that a tester needs between a step of
the production trim and its reading.

.. list-table::
   :header-rows: 1

   * - Settling within 1% (us)
     - tt
     - slow_cold
     - fast_hot
   * - one code up from the kept code
     - 70
     - 71
     - 67
   * - code +31 to -32
     - 457
     - 531
     - 404
   * - code -32 to +31
     - 303
     - 353
     - 262

A trim register far from the macro can drive the pins with slower edges. ngspice 45 cannot
finish the same run with the pins on plain 100 ns edges: at the three sign-off corners, and
at ss_hot and ss_bcs of the four crossings (make crossings at commit d5c46ad), the transient
stops with a timestep too small, because one Newton iterate diverges at a long step and ngspice
does not return its OSDI devices to the last accepted solution (Design failures, "Slow pin
edges stop ngspice"). The row range_switch_slow_edges therefore stays open with a reason
that starts with 'tool:'. In its place the bench range_stepped_edges writes each 100 ns edge
as 100 pieces of 1 ns, so that the simulator steps along it, and runs the same sequence. In
the same .ci/run its range changes settled within 5% in 79 to 214 us and its code steps
within 1% in 67 to 71 us for one code and in at most 531 us across the range, within 0.2 us
of the figures above at every corner. A tester therefore waits 75 us after a step of one
code and 540 us after a step across the range, whichever edges drive the pins.

.. figure:: img/range_change.png

   Trimmed output 1 at each corner as range_high rises and falls while the macro runs
   (range bench, 1 ns edges, .ci/run of commit 218b559).

The off units' leakage and the gate loads on vbp and vbn, from the model bench's block
simulations in the same run (the model's own deck, every device at its intended size from
the kit's models, no layout):

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow_cold
     - fast_hot
   * - off units into vbn, low range (nA, % of output 1)
     - 0.0020, 0.010%
     - 0.0003, 0.003%
     - 0.0231, 0.075%
   * - the same at the corner's process and 27 C
     - 0.0020, 0.010%
     - 0.0006, 0.004%
     - 0.0076, 0.031%
   * - gate current on vbp, low / high range (nA)
     - 0.2381 / 0.2399
     - 0.0919 / 0.0939
     - 0.7570 / 0.7579
   * - gate current from the bank's vbn, low / high range (nA)
     - 0.200 / 0.996
     - 0.033 / 0.151
     - 1.500 / 8.918

Performance
===========

Every figure below is from a simulation of the whole macro at the three corners of the
specification, tt (1.2 V, 27 C), slow_cold (ss, 1.1 V, 0 C, wcs passives) and fast_hot
(ff, 1.3 V, 70 C, bcs passives), with 30 fixed seeds where a row has samples. It comes
from the ``signoff run`` of the .ci/run of a clean clone of commit df3859e with an empty
HOME, in which the core, the mirror bank and the start-up are extracted from their layouts
(capacitance only) and the routed decoder is simulated from its netlist, with the four
high-range copy units present and off in the low range. That run ended in SIGNOFF PASS for
the configurations of the assembled macro, the core, the bank, the start-up and the
integration top, and in SIGNOFF OPEN for that of the macro's benches, whose one failing row, range_switch_slow_edges, stands on the pending list with a
'tool:' reason. The earlier comparison of the extracted core with its schematic (commit
a2f2b7b) was not made again. Ranges run from the least to the greatest value over corners
and seeds. The model rows come from the model (volbias/model.py)
against the transistors, and the decoder rows from the stock OpenROAD flow and Icarus.

Low range (range_high = 0), the specification's rows:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Worst at
   * - function_typical
     - -3 to 3%
     - +0.53%
     - tt
   * - function
     - -3 to 3%
     - -0.49 to +0.53%
     - tt
   * - trimmed_output
     - -3 to 3%
     - -0.83 to +0.80%
     - slow_cold, 27 C
   * - trimmed_output_mismatch
     - -3 to 3%
     - -1.11 to +1.20%
     - slow_cold seed 4, 27 C
   * - drift
     - -25 to 35%
     - -15.0 to +27.1%
     - slow_cold
   * - trim_step
     - 0.5 to 2%
     - 1.69 to 1.73%
     - slow_cold
   * - trim_step_mismatch
     - 0.5 to 2%
     - 1.61 to 1.86%
     - tt seed 20
   * - untrimmed
     - at least 2 codes
     - 6
     - slow_cold and fast_hot
   * - untrimmed_mismatch
     - at least 2 codes
     - 4
     - slow_cold seed 1
   * - mismatch_out2 to mismatch_out4
     - sigma at most 1%
     - 0.45, 0.44, 0.45%
     - tt, 30 seeds
   * - startup
     - at most 1000 us
     - 209 to 321 us
     - slow_cold
   * - startup_quiet
     - at most 0.2 nA
     - 0.0065 nA
     - fast_hot
   * - core_loop_stability
     - at most 1 dB
     - 0 dB
     - every corner
   * - supply_current
     - at most 150 nA
     - 102.5 nA
     - tt, code +3
   * - model_agreement (model)
     - -3 to 3%
     - +0.04 to +0.40%
     - slow_cold
   * - yield (model, stretch)
     - at least 99%
     - 100%
     - 1000 model dies
   * - noise (stretch)
     - at most 1%
     - 0.054 to 0.081%
     - slow_cold
   * - decoder_bench, decoder_reset
     - 0
     - 0 failures, 0 unknown outputs
     - RTL and routed netlist
   * - decoder_setup (flow)
     - at least 0 ns
     - 46.64 ns
     - slow Liberty
   * - decoder_hold (flow)
     - at least 0 ns
     - 52.06 ns
     - fast Liberty
   * - decoder_routed (flow)
     - no violation
     - 0
     - detailed router
   * - core_headroom (own row)
     - at least 0 mV over 4 UT + 50 mV
     - 62.6 mV
     - fast_hot
   * - core_vds_match (own row)
     - at most 15 mV
     - 9.6 mV
     - fast_hot
   * - core_cascode_bias (own row)
     - at most 15 mV over 1.1 to 1.3 V
     - 0.37 mV
     - fast_hot

The kit's resistor mismatch library draws each rhigh resistor's deviations of sheet
resistance, width and length as normal variables whose mean is one standard deviation,
where the MOS deviations are centred on zero. Every unit of a mismatch sample therefore sits
about one local sigma off its nominal value, and the untrimmed output 1 of the 30 seeds has
its mean 1.37% below the nominal run at tt, 1.37% at slow_cold and 1.36% at fast_hot (codes
bench of the same .ci/run, standard error 0.18 to 0.23%), with a spread of 1.13, 1.27 and
0.96% (one sigma).
This is a property of the kit's models and nothing in the design is changed for it. The
mismatch rows above include it, and the trim removes it from the trimmed rows.

High range (range_high = 1), the project's own rows, trimmed in the low range as
production does:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Worst at
   * - high_range_output
     - within 3% of 100 nA
     - -1.72 to +1.58%
     - tt seed 14, 27 C
   * - high_range_compliance
     - at most 1%
     - 0.17 to 0.30%
     - fast_hot, 27 C
   * - high_range_mismatch (out2 to out4)
     - sigma below 1%
     - 0.29, 0.29, 0.29%
     - tt, 30 seeds
   * - high_range_drift
     - -25 to 35%
     - -14.9 to +26.8%
     - slow_cold
   * - range_switch (1 ns edges)
     - at most 500 us
     - 79 to 214 us
     - slow_cold, reset code, 1 to 0
   * - range_switch_slow_edges (100 ns edges)
     - at most 500 us
     - not simulated: ngspice stops (pending, 'tool:')
     - every corner
   * - range_switch_stepped_edges (100 ns edges in 1 ns pieces)
     - at most 500 us
     - 79 to 214 us
     - slow_cold, reset code, 1 to 0
   * - high_range_startup
     - at most 1000 us
     - 100 to 231 us
     - slow_cold
   * - high_range_supply
     - at most 200 nA
     - 183.9 nA
     - tt, code +3
   * - model_agreement_high (model)
     - within 3%
     - +0.03 to +0.39%
     - slow_cold
   * - yield of the high range (model)
     -
     - 100%
     - 1000 model dies

The noise is an estimate from .noise on the operating point at the reset code. ngspice has
no periodic noise analysis, and the macro holds no clocked circuit.

Each drawn block is judged alone in its own configuration in the same run.
signoff/core.toml runs the extracted core at the three corners and at the four crossings of
doc/crossings.rst. signoff/mirror_bank.toml feeds the extracted bank from a PMOS diode
carrying 20 nA on vbp and one carrying 10 nA on vcp, with range_on and range_off through
1 kohm and every output held at vdd / 2. signoff/startup.toml runs the extracted start-up
with the core and the bank included as schematics by its deck and the decoder's routed
netlist. All three ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check or row
     - Limit
     - Result
   * - DRC of each cell (the kit's KLayout deck)
     - no error
     - no error
   * - LVS of each cell (Magic and Netgen, sizes within 1%)
     - match
     - core 173 devices and 69 ports, mirror_bank 66 and 10, startup 4 and 4
   * - core_trim_step
     - 0.5 to 2%
     - 1.61 to 1.72% over the corners and crossings
   * - drawn_headroom (core, own row)
     - at least 0 mV
     - 23.3 mV (ff with wcs passives)
   * - drawn_vds_match (core, own row)
     - at most 15 mV
     - 13.1 mV (ff with wcs passives)
   * - bank_mismatch_out2 to out4
     - sigma at most 1%
     - 0.34, 0.48, 0.37% (tt, 30 seeds)
   * - bank_high_mismatch_out2 to out4 (own rows)
     - sigma at most 1%
     - 0.25, 0.33, 0.26% (tt, 30 seeds)
   * - bank_high_ratio (own row)
     - -3 to 3%
     - -1.37 to -0.06% (fast_hot)
   * - startup_drawn
     - at most 1000 us
     - 201 to 308 us (slow_cold)
   * - startup_quiet_drawn
     - at most 0.2 nA
     - 0.0065 nA (fast_hot)

Fed with 20 nA in the same run (bank bench, the extracted bank alone), the bank's output 1
carries 19.53 nA at tt, 19.72 nA at slow_cold and 18.86 nA at fast_hot, where the five
3.5/200 gates on vbn draw their leakage from the reference's copy (I_gn in the error
model).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Extracted wiring
   * - core
     - 142.6 by 205.7 um
     - 29,338 um2
     - 1097 fF
   * - mirror_bank
     - 254.3 by 185.8 um
     - 47,240 um2
     - 1326 fF
   * - startup
     - 51.4 by 16.2 um
     - 832 um2
     - 42 fF

Curves
======

The plots are drawn by ``make plots`` (volbias/plots.py) from the run folders of the
.ci/run of a clean clone of commit 218b559, with the core, the bank and the start-up
extracted, low range unless a caption says otherwise. The curve of a range change is in the section on the output range.

.. figure:: img/drift.png

   Trimmed output 1 against temperature at 1.1, 1.2 and 1.3 V, each corner trimmed at
   1.2 V and 27 C (drift bench).

.. figure:: img/codes.png

   Output 1 against the trim pin code at each corner's own supply and temperature
   (codes bench). Every step is 1.69 to 1.73%.

.. figure:: img/startup.png

   Output 1 after a 10 us supply ramp with the bus at the reset code (startup bench).

.. figure:: img/output_voltage.png

   Output 1 at the reset code against its own voltage from 0.3 V to vdd - 0.3 V. It
   changes by at most 0.36% over that range, at fast_hot (noise bench).

.. figure:: img/noise.png

   Output 1 current noise density at the reset code (noise bench).

.. figure:: img/core_layout.png

   The drawn core, 142.6 by 205.7 um, made by ``make layout-image``. From the bottom, the
   string's two rows of rhigh bars with their switches, the follower and diode rows, the
   5 x 5 array of M1 and M2 with its ring of dummies, the NMOS cascodes beside the MIM at
   x, and the PMOS cascodes over the interdigitated mirror.

.. figure:: img/mirror_bank_layout.png

   The drawn mirror bank, 216.5 by 147.3 um. From the bottom, the reference and the four
   sinks as twelve 1.75/200 fingers (dummy, r, 1, 2, 3, 4, 4, 3, 2, 1, r, dummy), so every
   device's centroid is the row's centre; the ten 24/8 cascodes in the same order beside the
   n-well of 2/40 PMOS copy fingers (the bias copy, then the five copy units and the
   ballast mirrored about a central well tap, with a dummy beside every tap); and the copy
   units' switches, cascodes and pull-downs with the cascode bias diodes on top.

.. figure:: img/startup_layout.png

   The drawn start-up, 51.4 by 16.2 um: its three PMOS devices and the 15 by 15 um MIM of
   the kick.

Error model
===========

volbias/model.py computes output 1 from the design's ratios and the device behaviour of a
process corner:

.. code-block:: text

   I_out(c, T, VDD) = (1 + e_sink) [A_range A_copy (1 + e_unit) (I - I_gp) + I_off - I_gn]
   I                = V_R(T, I) / R(c, T)
   V_R(T)           = (k T / q) ln(8 a_p) + d_inv + (dVT_1 - dVT_2) / n,  a_p = 1 - I_gp / I
   R(c, T)          = R_base rho (1 + tc1 (T - 27)) (1 + s)^(63 - c) + R_sw(c)

I is M2's branch, the string's current. The ratios 8, A_copy = 1, A_range = 1 (low range)
or 5 (high range), s = 1.7% and the base of 1.75 Mohm are constants, the last two read from
circuits/trim_array.spice. The branch current is solved as a fixed point, because V_R rises
slowly with current through d_inv. I_gp is the gate current that the 2/40 fingers on vbp
draw: the PMOS diode supplies it, so M1's branch and every copy of vbp carry I - I_gp, and
the pair sees a mirror ratio a_p below 1. e_unit is the copy units' own error against M1's
branch, I_off the off units' leakage into the bank's vbn (low range only), I_gn the gate
current that the reference and the four sinks draw from vbn, and e_sink output 1 against
the reference at its output voltage. Threshold mismatch of M1 and M2 enters through the
slope factor n, because M2's source takes up the difference; the mismatch of the PMOS
mirror, of each copy unit that is on and of the bank's reference against output 1 enters
through each device's gm / I.

Device behaviour comes only from block simulations that the model bench
(benches/model.py) makes in its own deck (benches/model.sp) through the corner's model
header, never from the macro's operating point, which would make the agreement Ohm's law at
M2's source. The deck writes every device at the size that the design intends, not read
from the circuits, so a slip in a circuit moves the transistors and not the model.

.. list-table::
   :header-rows: 1

   * - Term
     - Block simulated
   * - d_inv, n
     - M1 and M2 alone (one and eight 8/20 units) at 0.25 V of VDS, held by servos at
       0.5 to 100 nA, at 0, 27 and 70 C
   * - rho, tc1
     - the string unit that count 32 bypasses, at 0, 27 and 70 C
   * - R_sw
     - one 1.5/0.13 switch, gate at vdd from 1.1 to 1.3 V
   * - I_gp
     - the core's PMOS mirror with every finger on vbp (the five copy units, the ballast
       and the bias copies), M2's branch less M1's, in each range
   * - e_unit
     - the copy units that are on against M1's branch, against the bias current and
       against vdd from 1.1 to 1.3 V, in each range
   * - I_off
     - the four off units' current into the bank's vbn, low range
   * - I_gn
     - the five copy units' current less the reference's, in each range
   * - e_sink
     - output 1 against the reference, with sinks at 0.3, 0.6, 0.8 and 1.0 V, in each
       range
   * - gm / I
     - a PMOS mirror device and the bank's reference, for the mismatch

The figures of the model and of the transistors at each corner, from the model bench in
the .ci/run of a clean clone of commit 218b559, with the core, the bank and the start-up
extracted. The transistors' spare
codes and steps are those of the codes bench in the same run. The terms are read at the
untrimmed branch current of each corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow_cold
     - fast_hot
   * - d_inv (mV)
     - 4.49
     - 3.96
     - 5.62
   * - slope factor n
     - 1.141
     - 1.137
     - 1.150
   * - rho
     - 1.000
     - 1.248
     - 0.752
   * - tc1 (ppm/K)
     - -2266
     - -2266
     - -2266
   * - R_sw of one switch (ohm)
     - 451
     - 536
     - 444
   * - I_gp, low / high range (nA)
     - 0.238 / 0.240
     - 0.092 / 0.094
     - 0.757 / 0.758
   * - output 1 moved by I_gp (%)
     - -1.78
     - -0.99
     - -3.42
   * - e_unit, low / high range (%)
     - -0.27 / -0.29
     - -1.03 / -1.08
     - -0.19 / -0.20
   * - I_gn, low / high range (nA)
     - 0.200 / 0.996
     - 0.033 / 0.151
     - 1.500 / 8.918
   * - output 1 moved by I_gn, low / high range (%)
     - -1.04 / -1.03
     - -0.25 / -0.23
     - -4.65 / -5.54
   * - I_off, low range (nA)
     - 0.0020
     - 0.0003
     - 0.0231
   * - e_sink, low / high range (%)
     - +0.26 / +0.10
     - +0.17 / +0.08
     - +0.60 / +0.16
   * - bank, output 1 over A_range I, low / high range (%)
     - -2.25 / -2.44
     - -1.80 / -1.93
     - -6.34 / -7.72
   * - untrimmed output 1, model / transistors, low range (nA)
     - 19.11 / 19.11
     - 13.19 / 13.14
     - 30.93 / 30.85
   * - untrimmed output 1, model / transistors, high range (nA)
     - 95.39 / 95.37
     - 65.88 / 65.62
     - 152.39 / 152.05
   * - model_agreement (%)
     - +0.04
     - +0.40
     - +0.28
   * - model_agreement_high (%)
     - +0.02
     - +0.40
     - +0.22
   * - high over low range, model / transistors
     - 4.990 / 4.991
     - 4.993 / 4.993
     - 4.926 / 4.929
   * - range of the 64 codes, model / transistors
     - 2.920 / 2.913
     - 2.905 / 2.898
     - 2.919 / 2.892
   * - spare codes below and above, model / transistors
     - 35, 28 / 35, 28
     - 57, 6 / 57, 6
     - 6, 57 / 6, 57
   * - steps (%), model / transistors
     - 1.71 to 1.72 / 1.69 to 1.72
     - 1.70 to 1.71 / 1.69 to 1.72
     - 1.70 to 1.72 / 1.69 to 1.71

The earlier model had no term for the gate current on vbp, and took the bank's error from
a block fed by ideal copies; it read +1.90% at fast_hot (CI run of commit a2f2b7b). At
fast_hot I_gp now moves output 1 by 3.4%, and I_gn by 4.7% in the low range and 5.5% in the
high range, because the five 3.5/200 gates on vbn draw their current from the reference's
copy. With each term taken from its own block, the agreement is within 0.41% at every corner
in both ranges. The range ratio falls to 4.93 at fast_hot
because the high range's five gates draw five times the current from vbn.

Yield
-----

The model bench runs volbias/trim.py, the procedure of the transistor benches, on 1000
model dies from the fixed seed 20261222, at 1.2 V and 27 C from the reset code. Each die
draws its transistor process and its rhigh sheet resistance as two independent normal
variables with the kit's corners at three sigma, clipped there, and interpolates the block
results between the corners. Its mismatch comes from the kit's mismatch parameters for
the drawn sizes (threshold 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos,
current factor 0.5% um and 0.33% um, rhigh sheet 5% um and width 0.01 um): M1, each of
the eight M2 units, the PMOS mirror, the five copy units of the bank, the bank's reference
and output 1, the base and every unit of the string. A die passes when output 1 stays within
3% of 20 nA from 1.1 to 1.3 V with its voltage from 0.3 V to vdd - 0.3 V, every step lies
between 0.5 and 2% at 27 C and 1.2 V, at 0 C and 1.1 V and at 70 C and 1.3 V, at least 2
codes are left at each end in the last two conditions, and the drift from 0 to 70 C and
1.1 to 1.3 V stays within -25% and +35%. Each die is also read in the high range at the
code that its low-range trim keeps, where it passes when output 1 stays within 3% of 100 nA
under the same conditions and its drift stays within -25% and +35%.

All 1000 dies passed in both ranges (yield 100%, no die failed any row), in the model bench
of each corner of the .ci/run of commit 218b559. With the process held at a corner, the
mismatch alone spreads the untrimmed output by 0.94% at tt, 1.07% at slow_cold and 0.79% at
fast_hot (one sigma).

Noise by block
--------------

The model bench also runs .noise on output 1 of the whole macro at the reset code, low
range, and integrates each device's share of the density from 1 Hz to 10 kHz, grouped by
block, in the same run. The total equals the noise bench's figure.

.. list-table::
   :header-rows: 1

   * - Block (rms, % of output 1)
     - tt
     - slow_cold
     - fast_hot
   * - M1 and M2
     - 0.014
     - 0.016
     - 0.012
   * - PMOS mirror and its cascodes
     - 0.040
     - 0.045
     - 0.032
   * - trim string and switches
     - 0.019
     - 0.021
     - 0.016
   * - mirror bank
     - 0.049
     - 0.060
     - 0.038
   * - every other device
     - 0.007
     - 0.010
     - 0.006
   * - total (noise bench)
     - 0.068
     - 0.081
     - 0.054

Trim decoder
============

rtl/trim_decoder.sv is synthesised by yosys into the kit's sg13g2 cells and placed and
routed by the stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2), run by ``make flow``
with the settings in flow/config.mk. The flow times and repairs both ends of the kit's
Liberty (slow at 1.08 V and 125 C, fast at 1.32 V and -40 C) with a 5% derate, against a
virtual clock of 100 ns for the trim register (flow/trim_decoder.sdc). Its fill holds no
decap cells, because a decap_8 leaks 0.66 nA at tt. The routed netlist passes the same
Icarus testbench as the RTL, and the macro simulates that netlist as the kit's transistors,
so the supply current includes every placed cell.

The decoder is a strip as wide as the core's line ports, placed under the core. The core
brings t1 to t42 out left to right along its bottom edge at a 2.4 um pitch, and t43 to t63
right to left on the same edge, each 0.665 um left of a lower-row port. flow/pins.py reads
those ports from the core's layout and fixes each thermometer output on Metal2 at the top
edge, at the x of the port that it drives, so that every line is one straight wire in the
top cell, and none crosses another. The bus and range_high come in on the left edge, above
the two rails that the macro ties to its supply columns, and range_on and range_off leave
on the right edge, toward the bank.

The figures below come from the flow and decoder benches in the .ci/run of a clean clone
of commit df3859e.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Cells
     - 109 (94 from synthesis, with the buffer of range_on and the inverter of
       range_off, and 15 buffers placed by the flow for the fanout limit), and fill cells
       without devices
   * - Die
     - 112.32 by 22.68 um, four rows, core 54% full
   * - Setup slack, worst of slow and fast
     - 46.64 ns (slow)
   * - Hold slack, worst of slow and fast
     - 52.06 ns (fast)
   * - Router violations
     - 0

The hold slack is positive by construction, because no register captures the lines. It
only confirms that the constraints were read.

Integration
===========

The macro is delivered as the top cell volbias, 279.28 by 294.365 um (82,210 um2), drawn
by layout/volbias.py from the GDS of the core, the start-up, the mirror bank and the
decoder's routed layout. The bank lies along the bottom. Its sink row spans the macro's
width, and its other devices stand in a column at the right end. The core stands over the
sink row with the decoder under it, so that each of the 63 lines runs straight up on Metal2
to its line port, and the start-up sits over the bank's column. vbp, vcp and x run on
Metal5 tracks across the top and reach each block on Metal4. range_on and range_off leave
the decoder's right edge on Metal3 and climb the gap beside the core on Metal4 into the
bank's column. Every block is moved, never turned or mirrored, so each matched or copying
device keeps the orientation it was drawn in (the bank's 2/40 PMOS copies run the same way
as the core's mirror).

.. figure:: img/volbias_layout.png

   The macro, 279.3 by 294.4 um, made by ``make layout-image``: the bank's sink row along
   the bottom with its column at the right, the core with the decoder under it over the
   sink row, and the start-up at the top right, inside the supply rings and columns.

Supply
------

vdd and vss form two rings, vdd outside, on Metal5 across the top and bottom and as
columns up both sides. Each column stacks Metal4, Metal5 and TopMetal1 tied by vias along
its whole length, and its TopMetal1 strap is the supply pin. Each supply therefore has two
pins, one at each side. Every block's supply rail is strapped to its band on Metal4, and
the decoder's Metal1 rails run left under the columns to their own.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Left column x (um)
     - Right column x (um)
     - y (um)
   * - vdd
     - TopMetal1, 2.5 um wide
     - 0.5 to 3.0
     - 276.28 to 278.78
     - 0.5 to 293.865
   * - vss
     - TopMetal1, 2.5 um wide
     - 5.0 to 7.5
     - 271.78 to 274.28
     - 3.5 to 290.865

TopMetal2 is open above both columns and over the 5 um beside each column's inner edge, so
a chip's horizontal TopMetal2 straps that cross the macro land on all four pins through
TopVia2. The pins are lowercase, so a chip grid on the stock flow of this kit, whose global
connections match only VDD and VSS, joins them with its own lines. The integration top
below uses these, with the macro's instance named reference:

.. code-block:: tcl

   add_global_connection -net {VDD} -inst_pattern {^reference$} -pin_pattern {^vdd$} -power
   add_global_connection -net {VSS} -inst_pattern {^reference$} -pin_pattern {^vss$} -ground
   define_pdn_grid -macro -name {macro} -instances {reference} -voltage_domains {CORE}
   add_pdn_connect -grid {macro} -layers {TopMetal1 TopMetal2}

Pins
----

The inputs leave the left edge on Metal3 and the outputs the bottom edge on Metal4. Each
signal pin in the abstract is the 5 um of its wire next to the edge, and the rest of the
wire is obstruction. The input capacitance is the Liberty file's: the extracted wiring of
the pin's net plus the input of every decoder cell that it drives (the kit's Liberty at 1.2
V and 25 C). The table was read from the LEF and the Liberty file that the .ci/run of a
clean clone of commit df3859e built.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Edge and layer
     - Place (um)
     - Input capacitance (fF)
   * - trim0
     - input
     - left, Metal3
     - y = 58.64
     - 12.6
   * - trim1
     - input
     - left, Metal3
     - y = 59.90
     - 6.8
   * - trim2
     - input
     - left, Metal3
     - y = 61.16
     - 3.8
   * - trim3
     - input
     - left, Metal3
     - y = 62.42
     - 6.2
   * - trim4
     - input
     - left, Metal3
     - y = 63.68
     - 19.7
   * - trim5
     - input
     - left, Metal3
     - y = 64.94
     - 3.8
   * - range_high
     - input
     - left, Metal3
     - y = 66.20
     - 7.4
   * - iout1
     - output
     - bottom, Metal4
     - x = 177.41
     -
   * - iout2
     - output
     - bottom, Metal4
     - x = 188.37
     -
   * - iout3
     - output
     - bottom, Metal4
     - x = 198.35
     -
   * - iout4
     - output
     - bottom, Metal4
     - x = 209.41
     -

Input pins are 0.2 um wide and output pins 0.4 um, each 5 um long from the edge.

Obstruction and fill
--------------------

The abstract obstructs Metal4 and Metal5 over the whole macro but the pins, and GatPoly,
Metal1 to Metal3, TopMetal1 and TopMetal2 over its inside from x = 12.1 to 266.78 um and
y = 8.5 to 286.165 um (Metal1 to Metal3 from x = 1.55, where the input wires run), which
covers every block, the tracks of vbp, vcp and x, the kick node and the string. Over the
macro a chip may route and fill on TopMetal2 above the supply columns, and on Metal1 to
Metal3 in the strips under the rings outside that obstruction, where the macro has no
shape on those layers, and nowhere else.

The GDS carries the kit's fill keep-out (the nofill datatype of Activ, GatPoly, Metal1 to
Metal5, TopMetal1 and TopMetal2) over the core, the start-up, the bank and the tracks, so
the kit's filler.py adds nothing over the string, the matched arrays or the nanoampere
nodes. The Activ keep-out leaves out the poly and rhigh bodies that it covers, because
Magic's extraction paints an Activ keep-out into them and loses every rhigh bar, and the
kit's fill keeps its own distance from poly. Fill may enter only the supply rings and the
columns.

The macro is not filled to the kit's density rules, and the flow's stock fill cannot enter
it. The layers' shares of its area below (``make views``, build/views/volbias_density.tsv,
in the .ci/run of a clean clone of commit df3859e) are those that the chip's density
windows over the macro must take into account.

.. list-table::
   :header-rows: 1

   * - Layer
     - Density (%)
   * - Activ
     - 18.5
   * - GatPoly
     - 21.8
   * - Metal1
     - 4.5
   * - Metal2
     - 3.6
   * - Metal3
     - 1.2
   * - Metal4
     - 4.4
   * - Metal5
     - 10.2
   * - TopMetal1
     - 7.4
   * - TopMetal2
     - 0

Every cell of the GDS other than the kit's standard cells carries the prefix volbias_
(volbias_core, volbias_mirror_bank, volbias_nmos$9, volbias_VIA_Via1_XY and so on), so
that none merges with a cell of the same name in a chip.

Views
-----

The views are built from the sources by make.

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Made by
   * - layout
     - build/layout/volbias.gds
     - ``make macro`` (layout/volbias.py)
   * - abstract
     - build/views/volbias.lef, CLASS BLOCK, pins and obstructions up to TopMetal2
     - ``make macro`` (Magic's ``lef write -hide -pinonly``, layout/lef.tcl)
   * - Liberty, pins only
     - build/views/volbias.lib
     - ``make views`` (volbias/views.py)
   * - black box
     - build/views/volbias.v
     - ``make views``
   * - layer densities
     - build/views/volbias_density.tsv
     - ``make views``
   * - behavioural view
     - views/volbias.va, compiled to build/views/volbias.osdi
     - ``make views`` (OpenVAF)
   * - transistor netlist
     - circuits/\*.spice and build/decoder/trim_decoder.spice
     - ``make decoder``

The chip must provide:

- the trim register, seven bits in the vdd domain (trim0 to trim5 and range_high) that
  reset to 0 and stay static during operation, loaded by the production trim of this
  datasheet and read only after the settling times given under Output range,
- a load on each output that holds it between 0.3 V and vdd - 0.3 V and carries the sink's
  current (an unused output is tied to vdd),
- vdd and vss from the always-on domain, joined to both columns of each supply,
- no cell on the output nets. The stock flow buffers every top-level output, so the
  integration top sets ``set_dont_touch [get_nets {iout1 iout2 iout3 iout4}]`` before the
  floorplan (integration/keep_outputs.tcl).

Integration top
---------------

rtl/volbias_integration.sv is a minimal chip around the macro: the seven-bit trim register
of rtl/trim_register.sv (an asynchronous active-low clear to 0, and a parallel load of
``data`` on a rising ``clk`` while ``load`` is high, read back at ``readback``) and one
volbias, instance reference, with iout1 to iout4 at top pins. integration/run.sh takes it
through the kit's stock OpenROAD flow (``make integration``) on a die of 560 by 460 um
(0.258 mm2), with the macro at the fixed point (142.08, 132.3) um given in
integration/config.mk. The macro's abstract, GDS and Liberty go in as ADDITIONAL_LEFS,
ADDITIONAL_GDS and ADDITIONAL_TYP_LIBS, SLOW_LIBS and FAST_LIBS, since the platform never
reads ADDITIONAL_LIBS. The script runs check_power_grid on VDD and VSS once the grid is
drawn and again on the routed database, because the flow's own check is switched off, and
it fails unless the routed database holds exactly one volbias at its point, the merged GDS
places the macro's layout there once, and no cell lies on an output net (the figure
integration_buffers).

signoff/integration.toml signs the top off as a design of kind block, with volbias as a
macro (its LEF, GDS, Liberty and the logic model tb/volbias_model.sv) and iout1 to iout4
as analog ports. Its limits (signoff/integration.limits.toml) are the project's own. Its
DRC runs the kit's deck without the density rules, because the kit's global rules ask 35%
or more on every metal, which a 0.26 mm2 test die fails whatever the macro does (the stock
fill outside the macro reached 30 to 35% in the trial of Design review findings, finding
56). Its LVS takes the inside of the macro from the macro's own passing run. The model toggles each
output once for every 1 fC that its sink takes, so the testbench reads the code that
reaches the macro from the time between edges.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die
     - 560 by 460 um
   * - cells
     - 21 after synthesis, 7 of them flip-flops
   * - clock period
     - 100 ns
   * - setup slack, worst corner
     - 78.92 ns
   * - hold slack, worst corner
     - 0.157 ns
   * - router violations
     - 0
   * - integration_buffers
     - 0
   * - volbias instances
     - 1
   * - DRC and LVS
     - no error, match
   * - verdict
     - SIGNOFF PASS

Figures from the .ci/run of a clean clone of commit df3859e.

Behavioural view
================

views/volbias.va is a Verilog-A model of the macro for simulations of the chip around it.
OpenVAF compiles it to build/views/volbias.osdi (``make views``), and ngspice loads it with
``osdi build/views/volbias.osdi``. Its ports are those of the macro, in the same order, and
its module name is volbias, so an instance of it takes the place of the transistors
through a card such as ``.model view volbias``.

Each output sinks the current of the error model, with every term held at its value at tt:

.. code-block:: text

   I_out(c, T, VDD) = (1 + e_sink) [A_range (1 + e_unit) (I - I_gp) + I_off - I_gn] (1 + k_VDD (VDD - 1.2 V))
   I                = V_R(T, I) / R(c, T)
   V_R(T)           = (k T / q) ln(8 a_p) + d_inv + dVT / n,  a_p = 1 - I_gp / I
   R(c, T)          = R_base rho (1 + tc1 (T - 27)) (1 + s)^(63 - c) + c R_sw

The view reads the count as the decoder does. Each of trim0 to trim5 is high above vdd / 2,
through a tanh threshold 10 mV wide, trim5 carries the sign, and the count is the code plus
32. range_high, read the same way, sets A_range to 5 and takes the high range's values of
I_gp, e_unit, I_gn and e_sink, and removes I_off. The temperature enters through UT and
through the sheet resistance of the string. The branch current I is solved by eight
fixed-point steps inside the model, which converge to well within 1e-9 because V_R depends
only weakly on I.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - r_base, unit_share, pair_ratio
     - 1.75 Mohm, 1.7%, 8
     - Error model
   * - range_ratio
     - 5
     - Output range
   * - rho, tc1, d_inv, slope (n)
     - 1.000, -2266 ppm/K, 4.49 mV, 1.141
     - Error model, tt
   * - r_switch
     - 451 ohm
     - Error model, tt
   * - gate_vbp (I_gp), low / high range
     - 0.238 / 0.240 nA
     - Error model, tt
   * - unit_error (e_unit), low / high range
     - -0.27 / -0.29%
     - Error model, tt
   * - off_leak (I_off), low range
     - 0.0020 nA
     - Error model, tt
   * - gate_vbn (I_gn), low / high range
     - 0.200 / 0.996 nA
     - Error model, tt
   * - sink_error (e_sink), low / high range
     - +0.26 / +0.10%
     - Error model, tt
   * - supply_sensitivity (k_VDD)
     - 1.67% per V
     - view bench, tt, below
   * - idd_low, idd_high at code +3
     - 102.5 / 183.9 nA
     - Performance, supply_current and high_range_supply
   * - dvt_pair (dVT)
     - 0
     - a die without mismatch

With the whole macro extracted, output 1 at tt and the reset code rises from 1.1 to 1.3 V
by 1.67% per volt in the low range with its voltage held at vdd / 2 (view bench,
supply_slope_pct_per_v, .ci/run of a clean clone of commit 345f811), which the view takes
for both ranges.

vdd draws the supply current of the performance rows at code +3, 102.5 nA in the low range
and 183.9 nA in the high range, outputs excluded. At any other code it is scaled with the
output current, because nearly all of it is a copy of the core current. Each sink, and the
supply current, falls with the voltage across it as tanh(V / 30 mV). From 0.3 V up, the
bottom of the outputs' compliance range of 0.3 V to vdd - 0.3 V, a sink carries its full
current to within 1e-8, and it falls smoothly to zero at 0 V, so a sink held at 0 V
carries no current. The trim and range pins draw no current.

The view bench (benches/view.py) runs in signoff/macro.toml on the whole extracted macro.
It reads output 1 at every code from -32 to +31 in both ranges at tt, from the
transistors in one DC sweep of the code a range and from the view in the same fixture
(pins through 1 kohm, outputs held at vdd / 2), and at the reset code at 1.1 and 1.3 V in
both ranges, and prints the view's worst error against the transistors (view_agreement,
within 2%, a row of the project's own). The view reads low at the lowest codes, because
I_gp, I_gn and d_inv are held at their values at the untrimmed current, while the
transistors' gate currents fall with the current and their d_inv rises with it. The
figures come from the .ci/run of a clean clone of commit 345f811.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Worst at
   * - view_agreement, low range
     - -2 to 2%
     - -1.20%
     - code -32
   * - view_agreement, high range
     - -2 to 2%
     - -1.14%
     - code -32

The view leaves out:

- the start-up: every output carries its current from the first time point, where the
  macro takes 209 to 321 us,
- the settling after a change of range_high or of the trim code, and the spike on the
  outputs at a range change,
- noise and mismatch, except a threshold offset of M1 against M2 through dvt_pair,
- the change of an output with its own voltage within the compliance range (at most 0.36%),
  and any behaviour of an output above vdd - 0.3 V,
- the temperature dependence of I_gp, I_gn, e_unit, e_sink and d_inv, so its drift follows
  UT / R alone,
- corners other than tt: its parameters are the typical corner's, so it cannot stand in for
  the untrimmed spread of the process,
- operation below 1.1 V or above 1.3 V, and the pins' own capacitance and leakage.

Liberty and black box
---------------------

build/views/volbias.lib holds the library volbias with one cell, volbias, for the digital
flow that places the macro. Its area is the width times the height of the LEF's SIZE line.
vdd and vss are pg_pins (primary power and ground). trim0 to trim5 and range_high are inputs
whose capacitance is the extracted wiring of the pin's net plus the input capacitance of
every decoder cell that the net drives, from the kit's typical Liberty at 1.2 V and 25 C.
iout1 to iout4 are outputs. The cell has no timing arcs, because the outputs are analog
currents and the inputs are static during operation. build/views/volbias.v is the matching
black box, ``(* blackbox *)`` with its supplies as inout, which yosys and Icarus read as a
module with no contents. Both are written by ``make views`` from the ports of the macro's
top subcircuit.

Verification
============

Planted faults are applied to a copy of the project by signoff, and each was caught in the
.ci/run of a clean clone of commit df3859e.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure
   * - trim_line_swapped (lines 13 and 31 swapped in schematic and layout)
     - trim_step, and core_trim_step in signoff/core.toml
     - 2.84% at fast_hot, 3.19% at ff with wcs passives
   * - decoder_off_by_one (each line one count late)
     - decoder_bench
     - 506 failures
   * - bank_copy_slip (bank reference made of two 1.65/200 fingers, 3.3/200, in schematic
       and layout)
     - model_agreement
     - -6.27% at tt, -6.63% at slow_cold, -5.32% at fast_hot
   * - reversed_unit_lengths (units drawn in reverse order)
     - lvs and core_trim_step in signoff/core.toml
     - unit lengths differ in LVS, step 4.96% at fast_hot
   * - macro_line_row (line t43 drawn as a lower-row wire in the top cell, so it ends on
       the core's Metal2 with no via to its Metal3 port)
     - lvs in signoff/macro.toml
     - t43 open between the decoder and its switch
   * - integration_trim_swap (trim0 and trim1 crossed between the trim register and the
       macro in the integration top)
     - bench in signoff/integration.toml
     - output 1's edges 82.91 ns apart after code -31 is loaded, against 84.32 ns

Machines of this kind differ in speed by up to two times, so the cost of a change is judged
by its ratio to the landed commit's, run side by side on one machine. The .ci/run of a
clean clone of commit df3859e and that of the landed commit 3b8dfd4 were started together
on one machine with 8 cores. They took 157.1 and 149.2 CPU-minutes under /usr/bin/time, a
ratio of 1.05, and 42.9 and 40.7 minutes each while sharing the cores (doc/cpu_time.rst
gives each configuration). The integration top's configuration adds 3.8 CPU-minutes and
its flow about 1, and the compacted macro's configuration takes 2.8 CPU-minutes in place of
5.9.
