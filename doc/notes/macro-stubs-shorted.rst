Macro straps shorted at a shared block edge
===========================================

At the first LVS of the macro (``signoff run signoff/dac6.toml --only
drc,lvs``) VPB and VPC were one net and DUMP was joined to VDD, while DRC
passed. Each pin was lifted to Metal5 and run across to its net's trunk at
the pin's own height. The input mirror has VPB and VPC side by side on its
top edge, and the dump has VDD and DUMP at nearly the same height on
opposite edges, so one net's Metal5 stub ran over the other's via stack.

A pin that shares a block edge with another net's pin now rises on Metal4
before it turns onto Metal5 (the ``rise`` of each landing in
``layout/dac6.py``): 1.5 um and 3.0 um for the mirror's VPB and VPC, 2.0 um
up for the dump's VDD and 1.5 um down for its VSS. LVS matched at the next
run.
