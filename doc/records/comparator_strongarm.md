<!-- ---------------------------------------------------------------------
     comparator_strongarm.md  record of StrongARMs sized for speed
     --------------------------------------------------------------------- -->

# Record: StrongARMs sized for speed

StrongARMs with a 4.0 um NMOS and a 6.0 um PMOS input pair, 2.0 um and
4.0 um tails and NAND and NOR latches set straight from the D nodes (the
strongarm design of `alrit comparators`, sizes in sizes/comparators.toml).
On the schematic the slower comparator decided in 295 to 493 ps at 10 mV of
overdrive over the five corners, and in 493 ps at ss_cold, and drew 5.55 to
7.25 fC from its threshold. Over 16 samples at tt the VH comparator's mean
and three sigma lay at -48.4 to 40.0 mV, against 36 mV. It was not drawn:
the chosen design, with the same latches and smaller pairs, grew its
decision by a factor of 1.7 to 2 after extraction, so this one would not
reach 350 ps once drawn, and its kickback and offset miss their rows on the
schematic already.
