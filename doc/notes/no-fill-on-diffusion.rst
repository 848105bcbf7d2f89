No-fill markers on diffusion and poly broke the core's extraction
=================================================================

The first cut of the no-fill markers covered the core's array on every layer
that the kit's filler fills, Activ and GatPoly among them (datatype 23 of
each layer). ``signoff run signoff/core.toml`` then failed LVS with 224 PMOS
in the layout against 150 in the schematic, every gate of VPB and VPC
unmatched, and full scale near 0.4 nA at ss_cold. Magic's GDS input rules for
the kit do not name datatype 23 of Activ or GatPoly, and where the markers
entered the extraction was not traced.

The markers then covered the metal layers only (Metal1 to Metal5, TopMetal1
and TopMetal2), through ``FILL_LAYERS`` in ``layout/draw.py``, and the core's
LVS passed again at the next run. They have since left TopMetal1 and
TopMetal2 too, because Magic turns them into obstructions there and the macro
draws neither layer, which blocked a chip's power grid over the macro. The
chip's diffusion and poly fill must be kept off the matched areas by the
chip's own fill settings.
