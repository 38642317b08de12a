Core area estimate
==================

The core (preamplifier, shaper and injector) must fit in 5000 um2, so that a
100 um pixel keeps room for the comparator, the trim DAC and the counter. The
shaper's baseline divider behind ``ref_shp`` sits in the bias block, which a
column of channels shares, so the core holds no resistor bars.

The figures below are printed by ``python3 scripts/core_area.py`` from the
schematic netlists of the landed circuits. They are device footprints only.
Routing is not included, and every MIM capacitor is counted beside the devices,
although ``cap_mim_m3_1`` can be placed over MOS devices in the drawn core.

.. list-table::
   :header-rows: 1

   * - device
     - footprint
     - reason
   * - MOSFET
     - (W + 0.8 um) x (L + 1.2 um), once for each unit of ``m``
     - a contacted diffusion of about 0.6 um at each end of the channel and
       0.4 um of poly end cap and spacing on each side of the width
   * - ``cap_mim_m3_1``
     - (w + 1.0 um) x (l + 1.0 um)
     - 0.5 um of enclosure and spacing around the top plate

.. list-table::
   :header-rows: 1

   * - block
     - MOS (um2)
     - MIM (um2)
   * - preamp
     - 727
     - 673
   * - shaper
     - 570
     - 336
   * - injector
     - 14
     - 7
   * - total
     - 1312
     - 1016

The core comes to about 2330 um2 of devices and capacitors (at 4a95c74). The
pole-zero network tried for the shaper's undershoot (design notes) added about
130 um2 of reset segments and 1320 um2 of MIM, which would still leave the core
near 3700 um2.

The first drawn core measured 18,333 um2 (CI run at d27e846): every device had its
own guard ring, and the routing ran in channels between its rows. The second
drawing (``layout/core.py``, ``make layout``) puts each well's devices on one
tap, lays the hold capacitors over the bias rows and packs each channel's lines;
it measured 8,302 um2 at 81b6046. The repairs of the wake-up (design notes, second
drawing of the core) put the devices on switching nets in rows of their own and
the timers' ramp capacitors in a row over nothing, and the core measures
12,227 um2 at 4a95c74, more than twice the goal. The design notes give the three
recorded attempts and why the goal is out of reach in this style. The goal is
open in ``signoff/pending``.
