# volbias

volbias is a trimmed 20 nA current reference and bias-distribution hard macro for the
always-on domain of a chip on IHP SG13G2. It runs from 1.1 to 1.3 V over 0 to 70 C and
sinks four 20 nA currents. A subthreshold beta multiplier sets the current as
I = V_R / R with V_R close to UT ln 8, across an rhigh string of 63 graded units. Unit k
is a fixed share of the resistance left below it, so every count of the trim raises the
current by the same 1.7% at every corner and temperature. A 6-bit trim bus is decoded
into 63 thermometer lines, so every step is monotonic whatever the units' mismatch.
A cascoded NMOS mirror bank copies the core current to the four outputs.

```
 trim[5:0] --> trim_decoder --t1..t63--+
                                       v
           startup --kick--> core (M1, M2 = 8 x M1, PMOS mirror) --vbp, vcp--> mirror_bank --> iout1..iout4
              ^                 |                                             (reference diode, cascode
              +----- vbp -------+  trim_array: 63 graded units + base,         bias, four cascoded sinks)
                                   bypass switches, in M2's source
```

The core's M1 and M2 are 4/10 units in weak inversion. M1's diode is closed through a
two-VGS follower from its cascode drain, so M1 and M2 sit at matched VDS of 0.25 to 0.29 V
while their gates are at only 70 to 170 mV. The start-up circuit holds an active-low kick
through the supply ramp, injects through two PMOS devices into vbp and vbn, and is
released by a copy of the core's PMOS current. Once the core runs it carries no static
current. Besides sg13_lv MOS and rhigh, two of the kit's MIM capacitors (cap_cmim) are
used, for the core loop's 0.6 pF compensation and the start-up's 0.35 pF kick. A MOS
capacitor would leak through its thin gate oxide, which the start-up's quiet current and
the loop's bias cannot afford.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.1 to 1.3 V |
| vss | ground | substrate and every resistor body |
| trim0 to trim5 | input | trim bus b, trim0 is the least significant bit; count c = b XOR 36, so b = 0 is the untrimmed count 36 |
| iout1 to iout4 | output | 20 nA sinks, held by their loads between 0.3 V and vdd - 0.3 V |

The top subcircuit is `.subckt volbias vdd vss trim0 trim1 trim2 trim3 trim4 trim5 iout1 iout2 iout3 iout4`
in circuits/volbias.spice. The production trim reads output 1 at 1.2 V and 27 C, steps
one count at a time from count 36 toward 20 nA until the error changes sign, and keeps
the better of the last two counts (volbias/trim.py).

## Results

Every figure below comes from the schematic (no layout is drawn yet), in the whole
`signoff run signoff/volbias.toml` that `.ci/run` made on a clean clone of commit db24f08,
at the corners tt (1.2 V, 27 C), slow_cold (ss, 1.1 V, 0 C, wcs passives) and
fast_hot (ff, 1.3 V, 70 C, bcs passives). The verdict of that run is SIGNOFF OPEN,
with the model and the decoder flow pending. Ranges run from the least to the greatest
value over the corners and seeds, and the last column names where the worst one fell.
The tightest margin is the spare range at slow_cold under mismatch, which reaches the
limit of 2 counts at one of the 30 seeds.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| function_typical | -3 to 3 % | +0.27 % | tt |
| function | -3 to 3 % | -0.43 to +0.82 % | fast_hot |
| trimmed_output | -3 to 3 % | -0.35 to +1.05 % | fast_hot, 27 C |
| trimmed_output_mismatch | -3 to 3 % | -1.20 to +1.09 % | slow_cold seed 24, 27 C |
| drift | -25 to 35 % | -14.5 to +26.8 % | slow_cold |
| trim_step | 0.5 to 2 % | 1.69 to 1.71 % | tt |
| trim_step_mismatch | 0.5 to 2 % | 1.59 to 1.84 % | tt seed 18 |
| untrimmed | at least 2 counts | 5 | slow_cold |
| untrimmed_mismatch | at least 2 counts | 2 | slow_cold seed 12 |
| mismatch_out2 to mismatch_out4 | sigma at most 1 % | 0.69, 0.48, 0.63 % | tt, 30 seeds |
| startup | at most 1000 us | 218 us | slow_cold |
| startup_quiet | at most 0.2 nA | 0.0085 nA | fast_hot |
| supply_current | at most 150 nA | 107.9 nA | tt |
| noise (stretch) | at most 1 % | 0.116 % | slow_cold |
| decoder_bench, decoder_reset | 0 | 0 failures, 0 unknown outputs | RTL and gate level |
| model_agreement, yield | -3 to 3 %, at least 99 % | not built, pending |  |
| decoder_setup, decoder_hold, decoder_routed | slack at least 0, no violations | not built, pending |  |
| core_headroom (own row) | at least 0 mV over 4 UT + 50 mV | 77 mV | fast_hot |
| core_vds_match (own row) | at most 15 mV | 12.1 mV | fast_hot |
| core_cascode_bias (own row) | at most 15 mV over 1.1 to 1.3 V | 0.35 mV | fast_hot |
| core_loop_peaking (own row) | at most 1 dB | 0 dB | every corner |

## Use

The project needs the `signoff` command of this machine kind, which judges every row
above at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints.

On a fresh machine of this kind two commands do all the set-up:

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages, synthesises the decoder, and runs the whole macro at typical from its supply ramp, printing the four outputs and the supply current |
| `make test` | the same set-up, then `signoff run` on each configuration in signoff/, the pending list, and pytest |

`make decoder` synthesises rtl/trim_decoder.sv into sg13g2 standard cells and writes
build/decoder/trim_decoder.spice, which the macro simulates as the kit's transistors.
One bench alone at one corner runs as `signoff sim signoff/volbias.toml BENCH --corner tt`.

## Files

| Folder | Content |
|---|---|
| circuits/ | core, trim_array, startup, mirror_bank and the top volbias, one subcircuit a file |
| rtl/, tb/ | trim decoder and its self-checking Icarus testbench |
| flow/ | decoder synthesis and its netlist conversion |
| benches/ | ngspice decks, their Python posts and the Python command benches |
| volbias/ | trim procedure, measurements, ngspice session and bench helpers |
| signoff/ | locked limits, configuration and pending list |
| tests/ | pytest, planted faults (faults/) and inputs written here (cases/) |
| doc/ | design review table, design failures and bench run times |
