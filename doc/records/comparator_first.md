<!-- ---------------------------------------------------------------------
     comparator_first.md  record of the first comparators
     --------------------------------------------------------------------- -->

# Record: StrongARMs with ratioed output latches

The first comparators were StrongARMs with a 2.0 um input pair (0.21 um
and 0.20 um long), small tails (0.40 um and 1.00 um), and an output latch
of weak cross-coupled inverters set through an inverter on each D node.
After extraction, in the sign-off run of commit 88999f4 at the five corners
of the short form, the slower comparator decided in 798 to 1224 ps at 10 mV
of overdrive, against 350 ps, and drew 3.35 to 4.19 fC from its threshold,
against 0.88 fC. The VL comparator's systematic offset was -18.75 to
-27.75 mV, against 12 mV. A fall of QL completed through the weak side of
its latch, which set the decision time at ss_cold (K-7 of the design
review).
