# Bectil

Bectil is a 6-bit micropower current-steering DAC on IHP SG13G2 (sg13_lv MOS).
It sources 0 to 3.15 uA in 50 nA steps into a grounded resistive or photodiode
sensor, from a 1.08 to 1.32 V supply over 0 to 70 C. A 1 uA reference enters
the bias pin, the code arrives on six static pins, and there is no clock. Each
of the 63 unit sources is a PMOS cascode, and a high-swing cascode bias holds
every source device just inside saturation, so the output can rise to 0.6 V at
1.08 V. An 8-bit segmented version with a serial load register will follow.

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

## Results

All figures are from `signoff run signoff/bectil.toml` and
`signoff run signoff/core.toml` (signoff 1.6c) in the `.ci/run` of a clean
clone of commit 26c59f6, which gave the same figures as the run of the commit
before it. In every deck the core is
the netlist extracted from its layout (capacitance only), and the input
mirror, cascode bias and dump are schematics with the estimated wire loads of
`circuits/dac6.spice`. signoff's table words these rows "met on the
schematic", while the cell netlist of each of the 50 decks holds the core as
extracted by Magic (read in `build/signoff/bectil/spec/*/*/cells.spice`),
and the report notes only the other three blocks as simulated from their
SPICE netlists. No figure comes
from the model yet. The worst value over the row's corners or seeds is shown.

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
| model against transistors | at most 0.15 LSB | not built | | model |
| serial load register rows | | not built | | logic, flow |

The drawn core is clean in the kit's KLayout DRC deck and matches its
schematic in signoff's LVS (236 devices) and in the kit's own KLayout LVS
deck (162 devices, since that deck drops the dummy cells whose terminals are
all at VDD). The project's own rule script finds the farthest N+ point 0.9 um
from a substrate tie (LU.b allows 20 um) and no space under the wide-metal
bars. Both planted faults of the two configurations are caught: a starved
cascode bias by the `headroom_cascode` row, and a unit of bit 4 wired to the
bit line of bit 5 by LVS.

The shortest benches were also run outside CI at the four range crossings
that no CI corner holds, and every figure meets its row there
(`doc/crossings.rst`).

Items that are not built or not met are listed in `signoff/pending`, and the
run ends with SIGNOFF OPEN until they are done.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Magic, netgen,
KLayout's Python module in `$PYTHON_EXE`, Python 3 with pip, and `signoff`,
the project's sign-off command. `signoff run` ends with one verdict line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
is on the list in `signoff/pending`.

On a fresh machine, run the main job, the typical-corner figures of the whole
DAC with its core drawn and extracted (it installs the Python packages that
it imports first):

```
make results
```

Run the tests (gm/ID tables, sizing, INL/DNL extraction, the headroom
margins, the flat CDL and the rule measurement):

```
make check
```

`make signoff` runs the whole sign-off of both configurations at every
corner, `make crossings` runs the shortest benches at the range crossings
that no CI corner holds (`doc/crossings.rst`), and `.ci/run` does all of the
above but the crossings, as continuous integration does.

| Path | Contents |
|---|---|
| `circuits/` | the five blocks, the core and the top level |
| `benches/` | ngspice decks, one for each group of figures |
| `bectil/` | gm/ID tables and lookup, sizing, INL/DNL extraction, headroom margins, kit rule measurement |
| `layout/` | the core's layout script, its picture and its flat CDL |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | design review, budgets, crossings, run times and design notes |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
