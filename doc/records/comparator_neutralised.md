<!-- ---------------------------------------------------------------------
     comparator_neutralised.md  record of StrongARMs with neutralised inputs
     --------------------------------------------------------------------- -->

# Record: StrongARMs with neutralised inputs

StrongARMs whose two inputs each carry a device of the pair's kind with its
drain and source on a clock that turns its channel off as the tail turns the
input device's on (the neutralised design of `alrit comparators`, sizes in
sizes/comparators.toml). It was drawn and extracted by the generator in the
working tree of the comparator repair, with DRC, LVS and extraction passing,
and run at tt, ss_cold and ff_hot with `alrit crossing`. The slower
comparator decided in 673 to 1170 ps at 10 mV of overdrive, 1170 ps at
ss_cold. It drew 0.86, 0.74 and 1.06 fC from its threshold, the only design
near the 0.88 fC row. Its energy was 110 to 133 fJ per comparator. In the
column bench at ss_cold the neutraliser on RBL, which conducts until SAE,
loaded RBL while it developed: the 0 read stood at 1.048 V at half SAE
against VH at 0.999 V, so the margin fell to -48.5 mV.
