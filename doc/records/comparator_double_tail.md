<!-- ---------------------------------------------------------------------
     comparator_double_tail.md  record of the double-tail pair
     --------------------------------------------------------------------- -->

# Record: double-tail comparators

A double-tail pair (the double_tail design of `alrit comparators`, sizes in
sizes/comparators.toml): a clocked input stage that integrates on F1 and F2,
and a second stage whose outputs are let go by release devices on F1 and
F2, with a NOR latch behind the NMOS comparator and a NAND latch behind the
PMOS one. On the schematic it was the fastest design, 222 to 378 ps at
10 mV of overdrive over the five corners and 378 ps at ss_cold, but it drew
5.54 to 7.13 fC from its threshold, and 7 of its 32 sample runs at tt failed
because the offset lay beyond the 60 mV span of the benches' search and
ramp. Its second stage sees the mismatch of its own latch at the small gain
of a short integration. It was not drawn.
