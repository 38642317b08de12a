Crossings
=========

Each block's shortest benches were run once outside CI, by ``make crossings``
(``crossings/channel.toml``, which adds corners to the configuration of CI), on
the schematic of the circuits at commit 097430c. The table gives the worst figure
of each bench over its ``at`` cases. The slow and cold crossing is CI's own
ss_cold corner.

The trim DAC's reference diode was resized after this run (2.4 mV step instead of
2 mV). Of these benches only ``wakeup`` holds the DAC, at its middle code, and
it has not been run at the crossings again.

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
     - 126.4
     - 89.0
     - 92.8
     - 112.2
   * - undershoot, % (limit 5)
     - 45.4, missed
     - 42.5, missed
     - 56.4, missed
     - 39.6, missed
   * - overshoot, % (limit 2)
     - 1.9
     - 11.1, missed
     - 10.9, missed
     - 4.7, missed
   * - preamplifier phase margin, deg (limit 60)
     - 77.8
     - 81.7
     - 78.6
     - 80.9
   * - shaper phase margin, deg (limit 60)
     - 87.1
     - 85.7
     - 83.9
     - 88.5
   * - wake-up, us (limit 4)
     - 3.13
     - 2.97
     - no hit, failed
     - 3.96
   * - hits before the charge (limit 0)
     - 0
     - 0
     - not measured
     - 0
   * - post-wake gain error, % (limit 3)
     - 2.52
     - 1.90
     - not measured
     - 0.39
   * - sleep current, nA (limit 200, judged at ff_hot)
     - 0.27
     - 20.4
     - 0.27
     - 28.7

The undershoot and overshoot fail at every corner, as in CI (design notes,
pole-zero network). At ss_cold_rc_low the baseline settles 37 mV below the awake
operating point after a wake-up, so the 1 fC pulse does not reach the 0.5 fC
threshold set from the awake gain, and at ff_hot_rc_high the wake-up keeps only
40 ns of margin. Both are open in ``signoff/pending`` (crossing-wake).
