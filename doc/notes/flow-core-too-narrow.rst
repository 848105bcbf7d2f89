Serial load register flow stopped in the power grid
===================================================

The first run of ``flow/run.sh`` through the kit's stock OpenROAD flow
stopped in the power grid step with PDN-0185. The floorplan was sized from
the cell area alone (22 registers and their logic), and the core was then too
narrow for the platform's TopMetal straps, whose pitch the stock grid fixes.
That first run was a scratch run and is not kept.

The fix is a fixed floorplan in ``flow/config.mk``: a 140 um square die with
a 100 um square core. In the flow bench of the CI run of commit a018bba the
synthesised cells take 1,722 um2 and the final design 2,092 um2, 22 % of the
core (``synth_stat.txt`` and ``6_report.log`` in its run folder), and the
rest is filler. With it the flow routes with no violation and closes timing at both
Liberty corners (``signoff sim signoff/bectil.toml flow --corner tt``).

The floorplan is now sized from the synthesised cells with a core
utilization of 50 % and the platform's own core margin of 17.5 um, which
holds the TopMetal ring. In the flow bench at dc2d638 the die is 93.7 um
square, the cells take 1,981 um2 or 60 % of the core, and the flow routes
with no violation at both Liberty corners.

The register without the decoder
--------------------------------

Once the decoder moved into the macro, the flow took ``rtl/serial_load.sv``
alone, and PDN-0185 came back (``Insufficient width (52.92 um) to add straps
on layer TopMetal2``). The register synthesises to 1,640 um2 of cells, so a
utilization of 50 % gave a core 52.92 um wide, while the stock grid's
TopMetal2 straps need 53.6 um (a 13.6 um offset and 40 um of straps).

The utilization is now 45 %. In the flow bench of run G, the ``.ci/run`` of
commit b2e3e84, the die is 95.4 um square, the flow routes with no
violation, the worst setup slack at the slow corner is 7.85 ns, the worst
hold slack at the fast corner 0.186 ns, and the logic bench on the routed
netlist finds no mismatch.
