# Bectil

Bectil is a 6-bit micropower current-steering DAC on IHP SG13G2 (sg13_lv MOS).
It sources 0 to 3.15 uA in 50 nA steps into a grounded resistive or photodiode
sensor, from a 1.08 to 1.32 V supply over 0 to 70 C. A 1 uA reference enters
the bias pin, the code arrives on six static pins, and there is no clock. Each
of the 63 unit sources is a PMOS cascode, and a high-swing cascode bias holds
every source device just inside saturation, so the output can rise to 0.6 V at
1.08 V. The 6-bit DAC is delivered as one hard macro with its LEF abstract.
An 8-bit segmented version keeps the same range at 12.5 nA a step and takes
its code through a serial load register. The datasheet is
`doc/datasheet.rst`.

## Block diagram

```
 IBIAS --> input_mirror --VPB, VPC--> cascode_bias
                |
                +--VPB, VPC--> core: source_array --A0..A5--> steering --> IOUT
                                                                ^   |
 D0..D5 --------------------------------------------------------+   +--DUMP--> dump --> VSS
```

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground and substrate |
| IBIAS | input | 1 uA into the pin, which sits at about 0.76 V at tt and 27 C (standby bench of run E, below) |
| D0 to D5 | input | code, static CMOS levels, D5 is the MSB |
| IOUT | output | code times 50 nA, into 0 to 0.6 V |

Each block is one hand-written SPICE subcircuit in `circuits/`, except the
63-unit array, which `circuits/gen_source_array.py` types out. The source
array and the steering switches with their drivers form the drawn core,
`circuits/core.spice`. The top level is `circuits/dac6.spice`, the schematic
of the drawn macro, which also carries the antenna diodes of the code inputs.

The 8-bit version, `circuits/dac8.spice`, joins the same input mirror and
dump with its own cascode bias (an 80-unit replica), its own drawn core
(`circuits/core8.spice`) and a hardened 4-to-15 thermometer decoder, and
takes its code on eight static pins D0 to D7. The core joins a 255-unit
array typed out by `circuits/gen_source_array8.py` (4 binary bits on D0 to
D3 and 15 thermometer segments of 16 units) and its steering switches. The
decoder (`rtl/thermometer.sv`) turns D4 to D7 into the segment lines T0 to
T14, and `make decoder8` hardens it with the kit's standard cells through
the kit's OpenROAD flow and writes its netlist from the routed gates. The
serial load register (`rtl/serial_load.sv`) ends at the 8-bit code register,
and `circuits/dac8_serial.spice` puts it in front of `dac8`, with ngspice
running it in Icarus through d_cosim. SDI is shifted MSB first on SCLK
rising while CSN is low, the code is loaded on CSN rising, and RSTN low
clears both registers. A frame of more than 8 clocks loads its last 8 bits,
and one of fewer than 8 is ignored.

```
 IBIAS --> input_mirror --VPB, VPC--> cascode_bias8
                |
                +--VPB, VPC--> core8: source_array8 --A0..A3, S0..S14--> steering8 --> IOUT
                                                                            ^  ^   |
 D0..D3 --------------------------------------------------------------------+  |   +--DUMP--> dump
 D4..D7 --> decoder8 --T0..T14-------------------------------------------------+
```

`bectil/model.py` is the error and noise model: the mirror ratio, the unit
output resistance (gm_c + gmb_c) rds_c rds_s + rds_c + rds_s, code currents
from bit currents with the output-resistance bow and the off switches'
leakage, the unit sigma from the kit's mismatch coefficients, and the output
noise. The `model_fit` bench fits it to block benches at each corner, and the
`model` bench checks it against the transistors on each mismatch seed. The
`model` bench's transistor sweep, a transient staircase of the 64 codes, also
holds the DNL, INL and full-scale rows of the mismatch run.

## Layout

The 6-bit DAC is one hard macro, dac6, with its LEF abstract. Each block is
drawn by a short gdstk script in `layout/` that takes its sizes from its
netlist, and `layout/dac6.py` places the blocks and joins them on Metal4 and
Metal5 (`make layout` writes every GDS under `build/layout/` and `make lef` the
LEF, through Magic). The scripts share the layout primitives and the unit cell
through `layout/draw.py`.

The macro is 81.60 by 154.98 um as `layout/dac6.py` prints it at commit
ffb1794, which is 170 by 41 of the kit's CoreSite (0.48 by 3.78 um), and its
12,646 um2 are 1.29 times the 9,811 um2 of its four blocks. Its lower-left
corner is at the origin of the GDS, and a prBoundary shape (189/4) fixes the
outline, so the LEF has ORIGIN 0 0 and the same size.
The core sits on the right, with the cascode bias above the input mirror in a
column to its left (the mirror is turned a quarter clockwise) and the dump
beside the core's DUMP line. Every cell below the top cell carries the prefix
`dac6_` (for example `dac6_core`), because a chip merges cells by name.

![Macro layout](doc/dac6_layout.png)

| Block | Script | Size (um), as the script prints it | Matching |
|---|---|---|---|
| core | `layout/core.py` | 44.7 x 150.4 | 63 units and one dummy in an 8 by 8 common-centroid grid inside 36 dummy cells, switch pairs and drivers below |
| cascode_bias | `layout/cascode_bias.py` | 30.0 x 78.6 | the 20 replica units as the core's unit cell in a 5 by 4 grid inside 22 dummy cells, beside the VPC stack |
| input_mirror | `layout/input_mirror.py` | 46.6 x 15.6 | diode and replica-sink segments interleaved in common centroid with a dummy at each end, the VPC sink's segments beyond them, one substrate tie ring |
| dump | `layout/dump.py` | 2.5 x 2.0 | one NMOS strap with its substrate tie |

| Pin | Side | Layer | Direction | Centre (um) |
|---|---|---|---|---|
| VDD | rail along the top, the whole width | Metal5 | INOUT, power | y 154.18 |
| VSS | rail along the bottom of the core, the whole width | Metal5 | INOUT, ground | y 5.42 |
| IBIAS | left | Metal4 | INPUT, analog | y 71.97 |
| IOUT | right | Metal4 | OUTPUT, analog | y 15.27 |
| D0 to D5 | bottom, in bit order | Metal2 | INPUT, each with an antenna diode | x 40.32, 43.68, 50.40, 60.48, 70.56, 73.92 |

The code pins sit on multiples of 3.36 um from the origin, so they meet both
the kit LEF's 0.48 um and the flow's 0.42 um Metal2 tracks when the macro is
placed on the site grid. The code lines leave the core in the order D0 D1 D2
D3 D5 D4 and jog to their pins below it, on Metal3 or, for a jog under 0.5 um,
on Metal2. Each supply rail is a pin over its whole length, so a TopMetal1
strap of the chip's power grid meets it wherever it crosses. The no-fill
markers cover Metal1 to Metal5 only, and the LEF has no obstruction on
TopMetal1 or TopMetal2, so the chip's grid and routes cross the macro there.
`tests/test_macro_lef.py` checks these properties on the LEF that `make lef`
writes.

Each drawn block and the macro have a configuration of kind analog,
`signoff/NAME.toml`, which runs the kit's KLayout DRC deck, LVS by Magic and
netgen, capacitance extraction and the block's locked row with that block
extracted and the rest as schematics. `make kit-lvs` runs the kit's own
KLayout LVS deck on each of them, `make kit-rules` the project's own
measurement of LU.b and the spacing beside wide metal
(`bectil/kit_rules.py`), and `make kit-antenna` the kit's antenna rules on
the macro.

### The 8-bit blocks

The 8-bit core, cascode bias and decoder are drawn as well, each as one leaf
with its own configuration. There is no 8-bit macro yet, so the wires
between the 8-bit blocks are still estimates in `circuits/dac8.spice`.

| Block | Script | Size (um), as the script prints it at commit 26eb3a0 | Matching |
|---|---|---|---|
| core8 | `layout/core8.py` | 62.8 x 247.0 | 255 units and one dummy in a 16 by 16 grid inside 68 dummy cells, each segment on a point-symmetric half column pair, 19 switch strips in eight tiers and their drivers in one row below |
| cascode_bias8 | `layout/cascode_bias8.py` | 46.0 x 105.6 | the 80 replica units as the 8-bit unit cell in a 10 by 8 grid inside 40 dummy cells, beside the 40-finger VPC stack |
| decoder8 | `flow/decoder8/run.sh` (`make decoder8`) | 36.0 x 18.0 (648 um2 in run G) | 38 of the kit's standard cells on Metal1 rails with no ring, D4 to D7 on the bottom edge and T0 to T14 on the top edge in the order of core8's driver inputs |

The 8-bit unit is 1.5 um x 7.5 um under a 0.5 um x 1 um cascode, so its
rows are 10.5 um apart. Each thermometer segment takes half of a column
pair: 8 units in column c on one half of the rows and their point mirrors in
column 15 - c on the other half. Every segment is therefore point-symmetric,
and a linear gradient moves all of them alike. The four binary bits and the
inner dummy take the lower 8 cells of column 3 and their mirrors in column
12, the half pair whose mean bowl error is nearest the grid's, with bit 0
opposite the dummy. The segments turn on
in the order of the column pairs 4, 1, 6, 2, 6, 0, 5, 7, 0, 7, 2, 5, 1, 4, 3
(T0 first), which alternates the sign of their bowl errors. For a bowl of
1 % from centre to corner `layout/core8.py` prints at that commit a code
error of at most 0.026 LSB at the segment edges, against 0.184 LSB for the
pairs taken in column order. The driver inputs sit on Metal2 along the
core's bottom edge, T0 to T14 from the left and then D3 to D0.
Both scripts read their netlists and stop without a GDS on anything that
they do not draw, and each netlist lists the dummy cells that its layout
draws. `layout/cascode_bias8.py` runs the drawing of `layout/cascode_bias.py`
with the 8-bit unit and grid.

![8-bit core layout](doc/core8_layout.png)

## Views and test chip

`make views` (part of `make all`) writes the views that a chip's flow takes
to `build/views/`.

| File | View |
|---|---|
| `dac6.gds`, `dac6.lef` | layout and LEF abstract, copied from `build/layout/` |
| `spice/dac6.spice` and its block files | schematic netlist |
| `dac6.cdl` | flat CDL for the chip's LVS, from `layout/cdl.py` |
| `dac6.v` | Verilog black box, from `rtl/dac6.v` |
| `dac6_tt.lib`, `dac6_ss_cold.lib`, `dac6_ff_hot.lib` | Liberty at each corner, from `bectil/liberty.py` |

Each Liberty holds the area of the LEF's SIZE, VDD and VSS as pg_pins, IBIAS
and IOUT as analog pins, the capacitance of D0 to D5 and no timing arcs. The
capacitance is measured by `benches/pincap.sp` on the extracted macro at each
corner: every code input is ramped from 0 to VDD in 0.5 ns and back, the
source's current is integrated over 29.5 ns from each edge, and the larger of
the rising and falling charge over the swing is taken. The rows
code_input_capacitance_d0 to _d5 of `signoff/bectil.toml` hold it to 50 fF.
In run E it was 2.99 to 4.18 fF at ss_cold, 3.03 to 4.23 fF at tt and 3.09
to 4.29 fF at ff_hot, the most on D4 and D5, whose lines are the longest.

`flow/testchip/run.sh` (`make testchip`, and the bench testchip of
`signoff/dac6.toml`) places the macro in a 240 by 260 um die through the kit's
OpenROAD flow, with a buffer on each code input, IBIAS and IOUT wired
straight to their pads and marked dont-touch before placement, the kit's
power grid with a macro grid of TopMetal1 straps on VDD and VSS, routing,
check_antennas and the flow's GDS merge. It reads the ss_cold Liberty beside
the kit's slow standard cells and the ff_hot one beside the fast ones. Each
figure below is held at 0 by a row of `signoff/dac6.toml`, and all were 0 in
run E.

| Figure | What it counts | Run E |
|---|---|---|
| route_violations | detailed-route violations | 0 |
| antenna_violations | nets that check_antennas flags | 0 |
| macro_supply_unconnected | macro supply pins that check_power_grid finds off the grid | 0 |
| macro_pins_unmet | code and analog pins whose route misses the merged pin's metal | 0 |
| macro_overlap_um2 | merged macro metal under the chip's own metal, other than a route on its own pin | 0 |
| analog_net_cells | standard cells on the IBIAS and IOUT nets | 0 |
| view_warnings | warnings from reading the macro's Liberty and Verilog | 0 |

On the first macro, whose GDS origin lay inside it and whose LEF obstructed
the top metals, the same script gave 2 unconnected supply pins, 8 unmet pins
and 138.3 um2 of overlap in `signoff run signoff/dac6.toml` at commit 70965ac
(`doc/notes/testchip-first-runs.rst`). The planted
fault `macro_not_at_origin` brings that offset back, and the pin row catches
it. To integrate the macro in your own chip, follow the datasheet's section
on the macro: mark IBIAS and IOUT dont-touch, give VDD and VSS a macro grid,
and pair each Liberty with its standard-cell corner.

![Test chip, merged](doc/testchip_layout.png)

## Results

All figures are from run G, the `.ci/run` of commit b2e3e84 on a clean clone
with an empty HOME, which ran `signoff run` on every configuration in
`signoff/` (signoff 1.6c) and took 1192 s. Its 6-bit figures equal those of
run E, the `.ci/run` of commit ffb1794 that the datasheet's 6-bit tables
name, in every configuration. Every 6-bit row of `signoff/bectil.toml`
simulates the whole macro extracted flat from its layout (capacitance
only), the straps between the blocks included. Every 8-bit row simulates
the drawn 8-bit core, cascode bias and decoder extracted, with the input
mirror and dump as schematics. The model_fit rows are on schematics. The
worst value over the row's corners or seeds is shown.

| Configuration | Drawn and extracted | Verdict in run G |
|---|---|---|
| `signoff/bectil.toml` | the whole macro, and the 8-bit core, cascode bias and decoder | SIGNOFF OPEN, only the wake-up row fails, and it is on the pending list as out of reach |
| `signoff/dac6.toml` | the whole macro, and the test chip | SIGNOFF PASS |
| `signoff/core.toml` | core | SIGNOFF PASS |
| `signoff/cascode_bias.toml` | cascode bias | SIGNOFF PASS |
| `signoff/input_mirror.toml` | input mirror | SIGNOFF PASS |
| `signoff/dump.toml` | dump | SIGNOFF PASS |
| `signoff/core8.toml` | 8-bit core | SIGNOFF PASS |
| `signoff/cascode_bias8.toml` | 8-bit cascode bias | SIGNOFF PASS |
| `signoff/decoder8.toml` | 8-bit segment decoder | SIGNOFF PASS |

| Row | Limit | Result | Where | Bench |
|---|---|---|---|---|
| DNL, 30 mismatch seeds | at most 0.5 LSB | 0.195 LSB | tt, seed 29 | model |
| DNL stretch, same run | at most 0.3 LSB | 0.195 LSB | tt, seed 29 | model |
| endpoint INL, same run | at most 0.75 LSB | 0.141 LSB | tt, seed 17 | model |
| full-scale current | 3.024 to 3.276 uA | 3.118 to 3.153 uA | ff_hot, tt | fullscale |
| full-scale current, centred | 3.134 to 3.166 uA | 3.153 uA | tt | fullscale |
| full-scale current, 30 mismatch seeds | 3.024 to 3.276 uA | 3.136 to 3.175 uA | tt, seeds 29 and 25 | model |
| full-scale current, each block drawn alone | 3.024 to 3.276 uA | 3.118 to 3.153 uA | ff_hot, tt | fullscale |
| full-scale supply sensitivity, 1.08 to 1.32 V | at most 2.5 %/V | 2.43 %/V | ss_cold | supply |
| PSRR at 1 kHz | at least 30.5 dB | 30.9 dB | ss_cold | supply |
| full-scale shift, output 0 to 0.6 V | at most 0.5 LSB | 0.0019 LSB | ss_cold | compliance |
| unit output resistance | at least 1.5 GOhm | 49.3 GOhm | ff_hot | compliance |
| source headroom above VDSsat, output at 0.6 V | at least 50 mV | 70.7 mV | ss_cold | compliance |
| cascode headroom above VDSsat, output at 0.6 V | at least 30 mV | 193.7 mV | ss_cold | compliance |
| code-0 leakage | at most 0.25 LSB | 0.0088 LSB | ff_hot | leakage |
| DUMP node at code 0, dump drawn | at most 5 mV | 2.77 mV | ss_cold | leakage |
| 31 to 32 settling | at most 5 us | 0.369 us | ss_cold | step |
| full-scale power | at most 14 uW | 6.81 uW | tt | power |
| noise at 1 kHz, from .noise (stretch) | at most 20 pA/rtHz | 3.79 pA/rtHz | ss_cold | noise |
| code ramp, worst step error, whole macro | at most 0.5 LSB | 0.00013 LSB | ff_hot | ramp |
| power-up settling after a 10 us ramp | at most 5 us | 3.12 us | ff_hot | powerup |
| standby supply current, reference at zero | at most 25 nA | 23.7 nA | ff_hot | standby |
| standby output current, code 63 | at most 6.5 nA | 6.3 nA | ff_hot | standby |
| wake-up after the reference returns | at most 5 us | 6.23 us, missed, out of reach | ff_hot | standby |
| input capacitance of D0 to D5 | at most 50 fF | 4.29 fF | ff_hot, D4 | pincap |
| model INL against transistors, same seed | at most 0.15 LSB | 0.0016 LSB | tt, seed 13 | model |
| model full scale (schematic blocks) | 3.024 to 3.276 uA | 3.117 to 3.153 uA | ff_hot, tt | model_fit |
| unit output resistance, formula over sweep | 0.9 to 1.1 | 0.97 to 1.00 | tt, ss_cold | model_fit |
| model noise at 1 kHz (stretch) | at most 20 pA/rtHz | 3.79 pA/rtHz | ss_cold | model_fit |
| 8-bit DNL, 10 mismatch seeds, model from each seed's transistors | at most 0.5 LSB | 0.232 LSB | tt, seed 6 | model8 |
| 8-bit endpoint INL, same run | at most 0.75 LSB | 0.338 LSB | tt, seed 8 | model8 |
| 8-bit loaded codes, error from the line | at most 0.5 LSB | 0.0086 LSB | ff_hot (tt 0.0014) | load8 |
| 8-bit full scale | 3.06 to 3.315 uA | 3.161 to 3.195 uA | ff_hot, tt | load8 |
| 8-bit full scale, core8 or cascode_bias8 drawn alone | 3.06 to 3.315 uA | 3.161 to 3.195 uA | ff_hot, tt | load8 of `signoff/core8.toml` and `signoff/cascode_bias8.toml` |
| 8-bit full-scale shift, output 0 to 0.6 V | at most 0.5 LSB | 0.013 LSB | ss_cold | compliance8 |
| 8-bit source and cascode headroom above VDSsat | at least 50 and 30 mV | 64.4 and 217.5 mV | ss_cold | compliance8 |
| 8-bit code-0 leakage | at most 0.25 LSB | 0.069 LSB | ff_hot | leakage8 |
| 8-bit 127 to 128 and 143 to 144 settling | at most 5 us | 0.473 and 0.496 us | ff_hot | step8 |
| 8-bit full-scale power | at most 14 uW | 6.86 uW | tt | power8 |
| 8-bit noise at 1 kHz (stretch) | at most 20 pA/rtHz | 3.89 pA/rtHz | ss_cold | noise8 |
| 8-bit power-up settling after a 10 us ramp | at most 5 us | 4.60 us | ff_hot | powerup8 |
| 8-bit decoder outputs at the wrong level, all 16 codes, extracted | 0 | 0 | every corner | decoder of `signoff/decoder8.toml` |
| logic bench failures | 0 | 0 | | logic |
| unknown outputs after reset | 0 | 0 | | logic_reset |
| setup slack, slow corner, 50 ns, 5 % derate | at least 0 ns | 7.85 ns, CSN lag (open to code[0]) | | flow |
| hold slack, fast corner, 5 % derate | at least 0 ns | 0.186 ns, shift[3] to shift[4] | | flow |
| route violations | 0 | 0 | | flow |
| logic bench on the routed netlist, kit cell models | 0 failures | 0 | | flow |
| test chip: route violations, antenna violations, unconnected macro supply pins, unmet macro pins, merged metal overlap, cells on IBIAS and IOUT, view warnings | 0 each | 0 each | | testchip |

The supply, centring, standby, wake-up, input capacitance, test chip and
8-bit rows are the project's own, the 8-bit ones with the specification's
limits taken over in the 8-bit LSB of 12.5 nA. Every planted fault is
caught: a starved cascode bias by the `headroom_cascode` row, an input
mirror leg one segment short by the `model_full_scale` row (and by the drawn
mirror's full-scale row), a serial clock count off by one by the logic
bench, a unit of bit 4 wired to the bit line of bit 5 by the core's LVS, a
unit of bit 3 drawn onto the run of bit 2 by the 8-bit core's LVS, one
segment comparison of the decoder off by one by the decoder's extracted
bench, the VPB and VPC straps swapped at the core by the macro's LVS, and
the macro left off the origin by the test chip's pin row. The circuit and
decoder faults reach the drawn layout, since each fault's build step redraws
its block (and the macro) or hardens the decoder again.

The 8-bit DNL and INL rows read `model8`, which builds each seed's 256 codes
with the model from 21 transistor points (codes 0, 1, 2, 4, 8, each code
16k, and code 255 with the output forced). A transistor staircase of all
256 codes on five seeds, run outside CI (run L2 in
`doc/model_records.rst`), came within 0.0055 LSB of
model8's INL on every code, and every seed's worst step lay at a segment edge. Over
10,000 model seeds at each of five generator seeds, with the bowl of the
drawn placement, at least 99.99 % (run M1 there) meet DNL 0.5 LSB and all meet INL
0.75 LSB. Both records are in `doc/model_records.rst`. The shortest
benches, compliance8 among them, were also run outside CI at the four range
crossings that no CI corner holds (`doc/crossings.rst`). At ff, 70 C and
1.08 V the 8-bit full-scale shift is 0.185 LSB, and full scale stays within
0.1 LSB up to 0.51 V (run X2, `make crossings` at commit 25fa3a3).

`signoff/pending` lists what is not built or not met. The wake-up row misses
its 5 us by 0.45 to 1.23 us and is out of reach after three recorded
attempts (`doc/notes/wake-up-attempt-1.rst` to `-3.rst`), because the IBIAS
node's pole and VPB's slew act in series. The 8-bit macro's configuration
(`signoff/dac8.toml`) and the configuration that will judge the macros'
Liberty files are not built yet.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Magic, netgen,
KLayout's Python module in `$PYTHON_EXE`, Icarus Verilog, Yosys, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with pip, and
`signoff`, the project's sign-off command. `signoff run` ends with one verdict line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
is on the list in `signoff/pending`.

On a fresh machine, run the main job, the typical-corner figures of the whole
DAC with the whole macro drawn and extracted (it installs the Python packages
that it imports first):

```
make results
```

It runs every bench of `signoff/bectil.toml` at tt through `signoff sim`,
prints every figure, and ends by naming each row that is missed or not
measured. It exits 0 only when each of those rows is on `signoff/pending`,
as `signoff run` does. On a clean clone of commit bf98625 with an empty
HOME it took 9 min 16 s on 8 cores, and the one such row was wake_up. The
8-bit benches joined it later and were not timed in it.

Run the tests (gm/ID tables, sizing, INL/DNL extraction, the headroom
margins, the flat CDL, the rule measurement, the model, the 8-bit load
bench's figures, the macro's layout and LEF, and the Liberty writer):

```
make check
```

`make signoff` runs the whole sign-off of every configuration at every
corner, and `.ci/run` does that after the tests and the kit's own checks, as
continuous integration does. `make views` writes the macro's views for a
chip's flow, and `make testchip` places, powers, routes and merges the macro
in the test chip. Outside CI, `make crossings` runs the shortest
benches at the range crossings that no CI corner holds (`doc/crossings.rst`),
`make model-records` the 10,000-seed yield of the model, `make linearity8`
the 8-bit transistor staircase of all codes on five seeds and `make
inl-agreement8` that staircase beside `model8`, code by code
(`doc/model_records.rst`), `make linearity` the 6-bit DC sweep on the CI's
30 seeds and `make sweep-agreement` that sweep beside the `model` bench's
staircase, seed by seed (`doc/cpu_time.rst`), `make reference-range` the
macro at references of 0.5 and 2 uA, and `make datasheet-runs` and `make
plots` the datasheet's sweeps and figures. The benches run outside CI take
their cells from `signoff/bectil.toml` through `build/outside/bectil.toml`,
which `scripts/outside_config.py` writes.

| Path | Contents |
|---|---|
| `circuits/` | the five blocks, the core and the top level, and the 8-bit blocks and top level |
| `benches/` | ngspice decks, one for each group of figures |
| `bectil/` | gm/ID tables and lookup, sizing, INL/DNL extraction, headroom margins, kit rule measurement, the model and its benches, the 8-bit load bench |
| `rtl/`, `tb/`, `flow/` | the serial load register, its testbenches and its OpenROAD flow |
| `layout/` | the layout scripts of the four blocks, the macro and the 8-bit cascode bias, their shared primitives, the LEF script, the layout pictures and the flat CDL writer |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet and its plots, design review, budgets, crossings, model records, run times and design notes |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
