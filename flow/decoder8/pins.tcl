# decoder8 pin order

# Segment lines on the top edge, left to right in the order of core8's
# segment strips
set segment_order {T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14}

# Code inputs on the bottom edge in bit order
set_io_pin_constraint -pin_names {D4 D5 D6 D7} -region bottom:* -group -order
set_io_pin_constraint -pin_names $segment_order -region top:* -group -order
