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
       array.
     - ``fullscale`` bench prints the VPB balance (``vpb_sink_na``,
       ``vpb_replica_na``, ``vpb_gate_na``) at every corner, and the
       ``full_scale`` row runs at ff_hot.
   * - R2
     - DNL, INL and compliance are binding on the extracted array, but a
       configuration of kind models simulates a cell from its schematic
       unless the cell has a layout key.
     - major
     - The drawn core becomes a ``[[cell]]`` with its layout and
       ``parasitics = "c"`` in ``signoff/bectil.toml``, and the estimated
       wire loads inside the core are removed when it lands.
     - *open*: the core is not drawn yet. Until then the report notes that
       every block is simulated from its SPICE netlist.
   * - R3
     - A source of L = 8 to 16 um exceeds the models' range (L 0.13 to 10 um,
       W 0.15 to 10 um a finger).
     - major
     - No device is longer than 10 um. Longer channels are series devices
       (the input mirror uses four 10 um segments a leg). The gm/ID lookup
       refuses a geometry outside the range.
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
       0.3 LSB), the target stays at 1.0 %, and the INL budget has a bow line
       of 0.07 LSB.
     - ``linearity`` bench (rows ``dnl``, ``inl``), and row ``unit_rout``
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
     - ``compliance`` bench at ss_cold prints VSD minus VDSsat of the MSB's
       source, cascode and switch at code 63 with IOUT at 0.6 V
       (``margin_source_mv``, ``margin_cascode_mv``, ``margin_switch_mv``).
   * - R6
     - The planted-fault runs were missing from the CPU budget. A circuit
       fault on the 30-seed model row would cost about 12 minutes of CPU.
     - major
     - The circuit fault that must move a model figure is aimed at a short
       model row without samples, at one corner. Each fault has its own line
       in the CPU table.
     - ``scripts/runtimes.py`` prints the run time of every bench and corner
       after ``signoff run``, and ``.ci/run`` prints its own total. The
       figures are kept in ``doc/cpu_time.rst``. The faults are not built
       yet and are on the pending list.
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
       is four W = 2 um, L = 10 um devices in series (80 um2, gm/ID about 8),
       so the pair's sigma is about 0.5 %.
     - Row ``full_scale_mismatch`` of ``signoff/bectil.toml`` holds the
       code-63 current of every seed of the linearity run to 3.024 to
       3.276 uA.
