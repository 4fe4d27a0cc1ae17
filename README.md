# volbias

volbias is a trimmed 20 nA current reference and bias-distribution hard macro for the
always-on domain of a chip on IHP SG13G2. It runs from 1.1 to 1.3 V over 0 to 70 C and
sinks four 20 nA currents. A subthreshold beta multiplier sets the current as
I = V_R / R with V_R close to UT ln 8, across an rhigh string of 63 graded units. Unit k
is a fixed share of the resistance left above it, so every count of the trim raises the
current by the same 1.7% at every corner and temperature. The 6-bit trim code is decoded
into 63 thermometer lines, so every step is monotonic whatever the units' mismatch.
A cascoded NMOS mirror bank copies the core current to the four outputs, 20 nA each, or
100 nA each with the pin range_high set.

```
 trim[5:0] ---> trim_decoder --t1..t63--+
 range_high -----^   |                  |
                     +-- range_on, range_off ---------------------------------------+
                                        v                                           v
           startup --kick--> core (M1, M2 = 8 x M1, PMOS mirror) --vbp, vcp--> mirror_bank --> iout1..iout4
              ^   |             |                                              (1 or 5 copy units, reference
              |   +-- x --------+  trim_array: 63 graded units + base,          diode, cascode bias, four
              +----- vbp -------+  bypass switches, in M2's source              cascoded sinks)
```

The core's M1 and M2 are 8/20 units in weak inversion, drawn as one 3 x 3 common-centroid
array. M1's diode is closed through a two-VGS follower from its cascode drain x, so M1 and
M2 sit at matched VDS of 0.19 to 0.31 V while their gates are at only 27 to 150 mV over
the corners and crossings. The
follower's loop is compensated by 3.75 pF of MIM at x. The start-up circuit holds an
active-low kick through the supply ramp, pulls vbp down and charges x through two PMOS
devices, and is released by a copy of the core's PMOS current. Once the core runs it
carries no static current. Besides sg13_lv MOS and rhigh, two of the kit's MIM capacitors
(cap_cmim) are used, for the loop's compensation and the start-up's 0.35 pF kick, because
a MOS capacitor would leak through its thin gate oxide. Every PMOS copy of vbp is drawn
in 2 um fingers, in the core and in the bank alike.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.1 to 1.3 V |
| vss | ground | substrate and every resistor body |
| trim0 to trim5 | input | trim code, two's complement from -32 to +31, trim5 the sign bit; count = code + 32, so the reset code 0 is count 32 |
| range_high | input | output range, static, CMOS levels of vdd: 0 (reset) sets 20 nA at each output, 1 sets 100 nA |
| iout1 to iout4 | output | 20 nA sinks (100 nA with range_high = 1), held by their loads between 0.3 V and vdd - 0.3 V |

Stepping the code by one in signed order moves the count by one, so every step seen at
the pins rises by about 1.7%. The top subcircuit is
`.subckt volbias vdd vss trim0 trim1 trim2 trim3 trim4 trim5 range_high iout1 iout2 iout3 iout4`
in circuits/volbias.spice. The production trim reads output 1 at 1.2 V and 27 C, steps
one code at a time from the reset code toward 20 nA until the error changes sign, and
keeps the better of the last two codes (volbias/trim.py). At tt it keeps code +3.

## Output range

range_high selects the output range as a mode: 0 (the reset level) sets every output to
20 nA, 1 to 100 nA. The core runs at the same current in both ranges. The bank's reference
copies the core's PMOS mirror through one copy unit in the low range and five in the high
range, each unit the core's own two 2/40 fingers behind an identical source switch, so the
ratio 5 is set by design and the one production trim at 20 nA serves both ranges: the high
range is read at the code that the low range's trim keeps. The four high-range units are
switched off at their sources, so their fingers leave inversion while their gates stay on
vbp, and nothing is switched on the cascode bias vcp. In the low range a ballast of four
2/40 fingers held in inversion at zero VDS takes their place on vbp, so the core's mirror
carries the same gate current in both ranges. The sinks' cascode bias follows the range
(four diode fingers in the low range, one in the high), so the sinks keep their saturation
voltage at 100 nA with an output at 0.3 V. The decoder buffers range_high into the
complementary lines range_on and range_off; after reset range_on is low.

![output 1 over a range change](doc/img/range_change.png)

Output 1 at each corner as range_high rises and falls while the macro runs, at the code
that the production trim keeps, with the trim and range pins driven through 1 kohm on 1 ns
edges (range bench, .ci/run of a clean clone of commit 218b559, with the core, the bank and
the start-up extracted from their layouts and the routed decoder simulated from its
netlist). Going up it settles within 5% in 79 to 99 us, going down in 172 to 214 us,
because the bank's gate capacitance on vbn then discharges through the reference's own
20 nA. On range_high falling, output 1 carries a spike of 0.39 to 1.04 uA peak and 3.3 to
4.5 fC for well under a microsecond; on rising, one of 50 to 136 nA peak and -0.3 to
-0.8 fC, with the blocks extracted one by one, not the drawn macro, whose falling peak is
higher (datasheet, Output range).

## Layout

The core, the mirror bank and the start-up are drawn by short klayout.db scripts with the
kit's PCells (layout/core.py with layout/trim_array.py, layout/mirror_bank.py and
layout/startup.py, on the shared primitives of layout/draw.py), and every port is labelled
on metal in each top cell. `make layout` writes their GDS into build/layout, and
`make layout-image` draws the pictures below. The decoder is simulated from its routed
netlist. layout/volbias.py assembles the macro's top cell from the three blocks and the
decoder's routed layout (`make macro`). The core stands over the bank's sink row with the
decoder under it, so that each of the 63 lines is one straight Metal2 wire, vbp, vcp and x
run on Metal5 tracks across the top, and vdd and vss form two rings whose side columns
carry the supply pins on TopMetal1. The inputs leave the left edge on Metal3 and the outputs
the bottom edge on Metal4. Every block is moved into place, never turned or mirrored.
doc/datasheet.rst (Integration) gives the pins, the rules for a chip's grid, routing and
fill over the macro, and the integration top.

| Cell | Size | Area |
|---|---|---|
| core | 142.6 by 205.7 um | 29,338 um2 |
| mirror_bank | 254.3 by 185.8 um | 47,240 um2 |
| startup | 51.4 by 16.2 um | 832 um2 |
| volbias (the macro) | 279.3 by 294.4 um | 82,210 um2 |

![drawn core](doc/img/core_layout.png)

The core, from the bottom: the string of 63 units and 20 base bars in two rows of straight
0.5 um rhigh bars at a 2.4 um pitch with end dummies, each switch beside its unit; the
follower and diode rows; the 5 x 5 array of 8/20 units with M1 in the centre, M2 around it
and a ring of dummies; the NMOS cascodes beside the 50 by 50 um MIM; the PMOS cascodes and
the interdigitated PMOS mirror.

![drawn mirror bank](doc/img/mirror_bank_layout.png)

The bank is an L. Along the bottom, the reference and the four sinks are twelve 1.75/200
fingers in the order dummy, r, 1, 2, 3, 4, 4, 3, 2, 1, r, dummy between substrate-tap
strips, so that every device's centroid is the row's centre. Every other row stands in a
column 106 um wide at the right end, so that the core can stand over the sink row in the
macro. From the bottom of the column: the ten 24/8 cascodes in the same order, the 2/40
PMOS copy fingers in an n-well of their own (the cascode bias copy, then the five copy
units and the ballast mirrored about an n-well tap across the middle, b g g 4 3 2 1 0,
tap, 0 1 2 3 4 g g, with a dummy beside every tap), the copy units' source switches,
cascodes and pull-downs with the bias cascode, the diode switches, and the four 0.3/100
diode fingers of the cascode bias, whose length sets the column's width. Every finger runs
as in the first drawing, and the copy fingers as the core's mirror. The schematic
(circuits/mirror_bank.spice) is written in the drawn fingers, so LVS and the extracted
simulation compare like with like.

![drawn start-up](doc/img/startup_layout.png)

The start-up holds its three PMOS devices in an n-well and the 15 by 15 um MIM of its kick
over the x injector's row.

![the macro](doc/img/volbias_layout.png)

The macro: the bank's sink row along the bottom and its column at the right, the core with
the decoder under it over the sink row, and the start-up at the top right, inside the
supply rings and columns.

## Results

The figures below come from the `signoff run` that `.ci/run` made on a clean clone of
commit df3859e with an empty HOME, at the corners tt (1.2 V, 27 C), slow_cold (ss, 1.1 V,
0 C, wcs passives) and fast_hot (ff, 1.3 V, 70 C, bcs passives), with 30 fixed seeds where
a row has samples. Every bench of the macro simulates the core, the mirror bank and the
start-up extracted from their layouts (capacitance only) and the routed decoder from its
netlist. The verdict was SIGNOFF PASS for the assembled macro, the core, the bank, the
start-up and the integration top, and SIGNOFF OPEN for the configuration of the macro's benches, whose one failing
row, range_switch_slow_edges, stands on the pending list with a 'tool:' reason. Ranges run from the least to the greatest value over the
corners and seeds, and the last column names where the worst figure fell. Rows marked
model come from the error model against the transistors, and rows marked flow from the
stock OpenROAD flow. doc/datasheet.rst gives the model's terms, the yield of both ranges,
the noise by block, the range change, the decoder's flow and the curves.

Low range (range_high = 0), the specification's rows, with the four high-range copy units
present and off:

| Row | Limit | Result | Worst at |
|---|---|---|---|
| function_typical | -3 to 3% | +0.53% | tt |
| function | -3 to 3% | -0.49 to +0.53% | tt |
| trimmed_output | -3 to 3% | -0.83 to +0.80% | slow_cold, 27 C |
| trimmed_output_mismatch | -3 to 3% | -1.11 to +1.20% | slow_cold seed 4, 27 C |
| drift | -25 to 35% | -15.0 to +27.1% | slow_cold |
| trim_step | 0.5 to 2% | 1.69 to 1.73% | slow_cold |
| trim_step_mismatch | 0.5 to 2% | 1.61 to 1.86% | tt seed 20 |
| untrimmed | at least 2 codes | 6 | slow_cold and fast_hot |
| untrimmed_mismatch | at least 2 codes | 4 | slow_cold seed 1 |
| mismatch_out2 to mismatch_out4 | sigma at most 1% | 0.45, 0.44, 0.45% | tt, 30 seeds |
| startup | at most 1000 us | 209 to 321 us | slow_cold |
| startup_quiet | at most 0.2 nA | 0.0065 nA | fast_hot |
| core_loop_stability | at most 1 dB | 0 dB | every corner |
| supply_current | at most 150 nA | 102.5 nA | tt, code +3 |
| model_agreement (model) | -3 to 3% | +0.04 to +0.40% | slow_cold |
| yield (model, stretch) | at least 99% | 100% | 1000 model dies |
| noise (stretch) | at most 1% | 0.054 to 0.081% | slow_cold |
| decoder_bench, decoder_reset | 0 | 0 failures, 0 unknown outputs | RTL and routed netlist |
| decoder_setup (flow) | at least 0 ns | 46.64 ns | slow Liberty |
| decoder_hold (flow) | at least 0 ns | 52.06 ns | fast Liberty |
| decoder_routed (flow) | no violation | 0 | detailed router |
| core_headroom (own row) | at least 0 mV over 4 UT + 50 mV | 62.6 mV | fast_hot |
| core_vds_match (own row) | at most 15 mV | 9.6 mV | fast_hot |
| core_cascode_bias (own row) | at most 15 mV over 1.1 to 1.3 V | 0.37 mV | fast_hot |

High range (range_high = 1), the project's own rows, read at the code that the low range's
trim keeps:

| Row | Limit | Result | Worst at |
|---|---|---|---|
| high_range_output | within 3% of 100 nA | -1.72 to +1.58% | tt seed 14, 27 C |
| high_range_compliance | at most 1% | 0.17 to 0.30% | fast_hot, 27 C |
| high_range_mismatch (out2 to out4) | sigma below 1% | 0.29, 0.29, 0.29% | tt, 30 seeds |
| high_range_drift | -25 to 35% | -14.9 to +26.8% | slow_cold |
| range_switch (pins on 1 ns edges) | at most 500 us | 79 to 214 us | slow_cold, reset code, 1 to 0 |
| range_switch_slow_edges (100 ns edges) | at most 500 us | not simulated: ngspice stops (pending, 'tool:') | every corner |
| range_switch_stepped_edges (100 ns edges in 1 ns pieces, stands in) | at most 500 us | 79 to 214 us | slow_cold, reset code, 1 to 0 |
| high_range_startup | at most 1000 us | 100 to 231 us | slow_cold |
| high_range_supply | at most 200 nA | 183.9 nA | tt, code +3 |
| model_agreement_high (model) | within 3% | +0.03 to +0.39% | slow_cold |

The untrimmed output sits 6 codes from the top end at slow_cold and 6 from the bottom end
at fast_hot (the codes bench prints both ends), since the string's base is 1.75 Mohm. In
the model, all 1000 model dies met every row that the model judges, in both ranges. Output
1 settles within 1% in 67 to 71 us after a step of one trim code and in at most 531 us
after a step across the whole range, on 1 ns edges and on 100 ns edges written in 1 ns
pieces alike (range and range_stepped_edges benches), so a tester waits 75 us between a
step of the production trim and its reading, and 540 us after a step across the range.

Beside this run, the .ci/run of a clean clone of the landed commit 3b8dfd4 was made on the
same machine at the same time, with the bank drawn as a rectangle and the decoder's inputs
on its bottom edge. Every row without samples moved by under 0.01 percentage point, 0.8 us,
0.01 mV or 0.1 nA, and the decoder's setup and hold by under 0.15 ns. The bank's devices
are numbered anew in its extraction, so the mismatch samples are another draw of the same
30 seeds: mismatch_out2 to out4 read 0.45, 0.44 and 0.45% against 0.41, 0.45 and 0.40%, and
high_range_output -1.72 to +1.58% against -1.47 to +1.73%.

With the trim and range pins on plain 100 ns edges, ngspice 45 stops the range bench with a
timestep too small at every sign-off corner. The node that it names, t32, is only the first
node of the matrix: every node is NaN on each retry, because after a rejected time step
ngspice gives its OSDI devices (every MOS and rhigh of the kit) the last, diverged Newton
iterate instead of the last accepted solution. The routed decoder and the trim string alone
stop the same way, with no core, bank or extraction, and the floating bar bodies of the
core's extraction, which Magic's rules make for every rhigh bar, only move the point where
it happens. The row stays open with a 'tool:' reason, and the same edges written in 1 ns
pieces stand in (Design failures, "Slow pin edges stop ngspice").

The kit draws the rhigh mismatch deviations with a mean of one standard deviation, so the
30 seeds' untrimmed mean sits 1.36 to 1.37% below the nominal run at every corner (codes
bench); the datasheet states it beside the mismatch results.

Each drawn block has its own configuration, which judges its extraction alone. In the same
CI run all three ended in SIGNOFF PASS. signoff/core.toml runs the core at the three
corners and at the four crossings of doc/crossings.rst. signoff/mirror_bank.toml feeds the
bank alone from a PMOS diode carrying 20 nA on vbp and one carrying 10 nA on vcp, with
range_on and range_off through 1 kohm and every output held at vdd / 2 (bench bank).
signoff/startup.toml runs the drawn start-up with the core and the bank included as
schematics by its deck and the decoder's routed netlist (bench startup).

| Check or row | Limit | core | mirror_bank | startup |
|---|---|---|---|---|
| DRC (the kit's KLayout deck) | no error | no error | no error | no error |
| LVS (Magic and netgen, sizes within 1%) | match | match, 173 devices and 69 ports | match, 66 devices and 10 ports | match, 4 devices and 4 ports |
| core_trim_step | 0.5 to 2% | 1.61 to 1.72% over the corners and crossings | | |
| drawn_headroom (own row) | at least 0 mV | 23.3 mV (ff with wcs passives) | | |
| drawn_vds_match (own row) | at most 15 mV | 13.1 mV (ff with wcs passives) | | |
| bank_mismatch_out2 to out4 | sigma at most 1% | | 0.34, 0.48, 0.37% (tt, 30 seeds) | |
| bank_high_mismatch_out2 to out4 (own rows) | sigma at most 1% | | 0.25, 0.33, 0.26% (tt, 30 seeds) | |
| bank_high_ratio (own row) | -3 to 3% | | -1.37 to -0.06% (fast_hot) | |
| startup_drawn | at most 1000 us | | | 201 to 308 us (slow_cold) |
| startup_quiet_drawn | at most 0.2 nA | | | 0.0065 nA (fast_hot) |
| extracted wiring | | 1097 fF | 1326 fF | 42 fF |
| area | | 29,338 um2 | 47,240 um2 | 832 um2 |

Fed with 20 nA in the same run (bank bench, the extracted bank alone), the bank's output 1
carries 19.53 nA at tt, 19.72 nA at slow_cold and 18.86 nA at fast_hot, where the five
3.5/200 gates on vbn draw their leakage from the reference's copy; the model carries that
term (I_gn).

signoff/macro.toml judges the assembled macro, the top cell volbias alone, with its layout,
its LEF and its schematic (the leaf netlists and the decoder's routed netlist), so its DRC,
LVS and extraction take in the decoder's cells too. Its function bench powers the whole
extracted macro up from a 10 us ramp and loads the code that the trim finds at each corner's
own supply and temperature, and its view bench runs the behavioural view beside it. In the
same CI run it ended in SIGNOFF PASS.

| Check or row | Limit | volbias (the macro) |
|---|---|---|
| DRC (the kit's KLayout deck) | no error | no error |
| LVS (Magic and netgen, sizes within 1%) | match | match, 763 devices and 13 ports, the decoder's cells included |
| LEF (Magic's abstract against the layout) | size, pins on their nets' metal, all metal under a pin or obstruction | passed, 3 of 3 items |
| macro_function | -3 to 3% | -0.49 to +0.53% (tt) |
| view_agreement (own row, tt) | -2 to 2% | -1.20% (low range, code -32), -1.14% in the high range |
| extracted wiring | | 1548 fF |
| area | | 82,210 um2 |

signoff/integration.toml judges the integration top, a minimal chip of the seven-bit trim
register and one macro at a fixed point with its outputs at top pins, taken through the
kit's stock OpenROAD flow by `make integration` (integration/run.sh). It is a design of kind
block with volbias as a macro (LEF, GDS, Liberty and a logic model), so signoff judges its
function, gate simulation, timing, grid, routing, DRC and LVS, the inside of the macro from
the macro's own passing run. Its limits are the project's own (signoff/integration.limits.toml),
and runs/signoff.csv holds its recorded figures. In the same CI run it ended in SIGNOFF PASS.

| Check or figure | Limit | Integration top |
|---|---|---|
| bench, gate simulation, coverage, mutants | every run passes, 90% of lines and branches, 26 of 30 mutants | passed; 100% coverage, 30 of 30 mutants caught |
| setup and hold slack, slow and fast corners, 100 ns clock | at least 0 ns | 78.92 ns and 0.157 ns |
| grid (check_power_grid, every supply pin on its net) | whole | VDD and VSS whole, the macro's four supply pins reached through TopVia2 |
| routing, DRC (without the density rules), LVS | no violation, no error, match | 0, no error, match |
| integration_buffers (own figure, integration/run.sh) | 0 | 0 cells on iout1 to iout4 |
| volbias instances and GDS placements (own figures) | 1 | 1 and 1, at (142.08, 132.3) um |
| die | at most 260,000 um2 | 560 by 460 um |

`make crossings` at commit d5c46ad (Crossings) ran every block's bench, with the core, the
bank and the start-up extracted and the decoder's routed netlist, at the four crossings with
both ranges, and met every row that it judges there: function -0.61 to +0.83%, startup 172
to 339 us, high_range_startup 154 to 212 us, range_switch 79 to 218 us, core_headroom 22 mV
at ff_wcs, untrimmed 7 spare counts at ff_hot_low. The start-up at the ends of the trim code
settled in 189 to 365 us, at slow_cold with code +31 too (284 us), which had stopped in
ngspice at commit cbf1dde with the core alone extracted. The range bench on plain 100 ns
edges ran through at ff_hot_low and ff_wcs (79 to 218 us) and stopped at ss_hot and
ss_bcs, as at the sign-off corners, so range_switch_slow_edges stays on the pending list
with a 'tool:' reason.

Every planted fault was caught in that run: trim_line_swapped by trim_step (2.84% at
fast_hot) and core_trim_step (3.19% at ff with wcs passives), decoder_off_by_one by
decoder_bench (506 failures), bank_copy_slip, a 3.3/200 reference made in the schematic and
in the layout alike, by model_agreement (-5.32 to -6.63%, outside the limit at every
corner), reversed_unit_lengths by LVS and core_trim_step, macro_line_row, line t43 drawn as
a lower-row wire in the top cell, by the macro's LVS, and integration_trim_swap, trim0 and
trim1 crossed between the register and the macro, by the integration top's bench. 588
tests passed.

Its cost is judged against the landed commit's, run beside it: the two .ci/run of clean
clones of df3859e and 3b8dfd4, started together on one machine with 8 cores, took 157.1
and 149.2 CPU-minutes under /usr/bin/time, a ratio of 1.05, and 42.9 and 40.7 minutes while
sharing the cores. The integration top's configuration took 3.8 CPU-minutes of that run and
its flow about 1 CPU-minute, and the smaller macro's own configuration 2.8 CPU-minutes
against 5.9 (doc/cpu_time.rst). Alone on the same machine, the .ci/run of a clean clone
of ab1ba8c, which differs from df3859e only in documents, a test constant, a docstring and
the view's supply parameter, took 25.4 minutes and 136.8 CPU-minutes under /usr/bin/time,
and that of c6cb017, which changes only this paragraph and a sentence of the datasheet,
26.8 minutes and 151.6 CPU-minutes. Both are inside 30 minutes, and the second is 1.6
CPU-minutes over the aim of 150 CPU-minutes, which the landed commit's own side-by-side run
(149.2) also reached while sharing the machine, so the same commit's runs differ here by
about a tenth.

## Use

The project needs the `signoff` command of this machine kind, which judges every row
at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints.
The pending list holds one case that ngspice cannot simulate, with a reason that starts
with 'tool:': range_switch_slow_edges, which makes the configuration of the macro's benches
(signoff/volbias.toml) end in SIGNOFF OPEN. The configurations of the assembled macro, the
core, the bank, the start-up and the integration top end in SIGNOFF PASS.

On a fresh machine of this kind two commands do all the set-up:

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages, builds the decoder through the OpenROAD flow, draws the core, the bank and the start-up, and runs the whole macro at typical from its supply ramp, printing the four outputs and the supply current |
| `make test` | the same set-up and the layout, then `signoff run` on each configuration in signoff/ with its CPU time recorded, the pending list, and pytest |

| Other target | What it does |
|---|---|
| `make flow` | synthesises rtl/trim_decoder.sv with yosys and places and routes it with the stock OpenROAD flow of $FLOW_HOME into build/flow |
| `make decoder` | runs the flow if needed and writes the routed netlist (build/decoder/trim_decoder.v) for the Icarus testbench and its SPICE with every placed cell (build/decoder/trim_decoder.spice), which the macro simulates as the kit's transistors |
| `make layout` | draws the core, the mirror bank and the start-up into build/layout/core.gds, mirror_bank.gds and startup.gds |
| `make macro` | assembles the top cell into build/layout/volbias.gds and writes its LEF abstract with Magic into build/views/volbias.lef |
| `make integration` | takes the integration top (the trim register and the macro, rtl/volbias_integration.sv) through the stock OpenROAD flow into build/integration and checks its supplies, the macro's placement and the output nets |
| `make views` | compiles the behavioural view views/volbias.va with OpenVAF and writes the Liberty file and the Verilog black box into build/views |
| `make layout-image` | writes doc/img/core_layout.png, mirror_bank_layout.png, startup_layout.png and volbias_layout.png from those GDS |
| `make crossings` | runs each block's bench at the crossings outside CI and writes doc/crossings.rst |
| `make cpu-doc RUN="..."` | writes doc/cpu_time.rst from the CPU record of the last `make test` |
| `make plots RUN="..."` | draws the datasheet's curves into doc/img from the run folders of the last `make test` |

One bench alone at one corner runs as `signoff sim signoff/volbias.toml BENCH --corner tt`.

## Files

| Folder | Content |
|---|---|
| circuits/ | core, trim_array, startup, mirror_bank and the top volbias, one subcircuit a file |
| layout/ | the drawings of the core with its trim string, the mirror bank, the start-up and the assembled macro, their shared primitives, the LEF script and the script of their pictures |
| views/ | the behavioural view of the macro in Verilog-A |
| rtl/, tb/ | trim decoder and its self-checking Icarus testbench; the integration top with its trim register, the macro's logic model and the integration's Verilator testbench |
| integration/, designs/ | the integration top's flow settings, constraints, grid and checks, and its design description for signoff |
| runs/ | the integration top's recorded sign-off figures (signoff run --record) |
| flow/ | decoder synthesis, the pins fixed under the core's line ports, the OpenROAD flow's settings, constraints and grid, and the netlist conversion |
| benches/ | ngspice decks, their Python posts and the Python command benches |
| volbias/ | error model, trim procedure, measurements, ngspice session, bench helpers, the views' writer and layer densities, the integration top's checks, the datasheet's plots and the CPU time record |
| crossings/ | the crossing corners, which the core's configuration also includes, and the configuration and runner of the crossings |
| signoff/ | locked limits, the configurations of the macro's benches, the assembled macro, the core, the mirror bank, the start-up and the integration top, the integration top's own limits, and the pending list |
| tests/ | pytest, planted faults (faults/) and inputs written here (cases/) |
| doc/ | datasheet, design review table, design failures, crossings, CPU time and the pictures |
