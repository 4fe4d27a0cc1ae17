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

Performance
===========

Every figure below is from a simulation of the whole macro at the three corners of the
specification, tt (1.2 V, 27 C), slow_cold (ss, 1.1 V, 0 C, wcs passives) and fast_hot
(ff, 1.3 V, 70 C, bcs passives), with 30 fixed seeds where a row has samples. The column
"extracted core" comes from the ``signoff run`` of the .ci/run of a clean clone of commit
a2f2b7b with an empty HOME, in which the core is extracted from its layout (capacitance
only) and the start-up, the bank and the routed decoder are simulated from their netlists.
That run ended in SIGNOFF PASS for both configurations. The column "schematic" comes from
``signoff sim signoff/volbias.toml`` of every bench with ``--schematic`` at the same
commit. Ranges run from the least to the greatest value over corners and seeds. The model
rows come from the model (volbias/model.py) against the transistors, and the decoder rows
from the stock OpenROAD flow and Icarus.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted core
     - Schematic
     - Worst at
   * - function_typical
     - -3 to 3%
     - +0.22%
     - +0.21%
     - tt
   * - function
     - -3 to 3%
     - +0.22 to +0.30%
     - +0.21 to +0.33%
     - fast_hot
   * - trimmed_output
     - -3 to 3%
     - -0.07 to +0.99%
     - -0.08 to +0.99%
     - fast_hot, 27 C
   * - trimmed_output_mismatch
     - -3 to 3%
     - -1.10 to +1.09%
     - -1.13 to +1.02%
     - tt seed 6, 27 C
   * - drift
     - -25 to 35%
     - -14.4 to +26.7%
     - -14.4 to +26.7%
     - slow_cold
   * - trim_step
     - 0.5 to 2%
     - 1.68 to 1.72%
     - 1.68 to 1.72%
     - tt
   * - trim_step_mismatch
     - 0.5 to 2%
     - 1.61 to 1.90%
     - 1.59 to 1.88%
     - tt seed 15
   * - untrimmed
     - at least 2 codes
     - 6
     - 6
     - slow_cold
   * - untrimmed_mismatch
     - at least 2 codes
     - 4
     - 4
     - slow_cold seed 11
   * - mismatch_out2 to mismatch_out4
     - sigma at most 1%
     - 0.44, 0.42, 0.51%
     - 0.33, 0.44, 0.35%
     - tt, 30 seeds
   * - startup
     - at most 1000 us
     - 325 us
     - 346 us
     - slow_cold
   * - startup_quiet
     - at most 0.2 nA
     - 0.0077 nA
     - 0.0077 nA
     - fast_hot
   * - core_loop_stability
     - at most 1 dB
     - 0 dB
     - 0 dB
     - every corner
   * - supply_current
     - at most 150 nA
     - 101.2 nA
     - 101.2 nA
     - tt, code +3
   * - model_agreement (model)
     - -3 to 3%
     - +0.84 to +1.90%
     - +0.85 to +1.89%
     - fast_hot
   * - yield (model, stretch)
     - at least 99%
     - 100%
     - 100%
     - 1000 model dies
   * - noise (stretch)
     - at most 1%
     - 0.083%
     - 0.083%
     - slow_cold
   * - decoder_bench, decoder_reset
     - 0
     - 0 failures, 0 unknown outputs
     - the same
     - RTL and routed netlist
   * - decoder_setup (flow)
     - at least 0 ns
     - 46.66 ns
     - the same
     - slow Liberty
   * - decoder_hold (flow)
     - at least 0 ns
     - 52.11 ns
     - the same
     - fast Liberty
   * - decoder_routed (flow)
     - no violation
     - 0
     - the same
     - detailed router
   * - core_headroom (own row)
     - at least 0 mV over 4 UT + 50 mV
     - 62.6 mV
     - 62.6 mV
     - fast_hot
   * - core_vds_match (own row)
     - at most 15 mV
     - 9.6 mV
     - 9.6 mV
     - fast_hot
   * - core_cascode_bias (own row)
     - at most 15 mV over 1.1 to 1.3 V
     - 0.28 mV
     - 0.32 mV
     - fast_hot

The noise is an estimate from .noise on the operating point at the reset code. ngspice has
no periodic noise analysis, and the macro holds no clocked circuit.

The drawn core is judged alone in its own configuration, signoff/core.toml, in the same run.

.. list-table::
   :header-rows: 1

   * - Check or row
     - Limit
     - Extracted core
   * - DRC (the kit's KLayout deck)
     - no error
     - no error
   * - LVS (Magic and Netgen, sizes within 1%)
     - match
     - match
   * - core_trim_step
     - 0.5 to 2%
     - 1.59 to 1.72% over the corners and crossings
   * - drawn_headroom (own row)
     - at least 0 mV
     - 22.0 mV (ff with wcs passives)
   * - drawn_vds_match (own row)
     - at most 15 mV
     - 13.2 mV (ff with wcs passives)
   * - area
     -
     - 29,461 um2

Curves
======

The plots are drawn by ``make plots`` (volbias/plots.py) from the run folders of the
.ci/run of a clean clone of commit a2f2b7b, extracted core.

.. figure:: img/drift.png

   Trimmed output 1 against temperature at 1.1, 1.2 and 1.3 V, each corner trimmed at
   1.2 V and 27 C (drift bench).

.. figure:: img/codes.png

   Output 1 against the trim pin code at each corner's own supply and temperature
   (codes bench). Every step is 1.68 to 1.72%.

.. figure:: img/startup.png

   Output 1 after a 10 us supply ramp with the bus at the reset code (startup bench).

.. figure:: img/output_voltage.png

   Output 1 at the reset code against its own voltage from 0.3 V to vdd - 0.3 V. It
   changes by at most 0.16% over that range (noise bench).

.. figure:: img/noise.png

   Output 1 current noise density at the reset code (noise bench).

.. figure:: img/core_layout.png

   The drawn core, 142.6 by 206.6 um, made by ``make layout-image``.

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
or 5 (high range), s = 1.7% and the base of 1.78 Mohm are constants, the last two read from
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
the .ci/run of a clean clone of commit a2f2b7b, extracted core. The transistors' spare
codes and steps are those of the codes bench in the same run.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow_cold
     - fast_hot
   * - d_inv (mV)
     - 4.50
     - 3.96
     - 5.68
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
   * - bank copy error (%)
     - -0.57
     - +0.02
     - -3.39
   * - untrimmed output 1, model (nA)
     - 19.22
     - 13.25
     - 31.68
   * - untrimmed output 1, transistors (nA)
     - 19.05
     - 13.14
     - 31.09
   * - model_agreement (%)
     - +0.89
     - +0.84
     - +1.90
   * - range of the 64 codes, model / transistors
     - 2.917 / 2.915
     - 2.904 / 2.902
     - 2.920 / 2.897
   * - spare codes below and above, model / transistors
     - 34, 29 / 35, 28
     - 56, 7 / 57, 6
     - 5, 58 / 6, 57
   * - steps (%), model / transistors
     - 1.71 to 1.72 / 1.71 to 1.72
     - 1.70 to 1.71 / 1.70 to 1.71
     - 1.70 to 1.72 / 1.68 to 1.71

The bank's copy error of -3.4% at fast_hot is the gate leakage of its five 3.5/200 gates,
which the reference copy feeds. It is part of both the model and the transistors, so the
agreement holds there too.

Yield
-----

The model bench runs volbias/trim.py, the procedure of the transistor benches, on 1000
model dies from the fixed seed 20261222, at 1.2 V and 27 C from the reset code. Each die
draws its transistor process and its rhigh sheet resistance as two independent normal
variables with the kit's corners at three sigma, clipped there, and interpolates the block
results between the corners. Its mismatch comes from the kit's mismatch parameters for
the drawn sizes (threshold 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos,
current factor 0.5% um and 0.33% um, rhigh sheet 5% um and width 0.01 um): M1, each of
the eight M2 units, the PMOS mirror and its copy into the bank, the bank's reference and
output 1, the base and every unit of the string. A die passes when output 1 stays within
3% of 20 nA from 1.1 to 1.3 V with its voltage from 0.3 V to vdd - 0.3 V, every step lies
between 0.5 and 2% at 27 C and 1.2 V, at 0 C and 1.1 V and at 70 C and 1.3 V, at least 2
codes are left at each end in the last two conditions, and the drift from 0 to 70 C and
1.1 to 1.3 V stays within -25% and +35%.

All 1000 dies passed (yield 100%, no die failed any row). With the process held at a
corner, the mismatch alone spreads the untrimmed output by 0.95% at tt, 1.09% at
slow_cold and 0.78% at fast_hot (one sigma), against 1.09% and 0.80% from a 200-seed
transistor run of the schematic at slow_cold and fast_hot.

Noise by block
--------------

The model bench also runs .noise on output 1 of the whole macro at the reset code and
integrates each device's share of the density from 1 Hz to 10 kHz, grouped by block. The
total equals the noise bench's figure.

.. list-table::
   :header-rows: 1

   * - Block (rms, % of output 1)
     - tt
     - slow_cold
     - fast_hot
   * - M1 and M2
     - 0.015
     - 0.017
     - 0.013
   * - PMOS mirror and its cascodes
     - 0.042
     - 0.049
     - 0.034
   * - trim string and switches
     - 0.021
     - 0.023
     - 0.017
   * - mirror bank
     - 0.050
     - 0.060
     - 0.038
   * - every other device
     - 0.008
     - 0.010
     - 0.007
   * - total (noise bench)
     - 0.071
     - 0.083
     - 0.056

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

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Cells
     - 106 (92 from synthesis, 14 buffers placed by the flow for the fanout limit), and
       93 fill cells without devices
   * - Die
     - 42.9 by 42.9 um, core 66% full
   * - Setup slack, worst of slow and fast
     - 46.66 ns (slow)
   * - Hold slack, worst of slow and fast
     - 52.11 ns (fast)
   * - Router violations
     - 0

The hold slack is positive by construction, because no register captures the lines. It
only confirms that the constraints were read.

Verification
============

Planted faults are applied to a copy of the project by signoff, and each was caught in the
same run.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure
   * - trim_line_swapped (lines 13 and 31 swapped in schematic and layout)
     - trim_step, and core_trim_step in signoff/core.toml
     - 2.85% at fast_hot, 3.21% at ff with wcs passives
   * - decoder_off_by_one (each line one count late)
     - decoder_bench
     - 254 failures
   * - bank_copy_slip (bank reference drawn 3.3/200)
     - model_agreement
     - -6.91% at slow_cold, -4.57% at fast_hot
   * - reversed_unit_lengths (units drawn in reverse order)
     - lvs and core_trim_step in signoff/core.toml
     - unit lengths differ in LVS, step 4.96% at fast_hot

The whole .ci/run took 88.0 CPU-minutes under /usr/bin/time, 13.3 minutes on 8 cores,
against an aim of 100 (doc/cpu_time.rst gives each configuration). A later clean-clone
run of commit c30e2a2 gave the same figures and took 94.4 CPU-minutes.
