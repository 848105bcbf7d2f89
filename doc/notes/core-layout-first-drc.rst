Core layout, first DRC runs
===========================

The first cuts of ``layout/core.py`` failed the kit's DRC deck in
``signoff run signoff/core.toml --only drc,lvs,pex`` on two rules.

pSD.i, 300 hits
   The unit's pSD reached only 0.18 um past the gates across their width,
   the margin that P+ Activ needs. A PMOS gate needs 0.30 um of pSD on every
   side, so the unit's pSD was widened to 0.30 um on each side of the
   diffusion.

M1.c1, 69 hits
   The Metal1 columns of the dump switches' sources and drains ended 0.03 um
   past their last contact. They were extended to the 0.05 um endcap.

Both runs used scratch builds of the script. After the fixes the drc, lvs and
pex checks of that command pass, with 236 devices and 12 ports matched.
