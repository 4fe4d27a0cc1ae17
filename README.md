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
two-VGS follower from its cascode drain, so M1 and M2 sit at matched VDS of about 0.2 V
while their gates are at only 70 to 170 mV. The start-up circuit holds an active-low kick
through the supply ramp, injects through two PMOS devices into vbp and vbn, and is
released by a copy of the core's PMOS current. Once the core runs it carries no static
current.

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

RESULTS_TABLE

## Use

The project needs the `signoff` command of this machine kind, which judges every row
below at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off.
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
