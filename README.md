# Bectil

Bectil is a 6-bit micropower current-steering DAC on IHP SG13G2 (sg13_lv MOS).
It sources 0 to 3.15 uA in 50 nA steps into a grounded resistive or photodiode
sensor, from a 1.08 to 1.32 V supply over 0 to 70 C. A 1 uA reference enters
the bias pin, the code arrives on six static pins, and there is no clock. Each
of the 63 unit sources is a PMOS cascode, and a high-swing cascode bias holds
every source device just inside saturation, so the output can rise to 0.6 V at
1.08 V. An 8-bit segmented version keeps the same range at 12.5 nA a step and
takes its code through a serial load register. The datasheet is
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
| IBIAS | input | 1 uA into the pin, which sits one NMOS VGS above VSS |
| D0 to D5 | input | code, static CMOS levels, D5 is the MSB |
| IOUT | output | code times 50 nA, into 0 to 0.6 V |

Each block is one hand-written SPICE subcircuit in `circuits/`, except the
63-unit array, which `circuits/gen_source_array.py` types out. The source
array and the steering switches with their drivers form the drawn core,
`circuits/core.spice`. The top level is `circuits/dac6.spice`, which also
carries the estimated wire loads outside the core.

The 8-bit version, `circuits/dac8.spice`, joins the same input mirror and
dump with its own cascode bias (an 80-unit replica), a 255-unit array typed
out by `circuits/gen_source_array8.py` (5 binary bits and 7 thermometer
segments of 32 units) and its steering switches. Its serial load register and
3-to-7 thermometer decoder are SystemVerilog in `rtl/`, which ngspice runs
in Icarus through d_cosim. SDI is shifted MSB first on SCLK rising while CSN
is low, the code is loaded on CSN rising, and RSTN low clears both registers.
A frame of more than 8 clocks loads its last 8 bits, and one of fewer than 8
is ignored.

`bectil/model.py` is the error and noise model: the mirror ratio, the unit
output resistance (gm_c + gmb_c) rds_c rds_s + rds_c + rds_s, code currents
from bit currents with the output-resistance bow and the off switches'
leakage, the unit sigma from the kit's mismatch coefficients, and the output
noise. The `model_fit` bench fits it to block benches at each corner, and the
`model` bench checks it against the transistors on each mismatch seed.

## Layout

`layout/core.py` draws the core with gdstk (`make layout` writes
`build/layout/core.gds`). The 63 units and one dummy fill an 8 by 8
common-centroid grid inside a ring of 36 dummy cells, and every bit from bit 1
up is point-symmetric about the grid's centre. The switch pairs and drivers
sit below the array, and VPB and VPC run along every row, strapped at both
ends. The core is 44.7 by 150.3 um, as `python3 layout/core.py` prints.

![Core layout](doc/core_layout.png)

The core is checked three ways: `signoff run signoff/core.toml` (the kit's
KLayout DRC deck, LVS by Magic and netgen, capacitance extraction, and full
scale with the extracted core), `make kit-lvs` (the kit's own KLayout LVS
deck), and `make kit-rules` (the project's own measurement of LU.b and the
spacing beside wide metal, `bectil/kit_rules.py`).

`layout/cascode_bias.py` draws the cascode bias (`make layout` also writes
`build/layout/cascode_bias.gds`, 30.0 by 78.6 um). The 20 replica units are
the core's unit cell in a 5 by 4 grid inside a ring of 22 dummy cells, with
the core's pitch, orientation, row ties, VDD rails and bias lines, so that
each replica unit sees the surroundings of an array unit. Each replica drain
rises on Metal3 to the VPB line of its own row. The VPC stack is placed left
of the grid, XMT above the ten 1.5 um fingers of XMB, which lie in the
cascode's orientation. The script takes every size from
`circuits/cascode_bias.spice`. It stops with an error and removes any old
GDS when a replica device is not the unit cell's size, or when a device or
connection is one that it cannot draw, so a change to the netlist (the
`vpc_stack_starved` fault among them) reaches the layout when you rerun it.

The cell's origin is the lower left corner of the grid's first dummy cell,
and its bounding box runs from (-4.5, -0.6) to (25.5, 78.0) um. Every pin
is a 0.6 by 0.6 um Metal3 pad on the right edge (x from 24.9 to 25.5 um),
which faces the core's bias straps in the macro. The block draws no Metal4.

| Pin | Centre y (um) |
|---|---|
| VDD | 6.84 and 71.84 |
| VPB | 32.84 |
| VPC | 39.84 |

`signoff run signoff/cascode_bias.toml` checks it with the other blocks as
schematics. It ends SIGNOFF PASS with 42 devices matched, 93 fF of wiring,
and a full scale of 3.187 uA at tt, 3.160 uA at ss_cold and 3.203 uA at
ff_hot, within 0.1 nA of the figures with the schematic bias
(`signoff sim signoff/bectil.toml fullscale --corner CORNER`). The dummy
cells are not in the schematic, and both LVS runs drop them as devices with
every terminal at VDD. `make kit-lvs` runs the kit's own KLayout LVS deck on
the cascode bias as well as on the core, and both match.

## Results

All figures are from `signoff run signoff/bectil.toml` and
`signoff run signoff/core.toml` (signoff 1.6c) in the `.ci/run` of a clean
clone of commit fdb3d89, which took 8 min 8 s and ended SIGNOFF PASS for
both configurations. In the 6-bit decks the core is the netlist extracted
from its layout (capacitance only), and the input mirror, cascode bias and
dump are schematics with the estimated wire loads of `circuits/dac6.spice`.
signoff's table words these rows "met on the schematic", while the cell
netlist of each of these decks holds the core as extracted by Magic (read in
`build/signoff/bectil/spec/*/*/cells.spice`), and the report notes only the
other blocks as simulated from their SPICE netlists. The 8-bit rows are on
schematics, and the model rows say so. The worst value over the row's
corners or seeds is shown.

| Row | Limit | Result | Where | Bench |
|---|---|---|---|---|
| DNL, 30 mismatch seeds | at most 0.5 LSB | 0.150 LSB | tt, seed 9 | linearity |
| DNL stretch, same run | at most 0.3 LSB | 0.150 LSB | tt, seed 9 | linearity |
| endpoint INL, same run | at most 0.75 LSB | 0.099 LSB | tt, seed 7 | linearity |
| full-scale current | 3.024 to 3.276 uA | 3.160 to 3.203 uA | ss_cold, ff_hot | fullscale |
| full-scale current, 30 mismatch seeds | 3.024 to 3.276 uA | 3.160 to 3.220 uA | tt, seed 24 | linearity |
| full-scale current, core.toml | 3.024 to 3.276 uA | 3.160 to 3.203 uA | ss_cold, ff_hot | fullscale |
| full-scale shift, output 0 to 0.6 V | at most 0.5 LSB | 0.0020 LSB | ss_cold | compliance |
| unit output resistance | at least 1.5 GOhm | 49.3 GOhm | ff_hot | compliance |
| source headroom above VDSsat, output at 0.6 V | at least 50 mV | 68.3 mV | ss_cold | compliance |
| cascode headroom above VDSsat, output at 0.6 V | at least 30 mV | 195.9 mV | ss_cold | compliance |
| code-0 leakage | at most 0.25 LSB | 0.0088 LSB | ff_hot | leakage |
| 31 to 32 settling | at most 5 us | 0.390 us | ss_cold | step |
| full-scale power | at most 14 uW | 6.83 uW | tt | power |
| noise at 1 kHz, from .noise (stretch) | at most 20 pA/rtHz | 4.12 pA/rtHz | ss_cold | noise |
| code ramp, worst step error | at most 0.5 LSB | 0.00013 LSB | ff_hot (tt 0.00008) | ramp |
| power-up settling after a 10 us ramp | at most 5 us | 2.40 us | ff_hot | powerup |
| model INL against transistors, same seed | at most 0.15 LSB | 0.0017 LSB | tt, seed 24 | model |
| model full scale | 3.024 to 3.276 uA | 3.159 to 3.201 uA | ss_cold, ff_hot | model_fit |
| unit output resistance, formula over sweep | 0.9 to 1.1 | 0.97 to 1.00 | tt, ss_cold | model_fit |
| model noise at 1 kHz (stretch) | at most 20 pA/rtHz | 4.12 pA/rtHz | ss_cold | model_fit |
| 8-bit loaded codes, error from the line | at most 0.5 LSB | 0.016 LSB | ff_hot (tt 0.0014) | load8 |
| 8-bit full scale | 3.06 to 3.315 uA | 3.206 to 3.247 uA | ss_cold, ff_hot (tt 3.232) | load8 |
| logic bench failures | 0 | 0 | | logic |
| unknown outputs after reset | 0 | 0 | | logic_reset |
| setup slack, slow corner, 50 ns, 5 % derate | at least 0 ns | 14.28 ns | | flow |
| hold slack, fast corner, 5 % derate | at least 0 ns | 0.197 ns | | flow |
| route violations | 0 | 0 | | flow |

The drawn core is clean in the kit's KLayout DRC deck and matches its
schematic in signoff's LVS (236 devices) and in the kit's own KLayout LVS
deck (162 devices, since that deck drops the dummy cells whose terminals are
all at VDD). The project's own rule script finds the farthest N+ point 0.9 um
from a substrate tie (LU.b allows 20 um) and no space under the wide-metal
bars. All four planted faults are caught: a starved cascode bias by the
`headroom_cascode` row, an input mirror leg one segment short by the
`model_full_scale` row, a serial clock count off by one by the logic bench,
and a unit of bit 4 wired to the bit line of bit 5 by LVS.

The shortest benches were also run outside CI at the four range crossings
that no CI corner holds, and every figure meets its row there
(`doc/crossings.rst`). DNL and INL yield over 10,000 model seeds, for the
6-bit and 8-bit versions, are in `doc/model_records.rst`.

`signoff/pending` lists what is not built or not met. It is empty, since
every row and part of the specification is built and met.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Magic, netgen,
KLayout's Python module in `$PYTHON_EXE`, Icarus Verilog, Yosys, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with pip, and
`signoff`, the project's sign-off command. `signoff run` ends with one verdict line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
is on the list in `signoff/pending`.

On a fresh machine, run the main job, the typical-corner figures of the whole
DAC with its core drawn and extracted (it installs the Python packages that
it imports first):

```
make results
```

Run the tests (gm/ID tables, sizing, INL/DNL extraction, the headroom
margins, the flat CDL, the rule measurement, the model and the 8-bit load
bench's figures):

```
make check
```

`make signoff` runs the whole sign-off of both configurations at every
corner, and `.ci/run` does that after the tests, as continuous integration
does. Outside CI, `make crossings` runs the shortest benches at the range
crossings that no CI corner holds (`doc/crossings.rst`), `make model-records`
the 10,000-seed yield of the model (`doc/model_records.rst`), and
`make datasheet-runs` and `make plots` the datasheet's sweeps and figures.

| Path | Contents |
|---|---|
| `circuits/` | the five blocks, the core and the top level, and the 8-bit blocks and top level |
| `benches/` | ngspice decks, one for each group of figures |
| `bectil/` | gm/ID tables and lookup, sizing, INL/DNL extraction, headroom margins, kit rule measurement, the model and its benches, the 8-bit load bench |
| `rtl/`, `tb/`, `flow/` | the serial load register, its testbenches and its OpenROAD flow |
| `layout/` | the layout scripts of the core and the cascode bias, their shared primitives, the core's picture and the flat CDL writer |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet and its plots, design review, budgets, crossings, model records, run times and design notes |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
