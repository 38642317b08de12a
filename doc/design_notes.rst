Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and
the fix. Figures are from schematic simulations at the corner named, through the
benches of ``signoff/channel.toml`` or a scratch deck where stated.

Bias
----

Start-up branch never started the core
   Two NMOS diodes between the gate lines stopped conducting once the gate
   difference fell below about 1 V, while the ``pfet_01v8`` core needs its gate
   about 1.1 V below VDD. The start-up is now a kick inverter that senses the NMOS
   cascode gate and drives an ``en``-gated NMOS injector on the PMOS gate line.

Kick too weak at 1.7 V and 0 C
   A standard-threshold pull-up could not lift the injector gate. The pull-up
   diode is a ``pfet_01v8_lvt``.

False excursions of 3 to 10% in the start-up current
   Trapezoidal integration rang in the sense current of the large gate loads. The
   start-up bench integrates with Gear's method.

Singular operating point at ss_cold with the supply at zero
   The drain node of an ``nfet_01v8`` diode of w=0.42 l=20 caused it. The diode is
   two devices of l=10 in series.

Start-up leakage
   The start-up pull-up leaked 25 nA at ff_hot with l=1. At l=8, or with a second
   device stacked under it, the supply ramp did not start the core at ss_cold, so
   l=2 was kept (16 nA at ff_hot while the core runs).

Comparator and trim DAC
-----------------------

DNL of about 1 LSB at bits 3 and 4
   One device a bit with W of 2^k suffered the narrow-width effect. Each bit is now
   made of repeated w=1 unit cells.

MSB DNL sigma of 0.43 LSB
   The l=2 units were too small. Units of l=4 brought it to 0.3 LSB, and the
   reference diode was resized for a step of 2 mV at tt.

Delay of 81 ns at tt
   The second-stage gate (w=1 l=6) loaded the first-stage output. It is w=0.42
   l=2.5, which gives 55 ns after a 1 fC crossing.

Comparator sleep current of 18 nA at ff_hot
   The l=0.15 output inverter PFET leaked. At l=0.5 it draws 0.14 nA.

Preamplifier
------------

Input level at 1.46 V
   The low-threshold input device at L=0.35 had too little Vsg, which left no room
   for the load at ``pre``. The input device is L=0.5.

Replica 65 mV off the level of ``in``
   A length mismatch between replica and input device gave Rf of 10 MOhm. The
   replica is a series pair at L=0.5.

Gain of 30 mV/fC instead of 50
   Two lumped reset segments added about 20 fF to Cf. The reset device is ten
   segments, so the simulation sees a distributed channel.

Gain expansion of 41% from 0.4 to 4 fC with the reset well on ``in``
   The channel charge near ``pre`` pinches off on a large step. The reset device
   and its replica have their n-well on VDD.

ENC of 194 e in a scratch estimate
   The ``ib_pre`` diode noise was mirrored 17 times into the folding sink. The sink
   gate has an RC filter, bypassed during wake-up.

Phase margin of 46 to 52 degrees with no detector
   The feedback factor is largest with no detector. 35 fF on ``pre`` gives 77 to
   82 degrees with no detector and 90 to 94 degrees with 80 fF.

``in`` and ``pre`` pushed to VDD + 0.36 V at wake-up
   The reset gate rose while ``pre`` was still parked. The park opens on its own
   ramp, faster than the release ramp.

NaN operating point at ss_cold
   A stack of ``nfet_01v8`` w=0.42 l=20 gave it. The stack uses l=8 segments.

Loop lost at ss_cold
   A 100 fF capacitor on the cascode gate slowed its start. It was removed.

Dip of 190 mV at ``pre`` on release
   With the real bias the fast reset released at 0.3 us, before the reset gate had
   settled. The release timer capacitor was raised from 76 to 169 fF.

Shaper
------

Peak compression and expansion with a fixed-gate feedback device
   The static channel opening compresses the peak, while the gate capacitance of a
   long device expands it. The error ran from -11% to +17% and changed sign
   between corners. The feedback device is l=4, and a 23 fF capacitor from ``shp``
   to its gate lets the gate follow about half of the output swing.

Replica not tracking the feedback device
   The low-threshold PFET's threshold moves with width, by up to 56 mV against a
   wide replica at ff_hot, and the replica ran at another current density. R2
   spread from 8 to 46 MOhm. The replica is made of units identical to the
   feedback device at matched density, and R2 is 8.1 to 11.5 MOhm over corners.

Phase margin of 58 degrees at ff_hot
   With equal time constants the R2 C2 zero sat at the unity-gain frequency. The
   differentiator is about twice the integrator, which gives about 87 degrees.

Slow wake-up from a low park
   ``shp`` went to the rail and the coupling capacitor pushed the feedback gate up
   and nearly shut the feedback device (2.8 us at ss_cold). ``shp`` and the gate
   are parked high, with the degeneration gate on ``en``.

Noise
-----

ENC of 259 e at tt through the real shaper
   The first cut met its scratch estimates (139 e through an ideal CR-RC), but the
   ``noise`` bench gave 259 e at tt, 277 e at ss_cold and 274 e at ff_hot
   (``signoff sim`` of the circuits at commit 102b2b2, schematic). A
   breakdown of the ``.noise`` run put 2.67 mV of the 3.22 mV output noise in the
   bias block: the beta multiplier's own devices, and the ``ib_shp`` output mirror
   that the shaper multiplies by five into its load. The mirror gate lines in the
   preamplifier and shaper are now held on their own capacitance through a
   subthreshold PFET of about 1 GOhm, with a bypass that a bias-current timer
   opens once the bias has settled. In the run that the README's results name
   (schematic), ENC is 136.5 e at tt, 121.1 e at ss_cold and 154.0 e at ff_hot.

Hold devices with their well on VDD
   Their resistance is 15 GOhm at ss_cold, and reverse-biased drain junctions with
   gmin put the held gates 30 mV off in the operating point, which sent ``pre`` to
   0.15 V. Each hold device has its well on its own line, so its junctions sit at
   zero bias.

Wake-up of 5.5 us with three-device filter chains
   The middle nodes lagged behind the line, and the load drains, still in triode,
   coupled 11 to 15 mV onto the held gate, which decayed over several
   microseconds. A single hold device, later timers and a MIM on the shaper's load
   gate bring the held error under 0.3 mV at tt and ff_hot.

Filtering the reset gate itself
   The floating gate followed ``pre`` and linearity at ff_hot went to 3.1%. The
   replica sink's gate is held instead.

Cascode gate generator on the raw ``ib_cas`` line
   With only the load held, ENC stayed at 206 e. The generator's gates move to the
   held line and ``vcas`` has its own MIM.

NMOS bypass switches
   An NMOS bypass on a falling ramp left the awake operating point at ss_cold
   unsolvable, so the bypasses are low-threshold PMOS. They conduct weakly on
   lines near 0.55 V at ss_cold, where the preamplifier's held load gate starts
   29 mV below its line.

Mismatch
--------

Untrimmed threshold spread of 3100 e sigma
   With 30 samples at tt the trim search found 3100 e sigma before trim and 1680 e
   after it, and 7 samples needed a code outside the DAC (``signoff run`` at commit
   58b618d, schematic). The shaper's baseline spread by 48 mV sigma in an
   operating-point probe of 8 samples (scratch deck, same circuits): the bias's small devices in weak inversion gave its
   output currents about 20% sigma, the shaper multiplied ``ib_shp`` by five into
   its load, and its baseline is Vgs plus the load current times the
   degeneration. The shaper's load current is now set by a copy of its input stage
   that holds a resistor-ratio reference, so the baseline follows the divider and
   not the bias current. ``ib_shp`` only times the hold bypass. In the run that
   the README's results name (schematic, 30 samples at tt), the spread is 425 e
   before trim and 55.8 e after it.

One mismatch draw for ten input units
   The shaper's input device was one instance with ``m=10``, which takes a single
   mismatch draw. It is ten instances, and the feedback replica's units are
   repeated instances too.

Copy gate parked at VDD through the divider
   On waking it pulled the load line to 0.16 V, the bypass lost the gate and
   ``shp`` settled at 1.18 V. The divider is cut at its top, so the reference wakes
   from zero.

Load line settling too late at ss_cold
   With a copy of one fifth of the load current the held gate stayed 110 mV above
   its line and the wake-up never fired. The copy carries two fifths, the bypass is
   w=2, and the timer opens the bypasses near 3 us.

Divider switch leakage
   A w=1 l=0.15 top switch raised the sleep current from 28.6 to 49 nA at ff_hot.
   It is w=4 l=0.35.

Departures from the plan
------------------------

The reset device and its replica have their n-well on VDD rather than on ``in``
(see the preamplifier's gain expansion above). The reset gate replica runs at
1 uA, four times its share of ``ib_fb``, so the reset gate settles before the fast
reset is released. The shaper's baseline sits at 0.77 to 0.83 V rather than 0.9 V,
because the degeneration needed for 0.9 V cost about 90 e of noise. C1/C2 is about
2.5 rather than 4, and the gain at ``shp`` is still 65 to 87 mV/fC, because the
differentiator is slower than the integrator. The shaper's load current comes from
its own reference rather than from ``ib_shp``.

Benches
-------

Sequencer counting at twice the clock rate in the whole-channel bench
   An ``adc_bridge`` with separate low and high thresholds passes an unknown state
   on every edge, and Verilog counts both 0 to x and x to 1 as rising edges. The
   bridges use one threshold at mid-supply.

Hit flag unknown after reset in Icarus
   The flag was cleared asynchronously by ``rst_n & strobe`` and clocked only by
   ``hit``. With ``rst_n`` low from time zero that clear never had a falling edge,
   so the flag stayed unknown through the reset, and the first strobe's hit was
   lost: two of three strobes counted, in Icarus and against the transistor
   channel's hits alike. The benches had hidden it by giving the sequencer a reset
   edge. The clear is now the ``strobe`` register itself, which the reset clears
   on its own edge or at the first clock of the reset, so the flag is clear while
   the reset is held. ``sequencer_reset_count_tb.sv`` holds ``rst_n`` low from
   time zero and checks the first run's count (project row
   ``sequencer_reset_count``); the routed sequencer keeps 36.7 ns of setup and
   0.138 ns of hold slack with no violation (``flow`` bench run outside CI).

Comparison operators in ngspice ``let`` lines
   A ``>`` in a ``let`` line is taken as output redirection. The benches use the
   ``gt`` and ``lt`` operators.

Whole-channel bench cannot run a second transient
   A ``reset`` or a second ``tran`` after a run with ``d_cosim`` ends the
   simulation. The channel bench sets its threshold within its one transient from
   a 1 fC calibration pulse, with a sample-and-hold of the baseline and a peak
   detector made of bench elements.

Decks refused for never using ``{vdd}``
   signoff sets the analog supply as ``vdd`` and the digital levels as the corner
   parameter ``vddd``. The decks fed the channel from ``vddd``. Every deck now feeds
   the channel from ``{vdd}`` and drives enable, trim, clock and sequencer levels
   from ``{vddd}``.

Start-up counted from the start of a supply ramp
   The beta multiplier cannot run below about 1.4 V, so counted from the start of
   the 1 us supply ramp the reference settles in 1.03 to 1.36 us. The ``startup``
   bench counts the ramp case from the end of the ramp, when the supply is inside
   its range, and prints the time from the ramp's start as ``from_ramp_start_us``.

Trim search by DC sweep took 7 minutes a sample
   Every point of a DC sweep of the whole channel needed gmin stepping. The trim
   search finds each switching level in one operating point with a servo that
   moves ``vth`` until ``hit`` sits at mid-supply.

Repairs of the first cut
------------------------

Figures in this section are from ``signoff sim`` runs of single benches on the
schematic, at the corner named, unless a scratch deck is named.

No restart after a short sleep
   The start-up kick sensed ``vcasn``, which nothing discharged in sleep, so after
   a short sleep the core woke with the kick already off. ``vcasn`` is now pulled
   to ground by an ``enb`` switch, and every re-enable after 0.2 to 30 us of sleep
   settles in 0.26 to 0.38 us over tt, ss_cold and ff_hot (``startup``).

Held gates left 28 mV behind at ss_cold
   The bypasses sat on slow ramps and went weak once the ramp reached about
   0.15 V, before the park and release disturbances were over. Each filter timer
   now switches its bypasses hard through two inverters and cuts them after the
   release has settled. The held errors are 1.1 mV or less at the three corners
   (scratch deck of the wake-up).

Cut kick of 10 mV on ``shp``
   The w=2 bypass of the shaper's load gate injected too much charge when cut. It
   is w=0.42, ``fngate`` has its own MIM, and the cut inverter is l=2.

``ref_shp`` slow into the column load
   With 1.6 pF on the line, the shaper's wake-up waited for the reference. The
   follower's tail is boosted nine times until about ``ready``.

Boost switch-off disturbances
   A digital cut of the boost kicked ``vbp`` and the bias lines by 10 to 20 mV
   and dipped the divider tap through the pair. The boost switch turns off slowly
   on the wake ramp, after the core's cuts, and the wake timer and the boost run
   from a gate line of their own, because their devices entering triode shifted
   ``vbp`` by 1.5 mV.

False post-wake gain error
   The settled gain was taken with the comparator idle, while the post-wake pulse
   fired it, and the kickback raised the peak by 2 to 3%. The reference pulse now
   fires the comparator too.

Remaining ``ref_shp`` dip after the boost
   When the boost ends, ``ref_shp`` dips 7 to 10 mV (worst at ff_hot) and is back
   by about 8 us. ``shp`` moves 2 mV or less because the shaper's load gate is
   held by then. A fixed tail cost the wake-up and a digital boost cut was worse,
   so the slow boost cut stays. The buffer was run with 1.6 pF on ``ref_shp``,
   while the present copy gate is about 90 fF, so a column of 64 channels would
   load it with about 5.7 pF, which has not been simulated.

Bipolar pulse, cause
   The reset device is a distributed RC line, and its delayed current makes
   ``pre`` come back past its baseline (a 1 fC pulse at tt: -50 mV, zero at
   1.7 us, +7.2 mV at 2.0 us, -0.9 mV at 2.6 us, in a scratch deck with the
   shaper's input ideally cancelled). The shaper differentiates that and the
   0.27 us decay, which gives the 45% undershoot and the 6% ring-back. A copy made
   of the same segments carries the same delayed current, so it can cancel both.

Pole-zero network, attempt 1
   Two strings of ten reset segments (w=0.42 l=4, gate on ``fbgate``) from
   ``pre`` to a node ``pz``, three 20 x 20 um MIM from ``pz`` to ``g``, C1 as two
   2.9 x 2.75 um units, C2 of 2.1 x 2.1 um, the integrating load as an nfet and
   an lvt pfet capacitor (w=0.6 l=4), and ``pz`` precharged to ``pre`` by an lvt
   switch on ``bypassramp``. With the estimated wire loads the pulse peaked at
   82.4 to 116.6 ns, the undershoot was 2.0 to 3.7% at tt and ss_cold and 5.8% at
   ff_hot and 4 fC, and the ENC rose to 153 e at tt and 179 e at ff_hot. The
   wake-up failed at tt and ss_cold: ``shp`` was still 55 mV off its baseline at
   8 us. While the switch was closed, ``pre`` fell about 0.5 V from its park
   level and the 2.4 pF capacitor threw that step onto ``g``, whose charge then
   leaves only through the copy and the feedback device, with a time constant of
   about 20 us.

Pole-zero network, attempt 2
   The precharge moved into the shaper on its filter cut, and a transmission gate
   tied ``g`` to ``shp`` until the same cut. At tt the wake-up passed (2.81 us,
   no hit before the charge, 2.7% gain error), but at ss_cold ``g`` was still
   0.3 V low at the cut, because the input stage woke before its load line and
   pulled ``g`` to 0.2 V, and the load then slewed the 2.4 pF back up at about
   0.4 V/us. The baseline was 160 mV off at 7 us, and at ff_hot one case woke in
   5.7 us. Delaying the cut by a larger timer capacitor moved the ss_cold cut to
   3.3 us with ``g`` still rising.

Pole-zero network, attempt 3
   The shaper's park was held on past ``en`` until an early threshold of the
   filter timer, so ``g`` falls from VDD with the load already up, and the
   precharge switch became a wide transmission gate. ``g`` then fell 0.8 V in a
   few hundred nanoseconds and drew about 1.9 pC through ``pre``, which dipped to
   0.69 V at ss_cold and had not recovered at the cut, so the capacitor was left
   with the wrong charge and the baseline was 180 to 210 mV low at 11 us at every
   corner (scratch deck of the wake-up). The network is not in the landed
   circuits. Every scheme so far moves the large capacitor's charge during the
   wake-up, and a capacitor of that size is what keeps the slow lobe under 5%, so
   the next attempt should precharge it from a low-impedance level of its own
   rather than from ``pre`` and ``g``. The ``shape`` rows stay open with the first
   cut's figures.

Why the pole-zero capacitor cannot be precharged in time
   A scratch deck of the wake-up at tt (landed circuits, no network) shows the
   two limits on any precharge of the series capacitor. With 1 nA of leakage
   ``pre`` settles 15.7 mV below its level under the fast reset, and that shift
   only builds up after the release. The release itself leaves a tail on ``pre``
   (-10 mV at 0.5 us after the release, +1.4 mV at 1.2 us, within 0.7 mV only
   1.8 us after it). Once the precharge switch opens, whatever error ``pre``
   still has is held on the capacitor and drives the shaper through the copy,
   so ``shp`` carries about 1.2 times that error (R2 over the copy's resistance)
   and loses it with the network's own time constant of about 17 us. The switch
   can therefore open no earlier than about 2.4 us after ``en``. Until then the
   capacitor hangs directly between ``pre`` and ``g``, with a gain of about 270
   from ``pre`` to ``shp``, so ``g`` must be tied to ``shp`` for the whole
   precharge, and the 0.5 V step that ``pre`` takes under the fast reset, with
   the 1 V fall of ``g`` from its park, has to move 1.2 to 2.4 pC in directions
   where the preamplifier and the shaper's load can each source only 1 to 3 uA.
   A network that needs no precharge would have to carry DC current at 1 nA
   (AR1). The undershoot and overshoot rows stay open with the first cut's
   figures until the whole specification is built.

Estimated wire loads on the core
   The core's own nets carry marked loads (8 fF on ``in``, ``pre``, ``fold`` and
   ``shp``, 5 fF on ``g``, 3 fF on ``fg``). They were removed when the core was
   drawn, and the extracted wiring took their place (layout of the core). With
   them the peaking was 106.8 ns at tt, 134.6 ns at ss_cold and 88.6 ns at ff_hot.
   The integrating load was a MIM, whose high corner runs with the slow
   transistors, and a smaller MIM only scaled the spread (120.2 and 78.6 ns at
   ss_cold and ff_hot with 5.6 um sides). The load is now an nfet and an lvt pfet
   gate capacitor of w=1.1 l=4 each, both inverted over the whole swing. The
   peaking is 93.8, 113.2 and 82.0 ns at tt, ss_cold and ff_hot, the shaper's
   phase margin 84 to 89 degrees, and the linearity error 0.6 to 1.3%. The ENC at
   ff_hot rose from 153.4 to 158.5 e, mostly from the load on ``in``.

Baseline 37 mV low after a wake-up with fast passives on slow devices
   At ss with res and cap low the filter timer, which runs on a bias current and
   a MIM, cut the shaper's load-gate bypass at 1.32 us after ``en`` while the load
   line was still slewing down from its park (a scratch deck of the long-sleep
   wake-up). The line reaches its level only when ``ref_shp`` and the copy's
   current have pulled about 0.65 pF down by 1.1 V, which no passive follows, and
   the narrow pfet bypass lags the line by 10 mV near 0.58 V. The held gate
   ended 17 mV above the line and ``shp`` 33 mV low. The timer's current now
   passes a switch on the load line, so the ramp starts only once the line has
   come down, and its capacitor is half the size, so the cut still comes before
   ``ready`` at the CI corners. The held gate now ends 2.7 mV above the line at
   that crossing (``shp`` 5.5 mV low, because the line still moves while
   ``ref_shp`` recovers from the end of its boost), and within 0.4 mV of it at
   tt, ss_cold and ff_hot. An nfet beside the pfet bypass kept the gate on its line
   during the wake-up, but its junction pulled the held gate 7.6 mV off the line
   in the operating point, so it was not kept. With 1 nA the first pulse after
   the wake-up at that crossing is still 4.9% below the settled gain, because
   the held gates of both mirrors end 1 to 2.6 mV off their lines and move the
   feedback gate ``fg`` by 6 mV (``make crossings``). This stays open.

Trim reach lost with the buffered reference
   With the follower on ``ref_shp`` inside each channel's bias, the untrimmed
   spread rose from 425 to 672 e sigma (30 samples at tt, the CI run at commit
   8d78aa5, schematic), because the follower's offset moves the shaper baseline,
   and the ideal code's mean plus and minus four sigma spanned -1.1 to 32.1 codes.
   The DAC's reference diode is 9.5 unit widths instead of 11.5, which raises the
   step from about 2 to 2.4 mV, as the revised plan allowed for a spread of this
   size. In a column the follower is shared, so its offset moves every channel
   alike and the spread will fall again.

Trim reach lost again on the second drawing of the core
   With the wake-up repairs the untrimmed spread was 821 e sigma instead of
   704 e, and the ideal code's mean plus and minus four sigma reached 31.52 codes
   against 31.5 (CI run at d9d6378). The repairs add no device on the threshold's
   path, but they add devices to the core, which changes the order of the
   mismatch draws, and 30 samples give sigma to about 13%; the trim range had
   no margin for that. The reference diode is 8.5 unit widths instead of 9.5, a
   step of about 2.7 mV: the reach is 1.9 to 29.7 codes and the trimmed
   dispersion 82.8 e sigma (``trim`` at tt on the extracted core, working copy
   of d9d6378 with this change).

Layout of the core
------------------

``layout/core.py`` draws the preamplifier, shaper and injector as one cell. Each
device is a cell of the kit's own generator in Magic, with its guard ring, placed
in rows. Sources, drains and MIM bottom plates drop on metal 2 into the channel
below their row, and gates, bodies and MIM top plates into the channel above it.
Each channel holds one metal 1 track a net for each side, and a net with tracks in
several channels gets a metal 2 spine at the free place nearest its pins. The
figures below come from ``signoff run signoff/core.toml --only drc,lvs`` and
``signoff extract`` while the script was written, unless a bench is named.

Metal 1 under its minimum area
   The generator's lower gate contact of a short device is 0.29 x 0.23 um, and
   the via pads were 0.26 x 0.32 um, exactly the minimum, so both DRC decks
   flagged them. The unused contact is extended to 0.32 um, and the pads are
   0.28 x 0.33 um.

MIM plates swapped
   The first cut took the MIM's tallest metal 4 shape as its top plate, but that
   strap is the bottom plate's contact, and LVS found ``in`` on the injection
   capacitor's bottom plate. The top plate is the metal 4 over the capacitor
   layer, carried 1.7 um beyond the bottom plate before it drops, because
   unrelated metal 3 must keep 1.2 to 1.34 um from the plates. Metal 3 via pads
   are 0.5 um, for the metal 3 minimum area.

Implant spacing between neighbouring devices
   With the wells of pfets on one net abutted, the guard rings' nsdm and psdm were
   0.11 to 0.25 um apart against 0.38 um. Neighbours of one kind now keep 0.3 to
   0.38 um, and an nwell bridge joins the wells of pfets that share a net.

Spine pads against drop pads
   A spine and a drop on neighbouring tracks were blocked only where their metal
   2 overlapped in height, and their via pads met corner to corner. Each keeps
   0.45 um of height around it when the spines are placed.

Extracted parasitics
   The first placement filled rows in netlist order and put every spine at the
   left edge. ``in``, ``pre``, ``g``, ``fg`` and ``shp`` carried 60 to 104 fF of
   wiring, and a 1 fC pulse at tt gave 30.8 mV at 155.6 ns (``pulse`` on the
   extracted core). With the signal path placed first and the spines beside their
   pins they carry 14 to 45 fF, and the gain was 57 mV/fC at 114.4 ns, because
   ``in`` to ``pre`` adds 1.8 fF to Cf and ``shp`` to ``g`` 2.5 fF to C2. The
   integrating load is w=0.55 instead of 1.1 and C2 is 2.5 um instead of 2.8 um.
   The pulse then peaks at 86.4, 98.8 and 121.4 ns at ff_hot, tt and ss_cold.

Linearity error of 9.6% on the extracted core
   The feedback gate ``fg`` carries 40 fF of wiring, 12.5 fF of it to the
   replica's own well, so it followed less of the ``shp`` swing and the gain bowed
   by 5% between 0.4 and 2 fC (``linearity`` at ff_hot). The coupling capacitor
   is 5.5 um instead of 3.3 um, and the error is 0.9 to 1.4% over the three
   corners with no leakage (a copy of the ``linearity`` deck that prints every
   peak).

Slower wake-up on the extracted core
   At ss_cold the release came at 2.22 us instead of 1.72 us and the shaper's
   cut at 3.28 us instead of 2.73 us, because the timer ramps carry 21 to 51 fF
   of wiring to their MIM in the capacitor rows. The held load gates ended 2 to
   7 mV off their lines and ``shp`` 14 mV low, and the wake-up took 4.09 us with
   a post-wake gain error of 4.0% (``wakeup`` at ss_cold). Smaller timer MIM
   restored the ramps, but the bypasses were then cut while the release still
   kicked the held gates through their new coupling to ``pre``, and the wake-up
   took 5.1 us with a gain error of 9.4%, so the MIM were left at their sizes.
   At tt the wake-up then took 4.39 us, because the shaper's held load gate
   climbed 6 mV after its cut while the timer ramp, which couples 3.3 fF into it
   through the wiring, went on rising. Both filter timers now latch to VDD once
   they trip, and the shaper's timer MIM is 8 um instead of 6.4 um, because at
   ff_hot the load line dips below its level and comes back, and the cut caught
   it 11 mV low with a hit during the wake-up. The wake-up is 3.56 us at tt and
   3.60 us at ss_cold, but 4.47 us at ff_hot, where the held gates on the
   ``ib_fb`` line end 6 to 13 mV off it, and the post-wake gain error is 2.1 to
   6.3% (``wakeup`` at each corner). A scratch deck of the ff_hot wake-up shows
   where the ``ib_fb`` gates leave their line: ``repgate`` steps 4.8 mV up at the
   preamplifier's bypass cut and ``fngate`` 14 mV up at the shaper's, each within
   one edge of its cut signal, which couples about 2 fF of wiring into the held
   node. The schematic saw about 1 mV at these cuts. The cut nets must be routed
   clear of the held gates, or their edges cancelled, before these rows can close.
   Most of the held gates' wiring coupling is between long spines that the
   placement puts side by side at the core's right edge. Keeping 2.5 um around the
   held gates' spines cut the ``fngate`` to ``cut`` coupling from 2.2 to 1.5 fF,
   but it widened the core to 21,700 um2 and put the release ramp next to
   ``repgate`` (3.8 fF), so it was not kept (scratch layout, ``signoff extract``).
   Both rows stay open.

Peaking past 130 ns at ss_cold on the extracted core
   The larger coupling capacitor on ``shp`` moved the ss_cold peaking to 133 ns
   (``signoff run signoff/channel.toml`` in the layout's working copy). The
   degeneration device is l=4 instead of l=5. Shortened alone, it left the copy
   unmatched and moved the baseline 35 mV down at tt, so the copy's two chains
   are four segments long instead of five. The copy matches it again, and the
   baseline stays at 795 mV at tt. The peaking is 86.4, 99.2 and 121.8 ns at ff_hot, tt and
   ss_cold (``pulse`` at each corner).

Area, attempt 1
   The first drawn core is 71 x 258 um, 18,333 um2 (CI run at d27e846), against the goal of
   5,000 um2. Most of it is channel: every device has its own guard ring, and
   each channel holds a track a net for the rows on both of its sides.

Second drawing of the core
--------------------------

The second drawing keeps the rows, channels and spines, but draws the devices
without guard rings, lays the large capacitors over the rows, and packs each
channel's lines. Figures come from ``make layout``, ``signoff run
signoff/core.toml --only drc,lvs``, ``signoff extract`` and single-corner runs of
the ``wakeup`` bench on the extracted core, at the commit named.

Guard rings still drawn
   The first run without rings still had them: Magic loads a cell of the same
   name that it finds on disk before it draws into it, so the ringed cells of
   the previous run came back. The script now empties its device folder first.

Implant spacing without rings
   Neighbouring devices' nsdm and psdm were 0.2 um apart against 0.38 um
   (nsdm.1, psdm.1, 173 and 111 places). Each well segment now gets one implant
   box over all its devices, so that neighbours' implants merge.

Notches between pads of one net
   Source and drain pads of neighbouring pfets were 0.395 um apart, and where
   both were on one net their via pads left a 0.115 um notch (m1.2, m2.2). Pfets
   of one well keep 0.25 um, so their pads are 0.5 um apart or more. A well's
   body contact sat under the centre of a 0.5 um device, 0.395 um from its pads;
   it now goes under a device of 0.8 um or longer, or on a stretch of tap of its
   own. Where a drop from below and one from above of one net meet a line less
   than 0.5 um apart, their pads are joined, and a second cut closer than
   0.32 um is left out (via.2).

Capacitors over the rows
   The first overlay put the top plate's pin 0.3 um from the bottom plate and the
   bottom plate's via under the capacitor layer (capm.2b, capm.11, capm.8). The
   top plate's pin is 1.5 um left of the plate and the bottom plate's via sits on
   the plate's right edge, beside the top plate. The placement loop, which routes
   and places again until the places hold, never settled: both timers' capacitors
   are called ``xtimercap``, and the places were kept by name. They are kept by
   device now.

Via pads on neighbouring lines
   With one pool of lines a channel, a pin from below and one from above within
   0.42 um of each other went to neighbouring lines, and their pads met corner to
   corner (m1.2, 45 places). Such a pair now keeps two lines apart, and a pair
   within 0.5 um keeps the lower pin's net on the lower line.

Area, attempt 2
   Devices without rings on one tap a well segment, the hold capacitors and the
   compensation capacitor over the bias rows, the shaper's coupling capacitor
   over the shaper's rows, and one pool of lines a channel gave 68.4 x 121.3 um,
   8,302 um2 (``make layout`` at 81b6046). The device rows, each as tall as its
   tallest device, took 67 um of the height and the channels 54 um.

Area, attempt 3
   Filling the bias rows in order of device height, so that each row is nearly
   as tall as all its devices, gave 9,059 um2: the nets of the bias devices no
   longer sat in one or two rows, and the channels grew more than the rows
   shrank. Row widths of 45 to 65 um gave 8,675 to 9,968 um2 against 8,302 um2
   at 55 um. Neither was kept.

Why 5,000 um2 is out of reach in this style
   The kit's device cells without rings take 1,372 um2 and its MIM cells
   1,039 um2 (``scripts/core_area.py`` counts 1,313 and 1,016 um2 by its own
   footprint rules, at f26e665). Rows
   as tall as their tallest device, the channels between them and the wells of
   the eight body nets double the devices' area before any capacitor is counted,
   and the MIM plates can only lie over rows whose wiring they may load (next
   entry). Meeting the goal needs routing over the devices, which the capacitor
   plates on metal 3 and 4 occupy, or smaller devices than the circuits use now.
   The repairs below took the core to 12,227 um2 (``make layout`` at f26e665).

Held gates stepped at the cuts on the second drawing
   The first pulse after a wake-up was 4.1% below the settled gain at ff_hot
   (``wakeup`` at 81b6046). A scratch deck of the wake-up shows ``pre`` ringing by
   12 to 16 mV with a period of about 1.6 us after the preamplifier's bypass cut,
   and the shaper's baseline following it. At the cut the preamplifier's load
   gate stepped 3 mV up, the channel charge of its bypass, and ``vcas`` 22 mV up,
   through 2.3 fF to ``bypasscut``. Each bypass now has a dummy, the same device
   with source and drain on the held gate, driven from the opposite phase, and the
   load gate's step is 0.13 mV.

The extraction sees a MIM's top plate, not its bottom plate
   The 2.3 fF between ``vcas`` and ``bypasscut`` were not beside each other: the
   ``vcas`` capacitor lay over the cut driver's wiring. Magic puts the capacitor
   layer in the metal 3 plane, so the top plate takes the coupling to everything
   under it, although the bottom plate on vss lies between. The devices on
   switching nets now sit in rows of their own at the top, the held gates'
   capacitors lie over the quiet rows only, and the switching-to-held coupling
   fell from 23 to 13 fF. The timers' ramp capacitors, over rows, took the
   wiring under them as load and came 0.4 us late; they now sit in a row of
   their own over nothing.

Shaper load late on the extracted core
   The shaper's cascode gate ``bc`` came down 0.5 us later than on the schematic,
   with 60 fF of wiring, and the load line dipped 166 mV under its level at tt.
   Its capacitor is 5 um instead of 7 um, and the dip is 41 mV. A load-gate
   bypass of twice the width, tried first, left the dip at 166 mV (scratch deck
   at tt), and the bypass is back at the size of the others.

Shaper stage running before its load
   At ss_cold the first pulse was 7.7 to 8.3% low (``wakeup`` at the working copy).
   ``shp``, released on ``en``, fell 290 mV under its level while the stage ran
   and its load did not, then rose 870 mV over it once the load line came down.
   The coupling capacitor dragged ``fg`` both ways, and it was still 13 mV off
   when the pulse came. ``shp`` is now parked until a starved switch on the load
   line, as in the filter timer, trips and latches, so it comes down from above
   once its load is on. On the schematic the wake-up is then 3.42, 2.78 and
   3.10 us and the gain error 0.13, 2.30 and 0.78% at ff_hot, tt and ss_cold.
   The detector must also let go in a short sleep. Copies of the ``wakeup`` deck
   with sleeps of 0.2 and 0.05 us from the awake state instead of 2 us woke in
   3.21 and 3.23 us with no hit and the first pulse 2.7 and 2.6% off the settled
   gain (extracted core at tt, circuits of f42d12e).

Filter cut after the baseline had settled
   With ``bc`` faster, the baseline settled at tt before the shaper's cut, and the
   first pulse came across the cut, 4.1% low. The shaper's timer capacitor is
   7 um instead of 8 um.

Wake-up on the second drawing
   With these repairs the wake-up is 3.90, 3.45 and 3.98 us and the gain error
   1.16, 2.88 and 1.49% at ff_hot, tt and ss_cold (``wakeup`` in the CI run at
   4a95c74; 3.95 us and 0.17% at ff_hot at f26e665, with the wider load-gate
   bypass). At
   ff_hot with 1 nA the last to settle is ``pre``, which rings by about 15 mV
   with a 2 us period after the release and the bypass cut: the uncancelled
   decay of the undershoot rows. The margin is thin, and layout changes move it:
   with the spines of switching and held nets 1 um apart instead of 2 um, the
   core was 10,256 um2 but the ff_hot wake-up took 4.15 us, so the 2 um were kept.


Channel model
-------------

Preamplifier that no second-order function fits
   The first model took the preamplifier as ``-Rf / (1 + a1 s + a2 s^2)`` and the
   shaper as ``-k s / (1 + c1 s + c2 s^2)``, both fitted to the ``.ac`` transfer
   of the extracted core. The preamplifier's fit missed by up to 52% between
   10 kHz and 20 MHz, whatever the band or order (three and four poles did no
   better), because ``pre`` peaks 40% above its low-frequency level near 560 kHz:
   the reset line's own capacitance (about 120 fF against Cf of 23 fF) makes the
   feedback a distributed line, as DC1 of the design review describes. The model
   now carries the line as equal RC segments between ``in`` and ``pre`` around an
   ideal amplifier with one pole, and the fit returns Cf, the line's resistance
   and capacitance and the pole. With ten segments the fit is within 2.6% from
   10 kHz to 10 MHz and gives Cf = 23.2 fF, 14.6 MOhm and 119 fF at tt; five
   segments are within 4.4%. The shaper needed a third pole (3.6 ns) to come
   within 3.5%.

Failed operating point in the model's comparison transient
   The first comparison transient left ``vth`` undriven. ngspice warned of a
   singular matrix, fell back to a transient operating point and gave a 25 mV
   pulse on a baseline of 1.52 V, which the bench took for the transistors'
   figure (206% error). Every deck of the bench drives ``vth``, and the bench now
   fails on a singular matrix or failed source stepping in any ngspice log.

Model too slow for a threshold scan
   With the state in arrays and the Runge-Kutta step in automatic tasks, Icarus
   took 165 us of CPU for each 2 ns step, 11 minutes for one point of a scan of
   100 strobes. The state is now nine scalars (five line segments) and the
   tasks are static, which gives 34 us a step; a scan of 17 points at 100
   strobes takes about a minute on two processes. The model's peak at 1 fC moved
   from 77.23 mV (ten segments) to 77.59 mV (five), against 78.39 mV on the
   transistors at tt.

Model 7.4% low at ss_cold
   With its gain taken from the small-signal fit alone, the model's peak at 1 fC
   was 63.6 mV against 68.6 mV on the transistors at ss_cold (``model`` bench in
   a clean-clone CI run of commit 7034c68, before the charge law), while tt and ff_hot agreed within 1.5%. The
   measured ``.ac`` transfer itself, transformed to the time domain, gives 63.3 mV,
   so no small-signal fit can close the gap: the transistors' peak per femtocoulomb
   grows with the charge (65.0 mV/fC at 0.2 fC, 71.1 at 4 fC at ss_cold). The
   bench now also runs transients of 0.4 and 4 fC, the ends of the linear range,
   and the model scales each charge so that its peak follows the straight line
   through them, with the shape still from the fit. The check at 1 fC is then an
   interpolation: 0.86 to 1.47% over the corners in the CI run at f52582f.

Threshold servo settled on the comparator's slope
   The model bench's first servo runs started ``vth`` at 1.6 V, and the operating
   point settled with ``hit`` at 0.1 V, on the comparator's transition but far
   from mid-supply, so ``servo_error`` was 0.76 to 0.85 V. The servo starts from
   the ``shp`` baseline of the same deck, as in the trim search, and settles within
   0.05 V.

Injector transfer equal to the detector's
   The injector's ``.ac`` run gave the same response as the detector's, because
   ``alter`` was given before ``reset``, which reloads the circuit and drops it.
   The sources are altered after the reset.

Wake-timer fault with no device model
   The first planted wake-timer fault drew the timer's source at l=24, which no
   bin of the kit's ``pfet_01v8`` covers, so ngspice stopped instead of the row
   failing. The fault now doubles the timer capacitor's area.

Model shp held at the park until the release
   The model held ``shp`` at its park level (``vdd``) until the time the
   transistors' ``shp`` comes within 30 mV of its level, then jumped. In one of six
   mismatch samples at tt (``signoff sim`` with six draws of the ``model`` bench,
   circuits of d24e943) ``ready`` rose at 2.54 us, before that release at 2.88 us,
   and the model fired a hit at ``ready`` from the park level. ``shp`` now comes
   down exponentially from the park once the reference is up, through 30 mV at the
   release and 3 mV at the settling time. With that sample's parameters the model
   still fires at ``ready`` at a 0.2 fC threshold, because ``shp`` is about 49 mV
   above its level then; this is the wake-up finding DC3 of the design review, and
   it stays open.

Model against the transistors as the chip uses it
   Scratch benches of the model at tt (parameters of ``model/params_tt.txt``) and
   one transistor train at tt (extracted core, scratch deck) gave:

   - a wake-up and a 0.2 us sleep with no charge, at a 0.2 fC threshold: no hit;
   - one pulse of 0.4, 1, 2 and 4 fC at 0.2 fC: 1, 1, 5 and 4 rising edges of
     ``hit`` with noise, 1, 1, 1 and 2 without. The 4 fC pulse rings back over the
     threshold, as DC1 finds on the transistors at ff_hot. The other edges are the
     noise term crossing the threshold on the pulse's slow edges, because the
     model's comparator has no delay or bandwidth;
   - ten 1 fC pulses 0.5 us apart: peaks of 79, 48, 38, 44.5 and then 44 to 46 mV
     from the first baseline, against 78, 50, 39, 41 and 43 mV on the transistors;
     at a 0.5 fC threshold (38 mV) the model fires on nine of them, while DC2
     finds one hit on the transistors at tt. The pulses agree, so the difference is
     the comparator: the transistors' comparator does not fire on a few millivolts
     of overdrive for a few tens of nanoseconds, and the model's fires on any.
     The model's comparator is open in ``signoff/pending``.

Third drawing of the core: one pulse, one count
-----------------------------------------------

Figures here come from scratch runs while designing: ``signoff sim`` of the
project's benches at one corner or three, on the schematic of the core unless an
entry names the drawn (extracted) core. The CI run that the README's results name
gives the figures of the landed circuits.

Reset line and Cf
   The drawn core's reset line (ten segments, about 140 fF of channel against a
   Cf of three units) rang ``pre`` back past its baseline at ff_hot (DC1). Cf is
   six units and the line five segments, so the line's channel is about 1.4 times
   Cf. ``pre`` no longer crosses its baseline (``shape`` prints
   ``pre_return_pct``, 0.001% or less at tt).

Choice of the decay cancellation
   The two ways left open were compared on the project's benches. The AC-coupled
   shaper of the second drawing with the new preamplifier (C1 of five units,
   schematic, three corners) met ``single_count`` but undershot by 16 to 28%, lost
   21 to 40% of the height in the 0.5 us train, gave 2 hits of 10 at ss_cold, and
   its gain rose 13 to 15% from 0.4 to 4 fC, because with the decay uncancelled
   the peak depends on the reset line, whose resistance changes with the swing of
   ``pre``. The copy with a DC path cancels the decay whatever the line does,
   since it carries the same voltage, so it was taken: an exact copy of the
   feedback (C1 of twelve Cf units, two strings of five reset segments on the
   reset gate) from ``pre`` into ``g``.

Single input device: 6.1 to 12.6% gain error and 416 e
   The first copy shaper had one p-type input stage at the preamplifier input's
   current density. ``g`` swung 16 mV at 4 fC, and the device's exponential law
   gave 6.1% (tt) and 12.6% (ss_cold) of linearity error; with the feedback
   segments replaced by an ideal resistor it was still 5.6%, so the input stage
   was the cause. Its ENC was 416 e at tt, 293 e of it from the bias reaching
   ``g`` through the unfiltered gate of the level shift's lift. The input is a
   p-type lvt pair with a resistive tail, whose error is of third order (0.7 to
   1.4% on the schematic), and the lift's gate has a filter.

Baseline spread of 1 V over eight samples
   With the copy carrying DC, any offset between ``g`` and ``pre`` reaches
   ``shp`` about six times over (through the copy, the feedback and the level
   shift's divider). Eight mismatch samples of the first copy shaper at tt put the
   ``shp`` baseline anywhere from 0.10 to 1.11 V. The shaper now samples during
   the wake-up: while ``cut`` is low, ``g`` is tied to ``pre``, ``ref`` (the
   pair's other input) takes ``pre``'s level, and a trim device on ``shp`` closes
   a loop through the level shift onto its own gate; all three are held once
   ``cut`` rises. Each switch sits in a well tied to the node it samples, so the
   awake operating point, from which most benches start, holds the sampled levels
   too.

Mirror pole: 9.8% undershoot
   The pair's n-type mirror of l=4 put about 200 fF on its diode node, a pole near
   12 MHz inside the loop; ``g`` overshot after the peak and the copy
   over-cancelled (9.8% at 4 fC, tt, after a wake-up). At l=1 the undershoot fell
   to 4.8%, but the mirror then gave 107 e of the 207 e. The mirror's output
   gate is held behind a filter, so it carries the pair's DC only and neither the
   diode's noise nor its pole reaches ``shp``.

Filters that were not filters
   The filter devices of the new held gates had their gates on ``vss`` with
   sources near 1 V, so they were on and gave 45 to 67 e. Their gates are on their
   sources (off, far above a gigaohm).

Level shift by a follower: 63% undershoot
   A p-type follower with the whole swing on eight feedback segments replaced the
   divider's poly for a scratch run. The eight segments' channel, about 12 times
   C2, made the feedback a delayed line, and the pulse undershot by 63% and rang
   back 5%. The divider stays, its bars drawn as 25 um poly pieces.

Drawn core: peaking 135 to 165 ns
   The first drawing of the new core put about 70 fF of wiring on ``shp`` and
   50 fF on ``g``. The integrating MIM went from 30 to 4 um2, the pair's tail
   from w=1.5 to w=2, and the feedback from three segments to two with C2 of
   2 x 2 um; the core alone peaks at 90 to 106 ns.

Drawn core: 8 to 10% undershoot at 4 fC
   About 60 fF of wiring on ``shpx`` with the divider's resistance held the
   feedback back by tens of nanoseconds. A 4 x 4 um MIM across the upper bars
   makes the divider pass the pulse at the same third as its level: 1% at tt.

Drawn core: a 4 x 4 um capacitor across the bars costs linearity
   With the 4 x 4 um capacitor the extracted core's gain rose 3.9 to 4.1% from
   0.4 to 4 fC at tt and ff_hot; at 3 x 3 um the linearity error is 0.8 to 1.6%
   and the 4 fC undershoot 2.0 to 3.5% (scratch runs at 39ab187, extracted).

Drawn core: the woken state is not the awake operating point
   The benches that start awake begin from the operating point, where the
   trim's gate follows ``shpx`` through its well junction and ``g`` is not tied
   to ``pre``. After a real wake-up the trim holds what the sample left, with the
   switches' charge on the held gates. The two states leave ``g`` 2 to 5 mV
   apart, and the copy's segments, in weak inversion, conduct about 3% more or
   less per millivolt of their level, so the first pulse after a wake-up is 3.1%
   (tt) and 6.0% (ss_cold) off the awake gain, and at ff_hot the woken baseline
   sits about 35 mV under the awake one, so a 1 fC pulse misses the 0.5 fC
   threshold that the wakeup bench sets from the awake baseline (scratch runs at
   39ab187, extracted). Attempts recorded:

   1. dummies one inverter after the cut, switches twice the dummies' length,
      10 x 10 um hold capacitors and a trim device of w=0.7: ``g`` ended within
      0.5 mV of ``pre`` after the wake-up at all three corners, but at the
      operating point it sat 6 mV off, the linearity error rose to 4.0 to 4.2%
      and the woken pulse missed the threshold at every corner;
   2. no tie of ``g`` to ``pre`` during the sample, so that the sample and the
      operating point hold the same constraints: the two states agreed within
      2 mV at tt and ff_hot, but at ss_cold the stage left its park low, the
      level shift's follower turned off under about 0.6 V, and the trim loop
      stayed open (``g`` 26 mV off ``pre`` at 9 us);
   3. the divider driven from ``shp`` with no follower, and ``g`` tied to
      ``pre`` only until the preamplifier's bypass cut: the states agreed within
      2 mV at every corner, but the linearity error was 4.2 to 6.0%, and at
      ss_cold the woken pulse still missed the threshold.

   The landed circuit is the first drawn sizing with the 3 x 3 um capacitor; the
   wake-up rows it misses are open in ``signoff/pending``. Benches that wake the
   channel before their pulses, or a trim that needs no hold, would remove the
   difference.

Awake runs from the woken state
   The solver's operating point is not a state the channel reaches: it has none of
   the wake-up's ties (``g`` to ``pre`` during the sample) and leaves each held gate
   where its switch's junction puts it. At tt with no leakage it puts the ``shp``
   baseline at 951.8 mV and the 1 fC gain at 78.9 mV/fC (``pulse`` bench), against
   926.5 mV and 80.4 mV/fC after a wake-up (scratch runs on the extracted core,
   circuits of 7855579). The ``wakeup`` and ``trim`` benches now start their awake
   runs from the woken state: a first run wakes the channel from sleep, reads the
   levels of the eight held gates (``benches/held.spice``) and sets them as
   ``.ic``, which holds them while the operating point is found and frees them at
   the start of the transient, as the hold does. A run of the same deck at tt
   reproduced the woken baseline within 0.1 mV and the gain within 0.02%. The
   first wake-up starts with the held gates forced at their own sleep levels,
   since the wake-up's outcome depends on where they start (1.3 mV on the trim's
   gate from a start at 0.9 V instead of 1.8 V).

   With the reference of the ``wakeup`` bench taken from the woken state, its
   threshold at 0.5 fC fires after every wake-up: 2.37 to 3.92 us at the three
   corners, no hit before the charge, and the first pulse 2.1 to 3.54% over the
   settled gain, the worst at tt with no leakage, where the baseline is still
   rising by up to 3 mV (3.7% of the pulse) after it has come within 3 mV of its
   level (scratch runs on the extracted core).

Woken baseline spread
   From the woken state, the ``trim`` bench at tt gives 7 of 30 mismatch samples
   with no switching level within the trim DAC's reach, and the other 23 spread
   from -41,000 to +25,000 e before trim (scratch run on the extracted core). In
   sample 1 the woken ``shp`` sits at 0.66 V during the sample and falls to 0.18 V,
   below the follower's threshold, once the sample is cut; the loop stays open
   there. Cause: the sample closes the trim loop through the trim device's own
   gate, so it leaves ``shpx`` at that device's gate level; once cut, ``g`` and
   ``shpx`` return to ``pre``'s level and ``shp`` moves three times the distance
   between the two, so the trim device's threshold mismatch, about 10 mV at
   w=0.42 l=0.5, and the pair's offset referred to its gate reach ``shp`` three
   times over.

   Attempts at a sample that ends in the state the channel keeps once cut (scratch
   runs of the ``wakeup`` bench and of the ``trim`` bench over its 30 samples, at
   tt, on the extracted core, each variant drawn by ``layout/core.py``; DRC and LVS
   were run clean on the first and the third):

   1. an n-type trim device (w=2 l=1) closed through ``y``, ``shpx`` tied to
      ``pre`` while sampling and the mirror one unit weaker: the woken baseline
      fell to 0.85 V and the gain to 65 mV/fC, the sample put ``shp`` over the
      threshold so ``hit`` rose during the wake-up, and the baselines still spread
      from 0.65 to 1.03 V, since the tie carried the level shift's current into
      ``pre`` and moved it by about 5 mV, which ``ref`` sampled;
   2. the trim device diode-connected on ``shp`` and the feedback opened while
      sampling (a series switch), then long and narrow (w=0.42 l=20) so that
      its held gate's switch charge, 26 mV at w=2 l=1, moves its current less:
      during the sample ``g``, ``ref`` and ``pre`` agreed within 0.1 mV, but the
      baselines spread from 0.71 to 1.04 V and then 0.75 to 1.34 V, and at tt
      the wake-up took 3.74 to 4.06 us;
   3. the filters' bypasses cut about 0.7 us before the sample, by a second
      inverter on the timer, so the sample takes up their switches' charge: the
      spread stayed (0.67 to 1.33 V), the nominal first pulse was 5.2 to 5.8% off
      and ``hit`` rose during the wake-up. In the worst sample, once cut, ``ref``
      fell 17 mV under ``pre`` and the mirror's held gate kept drifting after its
      cut (0.794 V at the cut, 0.767 V 5 us later), so the held levels themselves,
      not the sample's loop, set the spread.

   The landed circuit keeps the first sizing; the rows it misses stand in
   ``signoff/pending``. What the runs point to: held levels that the pair and the
   mirror, both in weak inversion, turn into current, where every millivolt on
   ``ref`` is a millivolt on ``g`` and about 5.4 mV on ``shp``. A trim with no held
   level inside the loop (an offset held as charge on a series capacitor at the
   pair's input, or a slow servo on the baseline) is the next step.

Baseline against leakage: about 18 mV at 1 nA
   With the copy carrying no current, ``g`` sits at ``pre``'s level, leakage
   included, and the level shift's divider (a DC gain of three from ``shpx`` to
   ``shp``) turns the 1 nA shift of ``pre`` (7.6 mV at tt) into 17 to 21 mV at
   ``shp`` (project row ``baseline_leakage``, 3 mV). Attempts recorded:

   1. a servo amplifier switched onto a held trim gate during the wake-up: its
      operating point was ill-defined, the off switch leaked at ff_hot, and the
      loop wound up and acquired slowly;
   2. an always-connected servo with a trickle tail: a linear baseline restorer
      of about 7 us, leaving 1.5 mV of tail per 1 fC, and sub-nanoampere
      trickles of l=20 stacks gave no operating point at ss_cold;
   3. a fixed shift tracking the bias, with no servo: the shift is k ileak R2
      by construction, about 15 mV expected;
   4. the sampled trim above: meets the shape and train rows, 16 to 21 mV here.

   Meeting 3 mV needs ``shp`` freed from ``pre``'s level: a divider whose lower
   end is a held node carries each pulse's current and walks, a divider with DC
   gain one still passes the 7.6 mV, and a reset of 3 MOhm or less
   would raise the reset line's own noise from about 90 e to about 150 e. The
   row stays open with its best figure.

Bias output no longer used
   The new shaper takes no reference from the bias, so ``ref_shp`` left the
   core's ports; the bias still drives it onto the column's wire.

Five corners and a whole exposure
---------------------------------

Figures here come from ``signoff run signoff/channel.toml`` at commit 5a3d44f and
from single benches with ``signoff sim`` of ``crossings/channel.toml``, all on the
extracted core of 1a68aca with the bias and comparator as schematics, unless an
entry names the schematic.

Baseline drifting over the exposure
   No bench watched the baseline after the wake-up for longer than 8 us. The
   ``drift`` bench wakes the channel from sleep with no charge and the comparator
   held off, and compares ``shp`` averaged over 0.5 us ending 4 us after ``en``
   with its average at the end of a 1 ms exposure: 15.8 and 21.3 mV at ff_cold (0
   and 1 nA), 8.9 and 11.5 mV at ff_hot, 12.0 and 5.5 mV at ss_hot, 3.1 and 3.2 mV
   at tt and 0.02 and 0.56 mV at ss_cold (project row ``baseline_drift``, 3 mV).
   Cause: the trim gate ``tg`` is sampled during the wake-up and held on a 7 x 7 um
   MIM, and the off sample switch and its dummy leak into it; the models' own
   junction and subthreshold currents do this, so a lower gmin does not remove
   it. The held level also depends on what came before the wake-up. At ff_cold,
   the worst corner, the held gates themselves move little from 4 us to 1 ms
   (``tg`` +0.4 mV, ``ref`` 0.03 mV, the filtered gates of both stages 0.05 to
   0.9 mV; scratch copy of the ``drift`` bench saving them, 1 nA), while the reset
   gate ``fbgate`` falls 2.0 mV, the cascode gate ``vcas`` 3.4 mV, and ``shpx``
   rises 6.8 mV and ``y`` 17.1 mV. The drop across the copy stays near 4.5 mV
   while that across the feedback segments falls from 11.1 to 3.9 mV, so the
   slow moves of the bias nodes behind their filters, each multiplied by the
   loop's DC gain, add up. Any level held or filtered inside
   the shaper's loop does the same, so the fix is a shaper whose operating point
   stands on its devices, below.

Slow devices at 70 C
   CI now runs five corners. At ss_hot (ss, 1.7 V, 70 C, passives low) the
   shaper's output sits at 0.29 V and the level shift's follower output ``y`` at
   44 mV, so the follower's sink is out of saturation and the DC loop is open:
   linearity error 120 and 3,032%, no hit after the wake-up, 0 of 10 in the
   train, no unity-gain crossing of the loop. With passives high at the same
   devices, supply and temperature (``ss_hot_rc_high`` of ``make crossings``) the
   loop closes at 0.6 V but slowly: wake-up 5.0 and 5.5 us at 0 and 1 nA,
   peaking 132.4 ns, ENC 260.7 e from the woken state. Cause: ``shp`` sits a
   follower's threshold over ``y``, and the level shift's lift current and the
   follower's threshold both fall with temperature, so ``shp`` falls by about
   0.2 V from 0 to 70 C at ss (0.78 to 0.80 V at ss_cold). The ``noise`` bench now
   starts from the woken state, with the held gates tied through 1 GH to the
   levels a wake-up leaves, since the solver's own operating point is not one the
   channel reaches (248 e there against 261 e woken at that crossing).

Fourth shaper, first attempt: an operating point on its devices
   A shaper with no sampled or held level in its loop was drawn up on the
   schematic with estimated wire loads (70 fF on ``shp``, 50 fF on ``g``, 60 fF on
   the feedback's return node). The copy of the feedback stays. The pair is an
   ``nfet_01v8`` pair of 16 um2 a side whose reference ``ref`` comes from ``in``
   through an ``l=20`` low-threshold filter with its gate on its source, bypassed
   while ``release`` is low; a second switch on ``release`` joins ``g`` to ``pre``
   while the fast reset is closed. The feedback is two reset-type segments on a
   filtered copy of the reset gate, behind a divider of one third whose top is a
   follower and diode copy of ``shp`` and whose foot a follower and diode copy of
   ``in`` lifted by about 0.1 V, so ``shp`` sits about 0.2 V under ``in`` (0.87 V
   at ss_hot, 1.30 V at ff_hot) and the divider carries no current at the
   operating point. Its DC loop closes at all five corners and at
   ``ss_hot_rc_high``: peaking 89 to 127 ns, gain 60 to 82 mV/fC, ENC 180 to
   203 e (222 e at ``ss_hot_rc_high``), one pulse one count and ten of ten in the
   train, phase margin 78 deg or more, wake-up from a long sleep 2.3 to 3.7 us.
   It was not taken, because it misses rows that the landed circuit meets and
   leaves the others open:

   - the foot's lift follows the ratio of the pixel's own p-type source and
     n-type sink currents, so over ten mismatch samples at tt ``shp`` spreads
     37.6 mV sigma while ``g`` - ``ref`` spreads 0.9 mV; the ``trim`` bench gives
     3,590 e sigma untrimmed, every sample switches, three of ten outside the
     trim's range;
   - linearity 11.8 to 12.7% at ff_hot, where the 4 fC pulse reaches 1.6 V and the
     mirror's output side leaves saturation;
   - ``ref`` is caught about 11 mV under ``in`` at the cut, while the pair's tail
     still settles and draws gate charge, so the woken baseline sits 68 mV under
     the operating point and walks back through the filter: 0.9 mV from 4 us to
     1 ms at tt, 8.9 mV at ff_hot; after a 2 us sleep the first pulse is 24 to 27%
     off at ss_cold and no hit follows at ss_hot;
   - undershoot 4.9 to 6.6% at ss_hot, since the foot's follower on ``in`` passes
     the pulse into the feedback.

   On the way, a lift by a current through poly turned each percent of that
   current's mismatch into about 8 mV at ``shp``; shifts from followers alone
   either put ``shp`` above ``g`` or varied by 0.6 V over the corners against a
   window of about 0.1 V; three feedback segments behind a divider of one half
   undershot by 18 to 28% from the segments' channel; segments on ``fbgate``
   compressed the 4 fC pulse by 4.3%. ``layout/core.py``, with its shaper rows
   picking the new devices and the low-threshold n-type device added to its
   generators, drew this shaper with DRC and LVS clean (23,257 um2).

Fourth shaper, second attempt: a lift from two thresholds at one current
   The same shaper with each level shift built as a low-threshold follower and a
   regular-threshold diode on one source, their currents made equal by a local
   p-type mirror, so each lift is a difference of two thresholds at one current,
   about 0.12 V (0.108 to 0.133 V over the corners), and depends on no ratio of
   bias currents; ``shp`` sits about 0.38 V under ``in`` (scratch runs of the
   schematic with estimated wire loads). Against the first attempt: linearity
   0.2 to 2.5% at every corner (0.36% at ff_hot, 0 nA), undershoot 4.2% at ss_hot,
   and over ten mismatch samples at tt the ``trim`` bench gives 1,306 e sigma
   untrimmed, every sample inside the trim's range and 97.6 e after trim, with
   ``trim_code_reach`` still missed (-6.2 to 32.5 codes). Short sinks on the
   level shift let its filtered gate settle before the release, so at tt ``ref``
   is caught 1.5 mV low instead of 13 and the woken baseline lands on the
   operating point; they were widened again when the peaking reached 141 ns at
   ff_cold. Peaking 89.8 to 125.6 ns, gain 62 to 84 mV/fC, phase margin 74 deg
   or more, DC loop closed at the five corners and at ss, 1.7 V, 70 C with
   passives high. It was not taken either:

   - ``shp`` follows ``in`` one for one whatever the divider's ratio, since both
     ends of the divider are copies and the loop holds the feedback node at
     ``in``; ``in`` spreads 11.1 mV sigma between samples (the preamplifier's
     input device and sink), about 1,000 e on its own. Meeting 500 e needs a foot
     that amplifies ``in`` by about 1.5 against a fixed level, or a preamplifier
     whose ``in`` spreads less;
   - ENC 218 e at ss_hot and 208 e at ff_hot, over the 200 e budget (the foot's
     follower and its sinks give 12% of the output noise power at ss_hot);
   - at ss_hot the release comes while ``pre`` is 100 mV off ``in``, so ``ref`` is
     caught 11 mV low, the woken baseline sits 55 mV under the operating point
     and drifts 11.2 mV over 1 ms; at ff_hot it drifts -4.5 mV as the filtered
     gates relax, and at the other corners the woken baseline sits 10 to 12 mV
     off the operating point;
   - the ``wakeup``, ``shape``, ``single_count`` and ``rate`` benches were not run
     on its final sizing.

   A regular-threshold switch joining ``g`` to ``pre``, so that ``g`` is freed
   before ``ref``, made ss_hot worse (``ref`` 12.7 mV low) and was dropped. The
   landed circuit stays the third drawing; the next step is the foot's gain on
   ``in`` and a release timed from ``pre`` reaching ``in`` rather than from the
   ramp.

Model bench at ss_hot
   The ``model`` bench fits the comparator's switching levels through a threshold
   servo on the transistors. At ss_hot, where the shaper's DC loop is open, the
   servo does not settle at code 0 and the bench gives no value, so
   ``model_agreement`` and ``model_wake_up`` are open there, and the wake timer's
   planted fault cannot be judged while ``model_wake_up`` also misses at ff_cold
   (4.07 us, following the transistors' 4.19 us; CI run at e4f93c9).

Fourth drawing of the core
--------------------------

The landed shaper is the fourth shaper above with the changes below. Figures come
from single benches with ``signoff sim`` on the extracted core unless an entry
names the schematic, and the closing figures from the signoff run named in the
datasheet.

Benches ran every corner at 1.8 V
   Every plain deck began with ``.param vdd=1.8 vddd=1.8``, after the corner's own
   ``vdd`` and ``vddd`` lines, and ngspice keeps the last definition of a
   parameter, so the ss corners ran at 1.8 V instead of 1.7 V and the ff corners
   at 1.8 V instead of 1.9 V. No figure of an earlier section at a corner other
   than tt was taken at its stated supply. The decks now take both from the
   corner. At a true 1.7 V the fourth shaper woke in 2.2 us at ss_hot (schematic).

Mirror gate held behind a filter
   With the mirror's output gate filtered and cut after the wake-up, the mirror
   no longer followed the tail: a step of 1 mV on the tail's gate moved ``shp`` by
   -8.1 mV at tt (DC sensitivity from a scratch deck), and the tail's gate relaxed
   by 2.9 mV over 1 ms, so the baseline drifted 23 mV at tt and 38.7 mV at ss_hot
   (``drift``, schematic). With the mirror on its own diode the sensitivity is
   -0.32 mV/mV and the drift 0.5 to 1.9 mV.

Sink gate cut from its diode
   The tail and the level shift's sinks sat on a gate filtered from ``ib_fb`` and
   cut after the wake-up. At ss_cold it was still 15 mV from its diode when cut
   and relaxed over milliseconds: 18.1 mV of drift. On ``ib_fb`` directly the
   drift met 3 mV, but ENC reached 250 e at ff_hot. The gate now sits behind
   three poly pieces that are never cut, about 0.3 us with the gates they feed.

The copy of shp coupled into in
   The first drawing of this shaper ran the copy ``y`` past ``in`` (7 fF) and
   ``shp`` past ``pre``. Since ``y`` swings with ``shp``, about eight times ``pre``
   and inverted, those few fF act as a negative feedback capacitor larger than
   Cf: phase margin 35 deg for the preamplifier and 22 deg for the shaper, gain
   155 mV/fC and peaking 148 ns at tt, against 87 ns on the schematic. The layout
   script now keeps ``shp``, ``y``, ``ret``, ``md`` and the copy's inner nodes
   apart from the quiet nets as it does the switching ones: 92 and 77 deg.

Shaper loop injected into a missing node
   The ``shaper_loop`` bench injected at ``xc.xshp.g``, the schematic's name. On
   the extracted core that node does not exist, so ngspice made a new node with
   the source alone on it, and the figure came from that node. It now injects at
   ``xc.xshp_g``. The shaper phase margins of earlier extracted runs (97 deg and
   more) measured nothing.

Linearity at ff_hot
   With the mirror on its own diode the gain rose to about 100 mV/fC, and at
   1.9 V, 70 C the 4 fC pulse took ``y`` to 1.65 V, where the copy's p-type
   mirror at l=4 left saturation: 4.4 to 6.1%. At l=1 it keeps saturation; the
   rest came with the wider C2 below.

Foot follower on in
   The foot's follower put 32 um2 of gate on ``in`` and carried ``in``'s noise into
   the feedback: ENC 229 e at tt, 250.3 e at ff_hot and 258.6 e at ss, 1.7 V,
   70 C with passives high. From ``ref`` it gives 178.6 and 197.9 e there. Twice
   the tail current shortened the peaking to 48 to 62 ns, and long sinks
   (w=6.4, l=4) left ``shp`` at 0.43 V 4 us after a wake-up at ss_cold; neither
   was kept.

Peaking time from the wiring
   Without the estimated wire loads the schematic peaked at 58 ns and the
   extracted core at 68 to 90 ns, so the peaking time followed the wiring. A
   3.6 x 3.6 um MIM on ``shp`` now sets the amplifier's rise.

Slow lobe after the peak
   With C1 at twelve units (twice Cf) the drawn core's pulse came back from above
   with a lobe of 6.3 mV, a tenth of the peak, 0.4 us after it, and the ``shape``
   bench found no return to the baseline. The drawn wiring adds 7.7 fF across Cf
   and 21.7 fF across C1, and the reset and its copies do not see the same
   voltages, so twice Cf is not the balance. Fourteen units with C2 at 2.2 x 2.2 um
   balanced it (undershoot 1.3 to 4.2% at the five corners) but moved the
   wake-up: ``pre`` fell to 0.29 V while the park let go at ss_cold, and the
   baseline 4 us after ``en`` sat 23.4 mV off its final level there and 10.9 mV at
   ff_cold. Thirteen units with C2 at 2 x 2 um leave an undershoot of 0.1% at tt.

Baseline still settling 4 us after en at the cold corners
   The release ramp charges 9 x 9 um through a mirror of ``ib_cas``; at ff_cold it
   reached vdd only 4 us after ``en``, long after its switches had turned off, and
   its last volt coupled into ``in``, ``pre`` and ``g`` through their overlap
   capacitance: ``pre`` fell 15 mV between 3 and 4 us and came back by 6 us, so
   the baseline at 4 us sat 4.7 mV (ss_cold) to 30.7 mV (ff_cold, thirteen C1
   units) from its level for the rest of the exposure, which then holds to
   0.3 mV up to 1 ms. Attempts:

   1. The ramp to the switches through two inverters, so that all open at once at
      mid-supply: at ss_cold ``shp`` then sat at the rail 4 us after ``en`` (75 to
      253 mV from its final level).
   2. A release timer of 7.5 x 7.5 um, so that the ramp ends sooner: ``shp`` again
      at the rail 4 us after ``en`` at ss_cold (650 mV off), since the release then
      comes before the preamplifier has settled from the park.
   3. A later cut of the feedback segments' filter (shaper timer 10 x 10 um): 24 mV
      at ss_cold, rising over the exposure.
   4. No switch from ``g`` to ``pre``: 15 mV at ff_cold and 19 mV at ss_cold.
   5. The ramp latched to vdd by a p-type device once an inverter on it trips, as
      the bypass timer does: the switches still turn off on its slow part, and the
      rest comes at once. 1.4 mV at ff_cold and 2.9 mV at ss_cold (``drift``), the
      wake-up 3.72 and 3.14 us, but 12.9 mV at ff_hot: there the latch's
      inverter tripped before the switches had turned off, so ``ref`` was cut hard
      5.4 mV under ``in`` and crept back over the exposure.
   6. The same latch with an inverter that trips high (p-type w=1 l=0.5, n-type
      l=8): 0.32 to 2.86 mV at the five corners, worst at ff_hot (signoff run at
      8c49501). This is the landed circuit. A p-type device of w=2 gave 2.69 mV at
      ff_hot and was not taken.

Linearity at ff_hot after the last drawing
   The signoff run with the first latch met the linearity at every corner (1.45%
   at worst). With the inverter that trips high, and the layout's placement that
   came with it, the 4 fC pulse at ff_hot with 1 nA is 1.6% under the 2 fC gain
   and the row misses at 3.24%; no circuit in the signal path changed between the
   two runs. The fifth drawing below mends it at its cause.

Fifth drawing of the core
-------------------------

The landed core is the fourth drawing with the changes below. Trials ran on the
extracted netlist of a drawing with one element added, removed or resized (scratch
copies of a bench's run folder); the closing figures come from the signoff run
named in the datasheet.

Linearity at fast devices and 70 C
   At ff, 1.7 V, 70 C with passives low and 1 nA the fourth drawing missed by
   4.62% (3.12% with no leakage), and at ff_hot by 3.24%; ``make crossings`` did
   not run the linearity bench, so the first of these was never seen. It now
   does. Each 0.4 fC added 38.3 to 38.7 mV up to 2 fC and less above, so the top
   compressed and tilted the line: the two feedback segments conduct more as the
   pulse lifts ``ret`` above their gate, and the output mirror nears the end of
   its saturation at the top. Attempts, at ff, 1.7 V, 70 C with 1 nA:

   1. The copy mirror three times wider: 4.55%; the output mirror (w=12 l=4)
      three times wider: 4.18%.
   2. 1 pF from the segments' gate to ``ret``: 4.20%. The gate tied to the
      segments' midpoint ``f1`` by 1 pF, so that it rises by half the drop across
      them: 3.33% (300 fF 3.49%, 100 fF 3.80%).
   3. With 300 fF to ``f1``, the output mirror at w=8 l=2 (the same area as 4/4,
      half the saturation voltage): 1.37%, and 0.50% with no leakage. Drawn, the
      capacitor over the quiet rows took 14 fF from ``g`` under its top plate, a
      feedback capacitor that swings (68 mV/fC at tt against 82); as a row device
      of 24 x 6 um, with C2 at 2.5 x 2.5 um, the linearity held at the five
      corners (2.27% at worst), but after a long sleep at ss_cold the first pulse
      was 14% small and did not fire: the capacitor carries the midpoint's
      settling after the filter's cut onto the held gate. The undershoot reached
      9.2% at ss_hot, and at tt the linearity was 2.26% against 1.25% without it.
      Not kept.
   4. The output mirror at w=8 l=2, C2 at 2.5 x 2.5 um and no capacitor on the
      gate: 0.72% at ff_hot with 1 nA on the same drawing. This is the landed
      circuit, with C1 at twelve units (below): 1.44% at worst over the five
      corners (signoff run at 24aed91) and 2.27% at ff, 1.7 V, 70 C with 1 nA
      (``make crossings``, same circuits).

The strobe's pedestal
   The fourth drawing ran the strobe's buffered line past ``g`` (0.22 fF), so each
   strobe edge put about 0.4 fC into the shaper's summing node: the new ``inject``
   bench gave 15.8 mV at a strobe edge with equal levels, and a 1 fC step read as
   0.85 fC at tt. With ``g``, the sink gate's filter and the pole-zero line kept
   apart from the switching nets in the routing channels, 0.07 fF remained where
   the strobe's spine crossed the lines of ``g``, ``fbf``, ``fbgate`` and ``pre``
   at the top of the core: 5.5 mV, and with these four removed from the extracted
   netlist 0.26 mV. The layout script now places a spine clear of the lines of
   nets it keeps apart from in the channels it passes, and orders a spine's own
   line in its end channel so that it crosses none of them. ``g`` ran up the whole
   core to its bypass in the switching rows, beside the spines of ``y`` and
   ``shp``; the bypass now sits beside the pair, and ``g`` no longer runs beside
   ``y``.

Gain and pole-zero balance after the rerouting
   With less swinging wire on ``g`` the gain rose to 96.6 mV/fC at tt and the
   4 fC top at ff, 1.7 V, 70 C to 452 mV: 4.84% again. C2 at 2.5 x 2.5 um brings
   the gain to about 80 mV/fC at tt (2.35 um: 84.8 mV/fC; 2.2 um: 89.7 mV/fC). The
   undershoot then reached 5.9% at ss_hot with 4 fC and 1 nA: with thirteen C1
   units, and the drawn 16 to 24 fF from ``pre`` to ``g`` across them, the
   pole-zero network overcompensates. Twelve units (twice Cf) gave 3.1% on the
   same drawing (12.5 units 4.6%).

Trim after the redraw
   In the signoff run at 24aed91 one of the 30 mismatch samples at tt (sample 18)
   sits 3.1 sigma under the mean of the untrimmed threshold (-727 e against 1,468
   to 5,876 e for the others) and needs a code 2.9 codes below the DAC, so the
   dispersion after trim is 166.2 e (120 e) and the trim range misses. The
   untrimmed threshold's mean and sigma are those of the fourth drawing (sigma
   1,358 against 1,361 e, ideal code -11.0 to 39.7 against -12.4 to 39.7 codes),
   and in the run on the cut with the capacitor on the feedback gate every sample
   lay inside the DAC, as the fourth drawing's had: the samples are other draws of
   the spread of ``trim_code_reach``, listed since the third drawing. Why the draws
   differ between drawings was not traced.

