Crossings
=========

Each block's shortest benches are run outside CI by ``make crossings``
(``crossings/channel.toml``, which adds corners to the configuration of CI). Each
table gives the worst figure of each bench over its ``at`` cases. The slow and
cold crossing is CI's own ss_cold corner. The first two tables are of the first and
second drawings of the core, the third of the third drawing, the fourth of the
fourth, and the last of the fifth, which the project holds now. The runs before the fourth drawing set every
corner's supply to 1.8 V through the benches' own parameter lines (design notes,
benches ran every corner at 1.8 V), so the supplies in their headings were not
applied.

On the schematic
----------------

The first run was on the schematic of the circuits at commit f957c2b, with the
estimated wire loads on the core.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold (ss, 1.7 V, 0 C, res and cap high)
     - ff_hot_low (ff, 1.7 V, 70 C, res and cap low)
     - ss_cold_rc_low (ss, 1.7 V, 0 C, res and cap low)
     - ff_hot_rc_high (ff, 1.9 V, 70 C, res and cap high)
   * - start-up, us (limit 1)
     - 0.38
     - 0.27
     - 0.31
     - 0.32
   * - peaking, ns (limit 70 to 130)
     - 113.2
     - 90.0
     - 92.2
     - 101.0
   * - undershoot, % (limit 5)
     - 43.0, missed
     - 42.6, missed
     - 56.5, missed
     - 38.0, missed
   * - overshoot, % (limit 2)
     - 1.7
     - 11.2, missed
     - 11.0, missed
     - 4.5, missed
   * - preamplifier phase margin, deg (limit 60)
     - 79.2
     - 82.8
     - 80.2
     - 82.0
   * - shaper phase margin, deg (limit 60)
     - 88.9
     - 85.4
     - 83.9
     - 91.3
   * - wake-up, us (limit 4)
     - 3.12
     - 2.98
     - 2.98
     - 3.95
   * - hits before the charge (limit 0)
     - 0
     - 0
     - 0
     - 0
   * - post-wake gain error, % (limit 3)
     - 1.39
     - 2.03
     - 4.90, missed
     - 0.33
   * - sleep current, nA (limit 200, judged at ff_hot)
     - 0.27
     - 20.4
     - 0.27
     - 28.7

The undershoot and overshoot fail at every corner, as in CI (design notes,
pole-zero network). In the run at commit 097430c the wake-up at ss_cold_rc_low
found no hit, because the shaper's filter timer cut the load-gate bypass while
the load line was still slewing from its park. The timer now starts from the
load line, and that crossing wakes in 2.98 us, but with 1 nA its first pulse is
still 4.9% below the settled gain, which stays open in ``signoff/pending``
(crossing-wake). At ff_hot_rc_high the wake-up keeps 47 ns of margin, because
``ready`` comes from a timer whose ramp follows the resistor and capacitor
corners together.

On the drawn core
-----------------

The second run was on the extracted core of the second drawing, with the circuits
and layout of commit 4a95c74, and the bias block and comparator on the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - start-up, us (limit 1)
     - 0.38
     - 0.27
     - 0.31
     - 0.32
   * - peaking, ns (limit 70 to 130)
     - 118.6
     - 93.6
     - 98.6
     - 101.2
   * - undershoot, % (limit 5)
     - 36.5, missed
     - 33.0, missed
     - 45.0, missed
     - 31.0, missed
   * - overshoot, % (limit 2)
     - 3.2, missed
     - 10.2, missed
     - 12.6, missed
     - 4.4, missed
   * - preamplifier phase margin, deg (limit 60)
     - 81.6
     - 85.8
     - 83.7
     - 84.1
   * - shaper phase margin, deg (limit 60)
     - 89.2
     - 84.8
     - 85.6
     - 93.1
   * - wake-up, us (limit 4)
     - 3.98
     - 3.23
     - 5.74, missed
     - 4.63, missed
   * - hits before the charge (limit 0)
     - 0
     - 0
     - 0
     - 0
   * - post-wake gain error, % (limit 3)
     - 1.49
     - 2.83
     - 6.63, missed
     - 5.67, missed
   * - sleep current, nA (limit 200, judged at ff_hot)
     - 0.28
     - 20.4
     - 0.28
     - 28.7

The wake-up misses at both crossings of passives against transistors. A scratch
deck of the wake-up at ss_cold_rc_low with 1 nA shows ``pre`` 0.7 V under its
level after the release and climbing back for about 3.5 us, which the shaper's
baseline follows; the release ramp, on the low capacitor corner, runs ahead of
the slow cold transistors. At ff_hot_rc_high the ramps are slow against fast
transistors and the wake-up takes 4.63 us. This is open in ``signoff/pending``
(crossing-wake).


On the third drawing
--------------------

The third run was on the extracted core of the third drawing, with the circuits
and layout of 1a68aca and the bias block and comparator on the schematic (``make
crossings`` at commit 5a3d44f's benches). ss_hot_rc_high is ss at 1.7 V and 70 C
with resistors and capacitors high; CI's ss_hot has them low. The wake-up over
mismatch is the ``wake_up_samples`` row, six samples with 1 nA, whose threshold is
set from each sample's own woken baseline and gain.

.. list-table::
   :header-rows: 1

   * - figure
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ss_hot_rc_high
   * - start-up, us (limit 1)
     - 0.27
     - 0.31
     - 0.32
     - 0.35
   * - peaking, ns (limit 70 to 130)
     - 101.4
     - 94.0
     - 126.0
     - 132.4, missed
   * - ENC from the woken state, e (limit 250)
     - 176.7
     - 175.8
     - 195.9
     - 260.7, missed
   * - undershoot, % (limit 5)
     - 2.25
     - 2.77
     - 0.30
     - 0.21
   * - overshoot, % (limit 2)
     - 0.73
     - 0.67
     - 0.001
     - 0
   * - preamplifier phase margin, deg (limit 60)
     - 84.7
     - 82.5
     - 82.8
     - 82.7
   * - shaper phase margin, deg (limit 60)
     - 102.3
     - 108.3
     - 108.5
     - 121.0
   * - wake-up, us (limit 4)
     - 2.47
     - 3.02
     - 3.95
     - 5.51, missed
   * - hits before the charge (limit 0)
     - 0
     - 0
     - 0
     - 0
   * - post-wake gain error, % (limit 3)
     - 2.40
     - 1.41
     - 1.21
     - 1.24
   * - baseline from 4 us to 1 ms, mV (limit 3)
     - 22.3, missed
     - 4.66, missed
     - 2.96
     - 33.6, missed
   * - sleep current, nA (limit 200, judged at ff_hot)
     - 23.2
     - 0.29
     - 31.4
     - 0.91
   * - wake-up over six mismatch samples, us (limit 4)
     - two samples never count, missed
     - two samples never count, missed
     - 3.37 to 5.35, five of six over 4 us, missed
     - two samples never count, missed

At ss_hot_rc_high the shaper's DC loop closes at a baseline near 0.6 V, but it is
slow there: the peaking time, the wake-up and the ENC miss (design notes, slow
devices at 70 C). At every crossing two of six mismatch samples wake with the
shaper's baseline near ground and never count, except at ff_hot_rc_high, where
every sample counts but five of six take longer than 4 us. The held trim gate's
leakage moves the baseline over a 1 ms exposure at three of the four crossings.

On the fourth drawing
---------------------

The fourth run was on the extracted core of the fourth drawing, with the circuits
and layout of 8c49501 and the bias block and comparator on the schematic (the
commands of ``make crossings``, run six at a time). The supplies are those of the
corners' names.

.. list-table::
   :header-rows: 1

   * - figure
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ss_hot_rc_high
   * - start-up, us (limit 1)
     - 0.27
     - 0.31
     - 0.32
     - 0.35
   * - peaking, ns (limit 70 to 130)
     - 97.6
     - 85.4
     - 119.6
     - 109.2
   * - ENC from the woken state, e (limit 250)
     - 186.7
     - 155.5
     - 199.0
     - 202.7
   * - undershoot, % (limit 5)
     - 1.10
     - 4.60
     - 0.71
     - 0.86
   * - overshoot, % (limit 2)
     - 0
     - 0
     - 0
     - 0
   * - preamplifier phase margin, deg (limit 60)
     - 90.1
     - 88.6
     - 88.0
     - 87.9
   * - shaper phase margin, deg (limit 60)
     - 79.9
     - 72.4
     - 80.3
     - 75.5
   * - wake-up, us (limit 4)
     - 2.35
     - 1.97 with a threshold from each wake-up's own baseline; not met with one
       ``vth`` (below)
     - 3.95
     - 3.77
   * - hits before the charge (limit 0)
     - 0
     - 0 at the bench's thresholds; one with 1 nA at one ``vth`` (below)
     - 0
     - 0
   * - post-wake gain error, % (limit 3)
     - 1.70
     - 5.56, missed
     - 0.19
     - 0.09
   * - baseline from 4 us to 1 ms, mV (limit 3)
     - 4.45, missed
     - 8.72, missed
     - 2.35
     - 0.48
   * - sleep current, nA (limit 200, judged at ff_hot)
     - 20.5
     - 0.30
     - 28.7
     - 0.93
   * - wake-up over six mismatch samples, us (limit 4)
     - 1.97 to 2.96
     - 1.99 to 3.23
     - 2.96 to 5.37, two over 4, missed
     - 2.94 to 5.00, two over 4, missed

At ss_hot_rc_high, where the third drawing was slow, every row is met on the
nominal draw. The baseline still settles after 4 us at ff_hot_low and
ss_cold_rc_low, whose cause is not analysed yet, and at ss_cold_rc_low the first pulse after a wake-up is 5.6% over the settled gain.
Two of six mismatch samples take more than 4 us to wake at the two hot crossings
with passives high.

At ss_cold_rc_low the baseline after a wake-up depends on the sleep before it.
After a long sleep the shaper samples its reference from ``in`` while ``in`` is
still settling above its level; after a 2 us sleep from the awake state ``in`` has
no distance left to settle, so the sample lands on its level and ``shp`` settles
lower, and stays there for the exposure. The ``wakeup`` bench sets its threshold
from each wake-up's own baseline and so met the row; a channel has one ``vth``, and
with it set 0.5 fC over the baseline of a long-sleep wake-up a 1 fC charge after a
2 us sleep does not fire, at 0 and 1 nA. With 1 nA ``hit`` also fires once during a
long-sleep wake-up, before any charge, as ``ready`` rises while ``shp`` is still
coming down. The wake-up is therefore not met at this crossing. These are listed
in ``signoff/pending``.

On the fifth drawing
--------------------

The fifth run was on the extracted core of the fifth drawing, with the circuits
and layout of 24aed91 and the bias block and comparator on the schematic: the
commands of ``make crossings``, which now include the ``linearity`` bench, run
seven at a time, and the ``wakeup`` bench at tt with its six mismatch samples.

.. list-table::
   :header-rows: 1

   * - figure
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ss_hot_rc_high
   * - start-up, us (limit 1)
     - 0.27
     - 0.31
     - 0.32
     - 0.35
   * - peaking, ns (limit 70 to 130)
     - 92.0
     - 78.8
     - 111.4
     - 101.2
   * - ENC from the woken state, e (limit 250)
     - 171.7
     - 144.2
     - 190.0
     - 194.5
   * - linearity, 0 and 1 nA, % (limit 3)
     - 2.27
     - 0.85
     - 0.95
     - 0.11
   * - undershoot, % (limit 5)
     - 2.15
     - 4.62
     - 0.77
     - 0.82
   * - overshoot, % (limit 2)
     - 0
     - 0
     - 0
     - 0
   * - preamplifier phase margin, deg (limit 60)
     - 89.0
     - 87.2
     - 87.2
     - 86.4
   * - shaper phase margin, deg (limit 60)
     - 91.2
     - 82.6
     - 90.9
     - 86.1
   * - wake-up, us (limit 4)
     - 2.22
     - fails: the baseline after a 2 us sleep sits lower than after a long
       sleep, so with one ``vth`` set 0.5 fC over the long-sleep baseline a 1 fC
       pulse after a 2 us sleep is not counted, at 0 and 1 nA (below)
     - 3.95
     - 3.77
   * - hits before the charge (limit 0)
     - 0
     - 0 at the bench's thresholds
     - 0
     - 0
   * - post-wake gain error, % (limit 3)
     - 1.06
     - 0.59
     - 0.17
     - 0.12
   * - baseline from 4 us to 1 ms, mV (limit 3)
     - 4.10, missed
     - 8.40, missed
     - 1.80
     - 0.85
   * - sleep current, nA (limit 200, judged at ff_hot)
     - 20.5
     - 0.30
     - 28.7
     - 0.93
   * - wake-up over six mismatch samples, us (limit 4)
     - 1.71 to 2.95
     - 2.06 to 3.52
     - 2.94 to 5.37, two over 4, missed
     - 2.92 to 4.99, two over 4, missed

The linearity holds at every crossing. The baseline still settles after 4 us at
ff_hot_low and ss_cold_rc_low, and two of six mismatch samples take more than
4 us to wake at the two hot crossings with passives high.

At ss_cold_rc_low, on this drawing, in a run of the whole channel from the
sleep operating point (``en`` low from time zero; the extracted core of 24aed91,
the bias block and comparator on the schematic), the baseline after a 2 us sleep
sits lower than after a long sleep, and stays there for the exposure. A channel with one
``vth``, set 0.5 fC over the baseline of a long-sleep wake-up, therefore does not
count a 1 fC pulse after a 2 us sleep, at 0 and 1 nA: the wake-up at this
crossing fails.

At tt the six mismatch samples wake in 2.13 to 3.77 us, each set by ``ready``
from the bias block's wake timer, which rises 2.07 to 3.68 us after ``en`` with a
sigma of 0.6 us: over mismatch at tt the wake-up of some samples exceeds 4 us
because ``ready`` comes late, though none of these six does. These are listed in
``signoff/pending``.

