Design review
=============

The plan was reviewed against the specification before design work started.
Each finding below is kept with its failing case, its severity, the fix and
the test or run that covers it. A finding marked *open* has its test or run
on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Gate tunnelling of the source gates on VPB at ff, 70 C and 1.32 V is
       taken out of the replica's 1 uA, so every unit falls by the same share.
       One sg13_lv_pmos (W = 2 um, L = 8 um, VSG = 0.42 V) draws 6 pA at tt
       and 30 pA at ff and 70 C, so 83 gates draw at most 2.5 nA (0.25 %).
     - major
     - A gate-tunnelling line of 0.3 % in the full-scale budget, unit gate
       area kept near 20 um2. The 8-bit version scales its replica with its
       array, and its 11.25 um2 unit (R27) draws less a gate.
     - ``model_fit`` prints the gate current of one unit source
       (``fit_gate_current``), read from a 0 V source in the gate of the
       bench's own probe device, and the model takes it out of the replica
       once for each gate on VPB. The ``full_scale`` row runs at ff_hot.
   * - R2
     - DNL, INL and compliance are binding on the extracted array, but a
       configuration of kind models simulates a cell from its schematic
       unless the cell has a layout key.
     - major
     - The drawn macro dac6 is a ``[[cell]]`` with its layout and
       ``parasitics = "c"`` in ``signoff/bectil.toml``, so every 6-bit deck
       simulates the whole macro extracted flat. The estimated wire loads
       left ``circuits/dac6.spice`` once the blocks and their straps were
       drawn.
     - ``signoff run signoff/bectil.toml``: the report has no note that dac6
       is simulated from its SPICE netlist, and the ``compliance`` deck reads
       ``xcore_xarray_m0_0``, a net that only the extracted macro has.
   * - R3
     - A source of L = 8 to 16 um exceeds the models' range (L 0.13 to 10 um,
       W 0.15 to 10 um a finger).
     - major
     - No device is longer than 10 um. Longer channels are series devices
       (each input mirror leg is eight 10 um segments in series). The gm/ID
       lookup refuses a geometry outside the range.
     - ``tests/test_gmid.py`` asks for L = 12 um and must get an error.
       ``make sizing`` prints gm/ID of the unit (W = 2 um, L = 10 um) at
       50 nA at tt and ss_cold.
   * - R4
     - The worst DNL of 63 codes over 30 seeds is a distribution. With
       sigma_u = 2.5 % a fixed 30-seed run fails DNL 0.5 LSB in about 40 %
       of seed sets, and the INL budget had no line for output-resistance
       bow.
     - minor
     - Ceilings are 90 % points (sigma_u 2.0 % for 0.5 LSB, 1.2 % for
       0.3 LSB), the target stays at 1.0 %, and the INL budget in
       ``doc/budgets.rst`` has a bow line of 0.07 LSB at 1.5 GOhm a unit.
     - ``model`` bench's transistor sweep (rows ``dnl``, ``inl``), and row ``unit_rout``
       of ``signoff/bectil.toml``, which takes the unit output resistance
       that the bow line uses from the ``compliance`` bench at every corner
       and holds it to 1.5 GOhm or more.
   * - R5
     - At ss and 0 C a source at gm/ID 12 needs a VSD of 0.22 to 0.23 V with
       its margin, more than budgeted, which leaves the cascode with no margin
       at 0.6 V output.
     - minor
     - The headroom stack is taken from the gm/ID tables at ss and 0 C for
       the chosen sizes (``make sizing``), and the cascode has its own 30 mV
       margin line.
     - ``compliance`` bench at ss_cold, with the core extracted, writes a
       unit's node voltages at code 63 with IOUT at 0.6 V, and
       ``bectil.headroom`` prints VSD minus VDSsat of the source, cascode and
       switch (``margin_source_mv``, ``margin_cascode_mv``,
       ``margin_switch_mv``). Rows ``headroom_source`` (50 mV) and
       ``headroom_cascode`` (30 mV) hold the first two.
   * - R6
     - The planted-fault runs were missing from the CPU budget. A circuit
       fault on the 30-seed model row would cost about 12 minutes of CPU.
     - major
     - The circuit fault that must move a model figure is aimed at a short
       model row without samples, which signoff reruns at its three corners.
       The faults have their lines in the CPU table.
     - ``scripts/runtimes.py`` prints the run time of every bench, corner
       and seed after each ``signoff run`` in ``.ci/run``, which prints its
       own total. The figures are kept in ``doc/cpu_time.rst``, with the
       faults of every configuration. The model's fault,
       ``mirror_leg_seven_segments``, is aimed at the ``model_full_scale``
       row of the short ``model_fit`` bench, which has no samples.
   * - R7
     - Rows with samples and no corners were read as running 30 seeds at
       every corner.
     - rejected
     - None needed. Rows with samples and no corners run at the typical
       corner alone, which is what the specification asks.
     - The report's worst-case column for ``dnl``, ``inl`` and
       ``model_agreement`` names tt.
   * - C1
     - Full scale was only checked with nominal devices, and its budget had
       no line for mirror mismatch. The NMOS input mirror carries the whole
       reference, and its VT coefficient (3.9 mV um in the kit's mismatch
       model, against 2.2 mV um for the PMOS) could move full scale by
       several percent in a one-sigma part.
     - major
     - A mirror-mismatch line in the full-scale budget. Each NMOS mirror leg
       is eight W = 1.5 um, L = 10 um devices in series (120 um2, gm/ID about
       3.5), so the pair's VT mismatch is 0.18 % of full scale and its whole
       sigma 0.23 % (``doc/budgets.rst``).
     - Row ``full_scale_mismatch`` of ``signoff/bectil.toml`` holds the
       code-63 current of every seed of the ``model`` bench's transistor
       sweep to 3.024 to 3.276 uA.
   * - R8
     - The extracted core is flat with renumbered devices, so the compliance
       bench's device probes (``@n.xdut.xarray.xs5_0...``) void the run and
       the compliance and unit_rout rows fail.
     - major
     - No deck that meets the core probes a device inside it. The compliance
       bench writes a unit's node voltages at code 63 with IOUT at 0.6 V, and
       ``bectil.headroom`` turns them into margins over VDSsat from the gm/ID
       tables. The linearity and power-up decks read bench currents and net
       voltages only. The ``model`` bench takes each seed's bit currents
       from codes 0 and 2^k of its own transistor sweep and the array's output
       resistance from forcing the output at code 63. Its unit-cell
       parameters come from ``model_fit``, on the schematic blocks.
     - ``signoff run signoff/bectil.toml``: compliance, unit_rout,
       headroom_source and headroom_cascode are measured on the extracted
       core, and so is ``model_agreement`` over 30 seeds.
       ``tests/test_headroom.py`` checks the margin arithmetic and bad
       input.
   * - R9
     - The 8-bit version at a 50 nA unit cannot drive 100 kOhm at full
       scale, and judging it against the ideal staircase counts its allowed
       full-scale error.
     - major
     - 12.5 nA unit, replica kept at 1 uA, and a mixed-signal bench judged
       against the line through its own codes 0 and 255.
     - The ``load8`` bench runs the serial load register in Icarus through
       d_cosim with the 8-bit analog blocks as transistors, at every corner.
       Rows ``load8_code_error_tt``, ``load8_code_error`` (0.5 LSB against
       the line through codes 0 and 255), ``load8_full_scale_tt`` and
       ``load8_full_scale`` (3.1875 uA within 4 %), with the 8-bit core and
       bias extracted. The 8-bit transistor linearity of five seeds beside
       the model of each seed is a record of ``make linearity8``
       (``doc/model_records.rst``).
   * - R10
     - The unit output resistance formula left out the cascode's body
       effect, so gm_c rds_c rds_s reads 20 to 27 % low.
     - minor
     - The model uses (gm_c + gmb_c) rds_c rds_s + rds_c + rds_s, in
       parallel with the drain node's leakage (C3).
     - Row ``model_rout`` holds the formula over a forced-voltage sweep of
       the same unit cell to 0.9 to 1.1 at every corner.
       ``tests/test_model.py`` checks the formula against hand values with
       and without gmb.
   * - R11
     - A transient staircase or 64 separate operating points are too slow for
       the linearity and model sweeps.
     - minor
     - The linearity deck is one DC sweep of a code voltage, from which each
       bit is derived in the bench and fed through 1 kOhm.
     - ``doc/cpu_time.rst`` records both decks on seeds 1 to 3 at tt, run
       when the core alone was drawn and extracted, before the macro was
       assembled. They agree within 2.5e-5 LSB, but the sweep is not
       faster (38.6 to 41.8 s a seed against 37.1 to 39.5 s), because Newton
       fails at every code change and ngspice restarts the point with gmin
       stepping (``doc/notes/linearity-sweep-not-faster.rst``). The
       ``model`` bench later moved to a transient staircase, which follows
       each code edge and matches the DC sweep on 30 seeds, and the
       linearity rows read it (CPU time, section The linearity rows on the
       model bench's staircase).
   * - C2
     - No single slip in the cascode bias moves the compliance figure at
       ss_cold above 0.26 LSB, since the 10 um source holds the current with
       its cascode crushed. A fault aimed at the compliance row can't be
       caught there (``doc/notes/compliance-blind-to-bias.rst``).
     - minor
     - Project rows ``headroom_source`` (50 mV) and ``headroom_cascode``
       (30 mV) at ss_cold hold the headroom stack of the design, and the
       planted fault ``vpc_stack_starved`` is aimed at the second.
     - The faults check of ``signoff run signoff/bectil.toml``.
   * - C3
     - At ff_hot the cascode formula gives 381 GOhm against the unit sweep's
       119 GOhm. The drain junction and gate-to-drain tunnelling leak about
       6 pS, more than the channel's 2.6 pS
       (``doc/notes/unit-rout-leakage-hot.rst``).
     - minor
     - ``model_fit`` sweeps a copy of the unit with its source off, and the
       model puts that leakage conductance in parallel with the formula.
     - Row ``model_rout`` at every corner.
   * - R12
     - The full-scale decks, ``model_fit`` and ``load8`` probed devices
       inside the input mirror and the replica for the VPB balance. Once
       those blocks are extracted their devices are renumbered, ngspice voids
       the runs, and every full-scale row fails.
     - major
     - No deck that can meet a drawn block probes a device inside it. The
       balance went from ``fullscale`` and ``load8``, and ``model_fit``
       reads the gate current through a 0 V source in the gate of its own
       probe device.
     - Rows ``full_scale``, ``input_mirror_full_scale``,
       ``cascode_bias_full_scale`` and ``core_full_scale`` with their blocks
       extracted, and no void run in the reports. ``core8_full_scale`` and
       ``cascode_bias8_full_scale`` hold load8's full scale with each 8-bit
       block extracted, and load8 reads the drive lines of ``dac8`` only.
   * - R13
     - The straps between the blocks exist only in the macro's layout, whose
       extraction is flat, so ``v(xdut.xcore.xarray_m0_0)`` of the
       compliance deck voids compliance, unit_rout and both headroom rows.
     - major
     - ``signoff/bectil.toml`` lists dac6 with its layout, and the
       compliance deck reads the flat names ``xcore_xarray_m0_0`` and
       ``xcore_a0``. A compliance run at ss_cold on the compacted macro,
       whose subcells carry the prefix ``dac6_``, read the same names.
     - Rows ``compliance``, ``unit_rout``, ``headroom_source`` and
       ``headroom_cascode`` on the whole macro extracted, and the fault
       ``vpc_stack_starved`` caught there.
   * - R14
     - The circuit faults patch only the netlists of blocks that are now
       drawn, so the fault copy simulated the unpatched layout and the faults
       were lost.
     - major
     - Each block script takes its sizes from its netlist, and each circuit
       fault has a build step that redraws its block and the macro. The
       mirror's fault patch is regenerated after every mirror change, last
       for the four-segment cascode gate sink.
     - The faults check of ``signoff/bectil.toml`` catches
       ``vpc_stack_starved`` and ``mirror_leg_seven_segments`` with the
       blocks drawn, and ``signoff/input_mirror.toml`` catches the second
       on its own full-scale row as well.
   * - R15
     - A dump whose gate sits at VSS passes LVS and the code-0 leakage row,
       since the off switches leak at most 0.19 LSB with DUMP floating.
     - minor
     - The dump's own row holds the DUMP node at code 0 within 5 mV, its own
       budget, at every corner.
     - Row ``dump_voltage`` of ``signoff/dump.toml`` from
       ``leakage.v_dump_mv``, with the dump drawn and the other blocks as
       schematics, at every corner. The ``leakage`` bench of
       ``signoff/bectil.toml`` prints the same node on the whole macro at
       ff_hot.
   * - R16
     - With the reference at zero only the 1 GOhm shunt feeds the mirror, and
       wake-up from that standby was near 5 us. A longer mirror leg adds gate
       charge on IBIAS.
     - minor
     - Standby is the reference at zero beside its shunt. The ``standby``
       bench prints the supply and output currents and the wake-up time,
       with project rows at every corner. The cascode gate sink gives up
       gate area (R23), and the diode and replica sink keep theirs.
     - Rows ``standby_supply``, ``standby_output`` and ``wake_up``. *Open*:
       ``wake_up`` is out of reach after three recorded attempts, at 5.45 to
       6.22 us (``doc/notes/wake-up-attempt-3.rst``).
   * - R17
     - The macro's GDS origin sat inside it while its LEF carried ORIGIN
       64.91 25. The flow's merge put the layout at the instance point, 125
       um2 of Metal1 on the chip's cells and no code route on its pin.
     - blocker
     - ``layout/dac6.py`` moves the assembly so that its lower-left corner is
       the origin, and a prBoundary shape fixes the outline, so the LEF has
       ORIGIN 0 0.
     - ``tests/test_macro_lef.py`` and ``tests/test_macro_layout.py`` read
       the origin. Rows ``testchip_pins`` and ``testchip_overlap`` of
       ``signoff/dac6.toml`` hold the merged test chip at 0, and the planted
       fault ``macro_not_at_origin`` is caught by ``testchip_pins``.
   * - R18
     - No-fill markers on TopMetal1 and TopMetal2 became obstructions over
       the VDD pin, so the chip's power grid stopped with PDN-0006.
     - blocker
     - The markers cover Metal1 to Metal5 only, and each supply rail is a
       Metal5 pin over the macro's whole width.
     - ``tests/test_macro_lef.py`` (no top-metal obstruction) and row
       ``testchip_supply`` (macro supply pins left unconnected, 0).
   * - R19
     - D0 to D5 sat 4.50 to 10.08 um apart, out of bit order, so the placer
       aligned 1 of 8 pins and D2 met no track.
     - major
     - The code lines jog below the core to pins in bit order, centred on
       multiples of 3.36 um from the origin, and the macro is 170 by 41
       CoreSites.
     - ``tests/test_macro_lef.py`` (pitches, order, site grid) and row
       ``testchip_route`` (route violations, 0).
   * - R20
     - The macro had no Liberty and no Verilog view, so OpenROAD warned
       ORD-2011 and synthesis had no black box.
     - major
     - ``make views`` writes the GDS, LEF, schematic, flat CDL, a Verilog
       black box and a Liberty at each of the DAC's corners, with the input
       capacitance of D0 to D5 from the ``pincap`` bench on the extracted
       macro.
     - Row ``testchip_view_warnings`` (0) and ``tests/test_liberty.py``.
       signoff's liberty check cannot run here, since the locked
       ``signoff/bectil.limits.toml`` sets ``models.no_liberty``. *Open* as
       ``dac6_liberty`` in ``signoff/pending``, with the test chip standing
       in.
   * - R21
     - The wake-up reason named only VPB's slew. The waveforms show every
       node settling with the IBIAS node's pole after that slew.
     - major
     - The ``standby`` and ``powerup`` benches print IBIAS's settling time
       beside VPB's and VPC's, and the pending reason names both causes.
     - ``standby.ibias_wake_us`` and ``powerup.ibias_settle_us``, and the
       three attempts' records.
   * - R22
     - The glitch was referred to the current at 5.06 us, which on the
       full-scale edges is still tens of nA from its final value, and the
       slow part from the macro's own output capacitance was missed.
     - minor
     - The ``step`` bench integrates the current that leaves the macro
       against the mean over the last 2 us before the next edge, from the
       edge to 60 ns after it (the switching glitch) and from 60 ns to 5 us
       (the slow part), on the 31 to 32, 0 to 63 and 63 to 0 edges.
     - ``step.glitch_31_32_fc``, ``glitch_0_63_fc``, ``glitch_63_0_fc`` and
       their ``slow_*`` figures at every corner, stated in the datasheet.
   * - R23
     - Narrower mirror segments put every leg's VDSsat above VPC at ss_cold,
       let ``vpc_stack_starved`` escape and raise IBIAS to 0.89 V.
     - major
     - The diode and the replica sink keep 1.5 um segments. Only the cascode
       gate sink is shortened, to four 0.39 um segments that carry its old
       current at ss_cold, and the mirror fault's patch is regenerated.
     - Both circuit faults caught, and ``standby.v_ibias_mv`` at ss_cold.
   * - R24
     - A boost on VPB keyed to VPB's level stays on through standby, where
       every nA taken from VPB appears 3.15 times at IOUT.
     - major
     - Only boosts keyed on the reference's return were tried. Built from
       sg13_lv_nmos they leak more than standby allows at ff_hot, so none
       is kept (``doc/notes/wake-up-boost-leakage.rst``).
     - Rows ``standby_supply`` and ``standby_output``, with the boost's
       standby current in the attempts' records.
   * - R25
     - A Liberty named for the kit's standard-cell corners (125 C, 25 C,
       -40 C) claims temperatures at which the DAC is not specified or
       simulated.
     - major
     - The Liberty files are characterised at the DAC's own three corners,
       and the datasheet says which file goes beside which standard-cell
       corner.
     - Row ``testchip_view_warnings``, and the pending ``dac6_liberty`` row
       for signoff's liberty check.
   * - R26
     - The flow buffers every port net unless told otherwise, so IBIAS and
       IOUT would each get a digital buffer in series while every other test
       chip figure reads 0.
     - major
     - The test chip marks IBIAS and IOUT dont-touch before placement and
       counts the standard cells on those nets.
     - Row ``testchip_analog_cells`` (0).
   * - R27
     - The 8-bit unit with the 6-bit unit's 20 um2 source put 335 such gates
       on VPB, and its 0.5 LSB band is a quarter of the 6-bit one, so VPB
       settled in 7.4 to 7.7 us after power-up and the output in 7.9 to
       8.4 us (``doc/notes/powerup8-unit-gate-area.rst``).
     - major
     - The 8-bit unit source is 1.5 um x 7.5 um at the same W/L, in the
       array and in the replica. Its sigma_u rises from 1.30 % to 1.72 %,
       which ``make model-records`` shows as the 8-bit DNL yield.
     - Row ``dac8_powerup`` at every corner, and ``powerup8`` at the four
       crossings in ``make crossings``.
   * - R28
     - The 8-bit analog blocks sit in ``circuits/dac8_analog.spice``, below
       the top level ``dac8.spice``. A command bench that copied only the top
       level kept the nested include of ``core8.spice``, and so simulated the
       schematic core beside the extracted one.
     - major
     - ``bectil.decks.top_level`` copies every level that includes blocks of
       its own into the run folder, without the includes of the blocks that
       the cell netlist supplies. Deck benches get the same from signoff.
     - ``tests/test_model.py`` (a nested level is filtered), and the
       ``load8`` runs of ``signoff/core8.toml`` and
       ``signoff/cascode_bias8.toml``, which name only the drawn block as
       extracted.
   * - R29
     - Point-symmetric segments cancel a linear gradient, but a bowl still
       sets the outer column pairs high and the inner ones low, and in
       column order its error adds up along the code.
     - minor
     - Each of the 15 segments takes half a column pair, point-symmetric,
       the binary bits and the inner dummy take the half pair nearest the
       grid's mean bowl (column pair 3), and the segments turn on in the
       column-pair order 4, 1, 6, 2, 6, 0, 5, 7, 0, 7, 2, 5, 1, 4, 3, which
       alternates the sign of their bowl errors.
     - ``layout/core8.py`` prints the code error of a 1 % bowl and of a 1 %
       gradient at each segment edge, for the turn-on order and for the
       plain column order (in run G, the ``.ci/run`` of commit b2e3e84, 0.0259
       LSB against 0.1839 LSB
       for the bowl, 0.0006 LSB for the gradient in both), and
       ``tests/test_core8_layout.py`` checks the symmetry and unit counts
       in the GDS. The planted fault ``bit3_unit_on_bit2`` of
       ``signoff/core8.toml`` draws one unit onto the wrong run, and
       core8's LVS catches it.
   * - R30
     - The datasheet printed a setup slack without its path, and the slack
       it quoted was RSTN recovery, not SDI setup. The SDC stated no input
       transition or output load, and the die was a fixed 140 um square.
     - minor
     - ``flow/constraint.sdc`` sets every port window of the datasheet's
       timing table, the input edges and the load of the enables, and the
       die follows from a 50 % core utilization. ``flow/run.sh`` names the
       worst setup and hold paths and times each port check.
     - Rows ``flow_setup``, ``flow_hold``, ``flow_route`` and
       ``flow_gate_bench``, the last running the logic bench on the routed
       netlist with the kit's cell models (no delays, since Icarus does not
       read the SDF, ``doc/notes/gate-level-sdf-not-read.rst``).
   * - R31
     - With the 1.5 um by 7.5 um unit, a segment edge of the 5+3 core turns
       off 31 binary units as 32 segment units turn on, so its sigma is
       0.137 LSB and 0.5 LSB is 3.7 sigma. The model's DNL yield at 0.5 LSB
       was 99.81 to 99.92 % over generator seeds 1 to 6, and the record
       quoted the best. The unit cannot grow without losing power-up.
     - major
     - 4 binary bits and 15 segments of 16 units on the same unit, so an
       edge's sigma is sqrt(31) sigma_u, 0.096 LSB.
     - The model's yield record (``make model-records``,
       ``doc/model_records.rst``) at generator seeds 1 to 5 with and
       without the drawn bowl, and the rows ``dac8_dnl`` and ``dac8_inl``.
   * - R32
     - The 8-bit DNL and INL were held by no row, and five seeds run by
       hand were the only evidence.
     - major
     - The ``model8`` bench builds the model of each of 10 seeds from its
       transistor currents on the drawn 8-bit blocks extracted.
     - Rows ``dac8_dnl`` (0.5 LSB) and ``dac8_inl`` (0.75 LSB), and
       linearity8's per-code INL against model8's on five seeds
       (``doc/model_records.rst``).
   * - R33
     - The Liberty 'tool:' row on the pending list is not a fault of the
       tool, because a configuration of kind models can judge the macro's
       Liberty.
     - major
     - ``signoff/views.toml`` judges both macros' Liberty, and the row leaves
       the pending list.
     - *Open*, built with the 8-bit macro. The row ``dac6_liberty`` stays on
       ``signoff/pending`` until then.
   * - R34
     - The 8-bit headroom was looked up for a 2 um by 10 um source, while
       core8 draws 1.5 um by 7.5 um.
     - minor
     - ``bectil/headroom.py`` reads each version's unit source, cascode and
       switch finger from its netlists.
     - ``tests/test_headroom.py`` with the 8-bit netlist's unit, and the
       ``dac8_compliance`` and ``dac8_headroom`` rows.
   * - R35
     - ``cascode_bias8.spice`` listed none of the 40 dummy cells that its
       layout draws, and LVS matched only because Netgen drops devices with
       every terminal on VDD.
     - minor
     - The netlist lists the dummy cells, and the layout script checks them
       before drawing.
     - LVS of ``signoff/cascode_bias8.toml`` and ``make kit-lvs`` with the
       dummies in the netlist.
   * - R36
     - The macro with D0 to D7 and the co-simulation top with the serial
       pins would both be called ``dac8``.
     - major
     - ``circuits/dac8.spice`` is the join of the 8-bit leaves with the code
       on D0 to D7, and the co-simulation top is ``dac8_serial`` in
       ``circuits/dac8_serial.spice``.
     - Every 8-bit row runs on ``circuits/dac8.spice``. *Open* for the LVS of
       ``signoff/dac8.toml``, built with the 8-bit macro, whose absence
       stands on ``signoff/pending``.
   * - R37
     - With the decoder inside the macro, code 16k turns on segments 1 to k
       together, so no pin code gives one segment alone.
     - major
     - Segment k is I(16k) - I(16(k - 1)), from operating points at each
       code 16k, and the unit output resistance comes from code 255 with
       the output forced.
     - linearity8's per-code INL against model8's on the same five seeds
       (``doc/model_records.rst``).
   * - R38
     - Every code change of the DC sweep falls back to gmin stepping, so the
       planned CPU of the linearity runs was about twice too low.
     - major
     - The 6-bit linearity rows read the model bench's own transient
       staircase, the DC sweep runs as ``make linearity``, and model8 runs
       10 seeds of 21 operating points.
     - ``doc/cpu_time.rst`` from the CI run, within the 30-minute aim.
   * - R39
     - Code inputs at mid-rail draw the drivers' crowbar current, above a
       100 uA row, and VPB recovers from a shorted IBIAS in about 13 us,
       above a 10 us row.
     - major
     - Supply current and recovery under each abnormal condition are
       datasheet records, and the row is that 50 us after a condition ends
       the output is within 0.5 LSB of its value before.
     - *Open*, built with the abnormal-condition benches.
   * - R40
     - The model bench's ``dnl_max_lsb`` came from its transistor sweep,
       while model8's comes from the model.
     - minor
     - The model bench prints its sweep's figures as ``sweep_dnl_max_lsb``,
       ``sweep_inl_max_lsb`` and ``sweep_ifs_ua``, which the locked rows
       ``dnl``, ``dnl_stretch``, ``inl`` and ``full_scale_mismatch`` read.
     - The lock check of ``signoff run`` in CI.
   * - R41
     - The datasheet gave the reference's headroom for every temperature,
       2 uA for every corner, and no RSTN rule after power-up.
     - minor
     - The Ports tables and Reference range state each.
     - None, text only.
