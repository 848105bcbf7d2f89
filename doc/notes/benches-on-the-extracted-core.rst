Benches on the extracted core
=============================

Two decks failed once the core was drawn and listed with its layout.

Net names after extraction
   The first node-voltage version of the compliance bench read the MSB
   unit's middle node as ``v(xdut.xcore.xarray.m5_0)``. With the core
   extracted, ``signoff sim signoff/bectil.toml compliance`` voided all three
   runs ('RHS ... invalid'). The extracted core is flat, so a net of the
   array becomes ``xarray_m0_0`` inside ``xcore``, and netgen keeps the names
   of unique nets only. The 32 interchangeable units of bit 5 have no named
   middle node, while bit 0's single unit keeps ``xarray_m0_0``. The bench
   now reads bit 0's unit through ``v(xdut.xcore.xarray_m0_0)`` and
   ``v(xdut.xcore.a0)``. On the schematic (``--schematic``, ss_cold) bit 0's
   and bit 5's units gave the same node voltages to six digits, because every
   switch runs at one current density. The deck therefore needs the extracted
   core and errors on the schematic, never giving a figure there.

Blocks missing from the core configuration
   ``signoff run signoff/core.toml`` stopped at its spec row with 'unknown
   subckt ... input_mirror' at every corner. That configuration lists only
   the core, and the fullscale deck took the other blocks from the cell
   list of ``signoff/bectil.toml``. ``circuits/dac6.spice`` now includes the
   four block files itself. A configuration drops the include of every block
   that it lists as a cell, so both configurations run the same deck. The
   next run of ``signoff run signoff/core.toml`` passed at all three
   corners.
