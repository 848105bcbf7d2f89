8-bit step bench, figure names read as numbers
==============================================

The first run of ``benches/step8.sp`` with one loop for both measured edges
printed ``settle_127_us`` and ``glitch_143_fc`` instead of
``settle_127_128_us`` and ``glitch_143_144_fc``, so both settling rows read
as not measured. The loop set the edge's name with ``set name = 127_128``,
and ngspice took the unquoted value, which starts with a digit, as the
number 127.

The names are now quoted (``set name = "127_128"``), and the rows read the
figures that the bench prints.
