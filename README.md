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
keeps the better of the last two codes (volbias/trim.py). At tt it keeps code +4.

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
edges (range bench, .ci/run of a clean clone of commit 89a4d21, with the core extracted
from its layout and the bank, start-up and routed decoder simulated from their netlists).
Going up it settles within 5% in 79 to 100 us, going down in 170 to 212 us, because the
bank's gate capacitance on vbn then discharges through the reference's own 20 nA. On
range_high falling, output 1 carries a spike of 0.6 to 1.4 uA peak and 2.5 to 3.3 fC for
well under a microsecond; on rising, one of about 10 nA peak and -0.1 to -4.2 fC
(datasheet, Output range).

## Layout

The cell core (the beta multiplier with its trim string) is drawn by layout/core.py and
layout/trim_array.py with the kit's PCells. It measures 142.6 by 206.6 um. The start-up,
the mirror bank and the decoder are simulated from their netlists.

![drawn core](doc/img/core_layout.png)

The picture is made by `make layout-image`. From the bottom: the string of 63 units and
20 base bars in two rows of straight 0.5 um rhigh bars at a 2.4 um pitch with end
dummies, each switch beside its unit; the follower and diode rows; the 5 x 5 array of
8/20 units with M1 in the centre, M2 around it and a ring of dummies; the NMOS cascodes
beside the 50 by 50 um MIM; the PMOS cascodes and the interdigitated PMOS mirror.

## Results

The figures below come from the `signoff run` that `.ci/run` made on a clean clone of
commit 89a4d21 with an empty HOME, at the corners tt (1.2 V, 27 C), slow_cold (ss, 1.1 V,
0 C, wcs passives) and fast_hot (ff, 1.3 V, 70 C, bcs passives), with 30 fixed seeds where
a row has samples. The core is extracted from its layout (capacitance only), and the
start-up, the bank and the routed decoder are simulated from their netlists. Its verdict
was SIGNOFF PASS for the core and SIGNOFF OPEN for the macro, whose one failing row,
range_switch_slow_edges, stands on the pending list with a 'tool:' reason beside the three
blocks not yet drawn. Every row of the landed commit 5d85e1b gave the same figure in its own
.ci/run made beside this one, but for changes under 0.01 us in range_switch and under
0.001 percentage point in function. Ranges run from the least to the greatest value over the corners and seeds,
and the last column names where the worst figure fell. Rows marked model come from the
error model against the transistors, and rows marked flow from the stock OpenROAD flow.
doc/datasheet.rst gives the model's terms, the yield of both ranges, the noise by block,
the range change, the decoder's flow and the curves.

Low range (range_high = 0), the specification's rows, with the four high-range copy units
present and off:

| Row | Limit | Result | Worst at |
|---|---|---|---|
| function_typical | -3 to 3% | +0.52% | tt |
| function | -3 to 3% | -0.36 to +0.52% | tt |
| trimmed_output | -3 to 3% | -0.86 to +0.80% | slow_cold, 27 C |
| trimmed_output_mismatch | -3 to 3% | -1.12 to +1.29% | fast_hot seed 8, 27 C |
| drift | -25 to 35% | -14.9 to +27.1% | slow_cold |
| trim_step | 0.5 to 2% | 1.68 to 1.73% | tt |
| trim_step_mismatch | 0.5 to 2% | 1.58 to 1.86% | tt seed 7 |
| untrimmed | at least 2 codes | 5 | slow_cold |
| untrimmed_mismatch | at least 2 codes | 3 | slow_cold seed 3 |
| mismatch_out2 to mismatch_out4 | sigma at most 1% | 0.48, 0.48, 0.39% | tt, 30 seeds |
| startup | at most 1000 us | 195 to 301 us | slow_cold |
| startup_quiet | at most 0.2 nA | 0.0077 nA | fast_hot |
| core_loop_stability | at most 1 dB | 0 dB | every corner |
| supply_current | at most 150 nA | 102.6 nA | tt, code +4 |
| model_agreement (model) | -3 to 3% | +0.01 to +0.38% | slow_cold |
| yield (model, stretch) | at least 99% | 100% | 1000 model dies |
| noise (stretch) | at most 1% | 0.054 to 0.082% | slow_cold |
| decoder_bench, decoder_reset | 0 | 0 failures, 0 unknown outputs | RTL and routed netlist |
| decoder_setup (flow) | at least 0 ns | 46.42 ns | slow Liberty |
| decoder_hold (flow) | at least 0 ns | 52.03 ns | fast Liberty |
| decoder_routed (flow) | no violation | 0 | detailed router |
| core_headroom (own row) | at least 0 mV over 4 UT + 50 mV | 61.2 mV | fast_hot |
| core_vds_match (own row) | at most 15 mV | 9.7 mV | fast_hot |
| core_cascode_bias (own row) | at most 15 mV over 1.1 to 1.3 V | 0.40 mV | fast_hot |

High range (range_high = 1), the project's own rows, read at the code that the low range's
trim keeps:

| Row | Limit | Result | Worst at |
|---|---|---|---|
| high_range_output | within 3% of 100 nA | -1.71 to +1.26% | tt seed 14, 27 C |
| high_range_compliance | at most 1% | 0.17 to 0.31% | fast_hot, 27 C |
| high_range_mismatch (out2 to out4) | sigma below 1% | 0.33, 0.33, 0.27% | tt, 30 seeds |
| high_range_drift | -25 to 35% | -14.9 to +26.8% | slow_cold |
| range_switch (pins on 1 ns edges) | at most 500 us | 79 to 212 us | slow_cold, reset code, 1 to 0 |
| range_switch_slow_edges (100 ns edges) | at most 500 us | not simulated: ngspice stops (pending, 'tool:') | every corner |
| range_switch_stepped_edges (100 ns edges in 1 ns pieces, stands in) | at most 500 us | 79 to 212 us | slow_cold, reset code, 1 to 0 |
| high_range_startup | at most 1000 us | 88 to 235 us | slow_cold |
| high_range_supply | at most 200 nA | 183.9 nA | tt, code +4 |
| model_agreement_high (model) | within 3% | +0.01 to +0.39% | slow_cold |

The untrimmed output sits 5 codes from the top end at slow_cold and 7 from the bottom end
at fast_hot (the codes bench prints both ends). In the model, all 1000 model dies met every
row that the model judges, in both ranges. Output 1 settles within 1% in 66 to 69 us after
a step of one trim code and in at most 525 us after a step across the whole range, on 1 ns
edges and on 100 ns edges written in 1 ns pieces alike (range and range_stepped_edges
benches), so a tester waits 70 us between a step of the production trim and its reading,
and 530 us after a step across the range.

With the trim and range pins on plain 100 ns edges, ngspice 45 stops the range bench with
a timestep too small at every corner. The node that it names, t32, is only the first node
of the matrix: every node is NaN on each retry, because after a rejected time step ngspice
gives its OSDI devices (every MOS and rhigh of the kit) the last, diverged Newton iterate
instead of the last accepted solution. The routed decoder and the trim string alone stop
the same way, with no core, bank or extraction, and the floating bar bodies of the core's
extraction, which Magic's rules make for every rhigh bar, only move the point where it
happens. The row stays open with a 'tool:' reason, and the same edges written in 1 ns
pieces stand in (Design failures, "Slow pin edges stop ngspice").

The kit draws the rhigh mismatch deviations with a mean of one standard deviation, so the
30 seeds' untrimmed mean sits 1.21 to 1.26% below the nominal run at every corner (codes
bench); the datasheet states it beside the mismatch results.

The drawn core has its own configuration, signoff/core.toml, which judges the extracted
core alone at the three corners and at the four crossings of doc/crossings.rst. In the
same CI run it ended in SIGNOFF PASS.

`make crossings` at commit cbf1dde (Crossings) ran every block's bench, with the core
extracted and the other blocks from their netlists, at the four crossings with both ranges,
and met every row that it judges there, the function bench at ss_bcs included. The range
bench on plain 100 ns edges stopped at all four, as at the sign-off corners, and the
start-up at slow_cold with the code at +31 stopped 2.6 us into its supply ramp with the same
NaN in ngspice. Both stay on the pending list with a 'tool:' reason.

| Check or row | Limit | Result |
|---|---|---|
| DRC (the kit's KLayout deck) | no error | no error |
| LVS (Magic and netgen, sizes within 1%) | match | match, 173 devices and 69 ports |
| core_trim_step | 0.5 to 2 % | 1.59 to 1.72 % over the corners and crossings |
| drawn_headroom (own row) | at least 0 mV | 22.0 mV (ff with wcs passives) |
| drawn_vds_match (own row) | at most 15 mV | 13.2 mV (ff with wcs passives) |
| area | | 29,461 um2 |

Every planted fault was caught in that run: trim_line_swapped by trim_step (2.84% at
fast_hot) and core_trim_step, decoder_off_by_one by decoder_bench (506 failures),
bank_copy_slip, a 3.4/200 reference, by model_agreement (-3.16% at tt) and
reversed_unit_lengths by LVS and core_trim_step, and 433 tests passed. Its cost is judged
against the landed commit's, run beside it: the two .ci/run of clean clones of 89a4d21 and
5d85e1b, started together on one machine with 8 cores, took 136.1 and 123.8 CPU-minutes by
the runtime record (CPU time), a ratio of 1.10, and 35.5 and 35.2 minutes while
sharing the cores. At that ratio the review's clean-clone run of 5d85e1b (93.1 CPU-minutes,
16.7 minutes) puts this commit at about 102 CPU-minutes and 18 minutes, inside the budget
of 150 CPU-minutes and 30 minutes. A later clean-clone run of commit 24409a0 (documents and
pending reasons changed since 89a4d21) alone on the same machine ended the same way, with
433 tests passed, in 122.2 CPU-minutes and 19.2 minutes under /usr/bin/time.

## Use

The project needs the `signoff` command of this machine kind, which judges every row
at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints.
The pending list holds the three blocks whose locked limits have no configuration yet
(mirror_bank, startup and macro, not yet drawn) and two cases that ngspice cannot simulate,
each with a reason that starts with 'tool:': range_switch_slow_edges, which makes the
macro's configuration end in SIGNOFF OPEN, and the start-up at slow_cold with code +31 from
make crossings. The core's configuration ends in SIGNOFF PASS.

On a fresh machine of this kind two commands do all the set-up:

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages, builds the decoder through the OpenROAD flow, draws the core, and runs the whole macro at typical from its supply ramp, printing the four outputs and the supply current |
| `make test` | the same set-up and the layout, then `signoff run` on each configuration in signoff/ with its CPU time recorded, the pending list, and pytest |

| Other target | What it does |
|---|---|
| `make flow` | synthesises rtl/trim_decoder.sv with yosys and places and routes it with the stock OpenROAD flow of $FLOW_HOME into build/flow |
| `make decoder` | runs the flow if needed and writes the routed netlist (build/decoder/trim_decoder.v) for the Icarus testbench and its SPICE with every placed cell (build/decoder/trim_decoder.spice), which the macro simulates as the kit's transistors |
| `make layout` | draws the core and writes build/layout/core.gds |
| `make layout-image` | writes doc/img/core_layout.png from that GDS |
| `make crossings` | runs each block's bench at the crossings outside CI and writes doc/crossings.rst |
| `make cpu-doc RUN="..."` | writes doc/cpu_time.rst from the CPU record of the last `make test` |
| `make plots RUN="..."` | draws the datasheet's curves into doc/img from the run folders of the last `make test` |

One bench alone at one corner runs as `signoff sim signoff/volbias.toml BENCH --corner tt`.

## Files

| Folder | Content |
|---|---|
| circuits/ | core, trim_array, startup, mirror_bank and the top volbias, one subcircuit a file |
| layout/ | the drawing of the core and its trim string, and the script of its picture |
| rtl/, tb/ | trim decoder and its self-checking Icarus testbench |
| flow/ | decoder synthesis, the OpenROAD flow's settings, constraints and grid, and the netlist conversion |
| benches/ | ngspice decks, their Python posts and the Python command benches |
| volbias/ | error model, trim procedure, measurements, ngspice session, bench helpers, the datasheet's plots and the CPU time record |
| crossings/ | the crossing corners, which the core's configuration also includes, and the configuration and runner of the crossings |
| signoff/ | locked limits, the two configurations, the locked limits of the three blocks not yet drawn (mirror_bank, startup, macro) and the pending list |
| tests/ | pytest, planted faults (faults/) and inputs written here (cases/) |
| doc/ | datasheet, design review table, design failures, crossings, CPU time and the pictures |
