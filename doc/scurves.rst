Threshold scans
===============

``make scurves`` fits the channel model to block runs of the extracted core at tt
(``make model-params``, which writes ``model/params_tt.txt``), then scans the
threshold on the model through the sequencer in Icarus Verilog. Each point fires
100 strobes of the injected charge at a fixed noise seed and reads the count back
through ``sdo``, as a tester would. The hit fraction against ``vth`` is fitted
with ``pixelfront.scurve.fit_scurve`` (falling edge), and the 50% point and the
width are converted to electrons with the model's own gain.

Run of ``make scurves`` on the circuits of commit 5313132 (model parameters in
``model/params_tt.txt``), trim code 16, 17 thresholds over plus and minus four
noise sigmas:

=================  ==================  ===================  ===================
injected charge    50% point           width                source
=================  ==================  ===================  ===================
1 fC (6242 e)      6188 e, +- 7 e      141 e, +- 7 e        model
2 fC (12483 e)     12331 e, +- 7 e     138 e, +- 7 e        model
=================  ==================  ===================  ===================

The transistor ENC of the same run (``.noise`` over the gain of the 1 fC
transient, extracted core at tt, no leakage) is 135.7 e, and the model's noise
term is 137.1 e. The widths agree with both within their uncertainty. The 50%
points sit 0.9 and 1.2% below the injected charge. The cause was not separated in
this run; the strobes come every 4 us, with the opposite charge of each falling
strobe 2 us after its pulse, and the model's pulse undershoots by 42%, so the tails
of earlier strobes are the first suspect. The plot is ``doc/curve_scurves.png``.

The scans do not yet cover the untrimmed spread of many pixels, which needs the
mismatch samples of the trim search as model parameters.
