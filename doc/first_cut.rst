.. ----------------------------------------------------------------------
.. first_cut.rst  hand calculation of the first bitcell sizes
.. ----------------------------------------------------------------------

=========================
Bitcell first-cut sizes
=========================

1. Basis
========

The first sizes of tcim_bitcell in the committed sizes file were chosen by
the short calculation below and then checked by the cell benches. The
equations step of the sizing tool replaces this calculation.

The square-law parameters were read at tt and 27 C from two ngspice operating
points of each kit device, at a gate drive of 0.8 V and 1.2 V with 1.2 V across
the channel. They are listed in the table below.

=====================  ===========  ===========
Device                 Vt (V)       beta (uA/V2)
=====================  ===========  ===========
sg13_lv_nmos 0.30/0.13 0.398        363
sg13_lv_pmos 0.45/0.13 0.376        281
=====================  ===========  ===========

2. Latch
========

Reads never reach Q or QB through the access devices, so the pull-down ratio
of a 6T read is not needed, and PD and PG use the same 0.30/0.13 um device.
The latch inverters then have beta_n / beta_p = 1.29 and a switching
threshold of 0.60 V. The square-law butterfly of this pair gives a hold
margin of 494 mV, against the 220 mV limit and the 484 mV that the hold bench
found on the extracted cell at tt in the tcim_cell_full run.

PU was first drawn at 0.30 um. The read-disturb bench showed the storage node
with weight +1 pulled down by the RP channel when LP falls, and the pull-up
restores it, so PU was widened to 0.45 um. In runs of the disturb bench on
the schematic at ss and 125 C with 200 ps edges, made while sizing, this cut
the disturb from 67 mV to 49 mV. The cost was a lower write trip, still
267 mV at sf_cold after extraction in the tcim_cell_full run.

3. Write access
===============

The write trip needs PG to pull Q below the switching threshold of the other
inverter against PU. With PG in its linear region at the trip, the square-law
balance predicts a trip of about 75 mV, well below the 340 mV that the write
bench gave at tt on the extracted cell in the tcim_cell_full run. The square law overstates the
linear current of the short NMOS, so this estimate only bounds the trip
from below, and the sizes were set by the bench.

4. Read port
============

RP, RN and RS were set to 0.50/0.13 um, within the 0.53 um that the cell row
holds above them. Their sizing for the current of a stack 4 sigma weak
belongs to the row-encoder work and is not done here. A longer channel can
be drawn without a taller row.

5. Read-disturb edge
====================

A storage node couples through the gate of RP or RN to LP and LN. In the
disturb bench at tt on the extracted cell, run by hand with the ramp changed,
the storage node moved by 83 mV with 50 ps edges and by 33 mV with 200 ps.
The row encoder must therefore drive LP and LN with edges of 200 ps or
slower, and the disturb bench uses that ramp.
