Predictions against ngspice
===========================

``arcgm size`` and ``arcgm optimize`` size ``telescopic_ota`` from the lookup
tables and write what they predict for it into
``designs/telescopic_ota/sizing.toml``, under ``[predictions.typical]``,
``[predictions.slow_hot]`` and ``[predictions.fast_cold]`` (tt at 27 C, ss at
125 C, ff at -40 C). ``make compare`` runs ``checks/compare.py``, which holds
these figures against our own ngspice runs on the schematic of the committed
sizing. It runs in ``make test`` after signoff and the other checks.

The predictions that it holds are made afresh by the arcgm package that it
imports (``size.predictions_of``), from the sizing file's own devices and the
optimiser's choices that wrote it. The check also fails when the file's
``[predictions.*]`` tables differ from these by more than the five digits that
the file keeps, so a stale file can't pass. The ``gbw_without_two_pi`` fault
runs the same script with a patched copy of the package on the path. The
copy then predicts a GBW 2 pi times too high for the committed devices, and
the script runs the checkout's own benches and netlists whichever copy of
arcgm is imported (``benches.use_checkout``).

What it measures
----------------

The decks are the benches that signoff runs, built by ``arcgm/benches.py`` with
the kit at the corner and the netlists in ``build/netlist/``. So the netlists
must come from the sizing file as it stands (``make views-from-sizing``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Value taken
   * - ``gm1_ms``
     - ``.op`` of the op bench's setup in phase 1, printing gm of every M1
       finger of ``input_pair``
     - gm summed over the fingers of one side, the mean of the two sides
   * - ``gbw_mhz``
     - ``benches/ac.sp``, ``gbw_mhz``
     - the smaller of the two clock phases
   * - ``dc_gain_db``
     - ``benches/ac.sp``, ``gain_db``
     - the smaller phase
   * - ``phase_margin_deg``
     - ``benches/loop.sp``, ``pm_deg``
     - the smaller phase
   * - ``slew_rate_vus``
     - ``benches/step.sp``, ``sr_vus``
     - as printed
   * - ``input_noise_nv``
     - ``benches/noise.sp``, ``vn_nv``
     - the larger phase
   * - ``supply_current_ua``
     - ``benches/op.sp``, ``idd_ua``
     - the larger phase
   * - ``offset_sigma_mv``
     - one deck with 30 copies of the offset bench, typical only
     - sample standard deviation of v(outp) - v(outn) over the copies
   * - ``area_um2``
     - ``build/gds/telescopic_ota.gds``, typical only
     - width times height of the top cell's bounding box

The offset deck wraps the DUT, its load, the common-mode servo and the
feedback of ``benches/offset.sp`` in a subcircuit of ours and places it 30
times, each copy on its own line. The supply and the clocks are shared. The
kit draws mismatch for each instance when ``mc_mm_switch`` is 1, so every
copy draws its own, from the one fixed seed of the deck. Copies that printed
the same offset would mean that they drew none, and the check then fails.

A figure fails when its measurement is more than 30 percent from its
prediction, and the gain fails when it is more than 3 dB away. A figure that
can't be judged also fails: a missing netlist, bench or GDS, a run that
fails, a value printed too few times or not as a number, or a figure that the
sizing file does not predict. The check prints a line for each figure and
corner, writes the same table to ``build/compare/compare.csv`` and ends with
``compare: PASS`` or ``compare: FAIL (N figures outside)``.

``make compare`` puts the checkout first on the Python path, so that the
checkout's own arcgm makes the predictions.

Each ngspice run has its own folder under ``build/compare/``, and ``-j N``
sets how many run at once (by default, the CPUs that the process may use),
one thread each. At 31e72d6 the whole comparison took 37 s on four cores
(``taskset -c 2-5 make compare``).

Results
-------

From ``taskset -c 2-7 make compare`` at 9f95041, on the committed sizing of
2329.8 um2. Each entry gives the measurement, then the prediction, then the
ratio of measured over predicted. For the gain the last figure is measured
minus predicted, in dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - fast_cold
   * - gm1 (mS)
     - 0.5320 / 0.5306, 1.003
     - 0.4436 / 0.4427, 1.002
     - 0.6187 / 0.6166, 1.003
   * - GBW (MHz)
     - 141.2 / 138.4, 1.020
     - 115.0 / 115.4, 0.996
     - 168.1 / 160.8, 1.045
   * - DC gain (dB)
     - 71.96 / 71.90, +0.06
     - 69.95 / 70.04, -0.09
     - 72.26 / 72.16, +0.10
   * - Phase margin (deg)
     - 83.8 / 85.4, 0.981
     - 84.0 / 85.5, 0.983
     - 83.5 / 85.3, 0.979
   * - Slew rate (V/us)
     - 92.6 / 87.3, 1.061
     - 88.4 / 87.9, 1.006
     - 96.3 / 86.3, 1.116
   * - Input noise (nV/rtHz)
     - 12.08 / 11.95, 1.011
     - 15.79 / 15.56, 1.014
     - 9.56 / 9.45, 1.012
   * - Supply current (uA)
     - 88.51 / 88.47, 1.000
     - 88.84 / 88.81, 1.000
     - 88.05 / 88.03, 1.000
   * - sigma(Vos) (mV)
     - 1.905 / 2.062, 0.924
     -
     -
   * - Area (um2)
     - 2329.8 / 2329.8, 1.000
     -
     -

Every figure is within the 30 percent bound, and every figure but one is
within the 10 percent that we aim for. The one outside is the slew rate at
fast_cold, 11.6 percent over its prediction. From slow_hot to fast_cold the
measured slew rate rises by 9 percent while the prediction falls by 2 percent.
It is listed in Listed misses, section Predictions outside 10 percent.

sigma(Vos) from our 30 copies is 7.6 percent under the prediction, within the
aim. signoff's own 30 samples of the same schematic at 9f95041 give 2.12 mV,
2.6 percent over it. A sigma from 30 samples is known to about 13 percent, so
both sets lie within one standard error. At 31e72d6, on the sizing committed
at dddb402, our set gave 0.849 and was the one figure outside the aim.

Before the mends of the third review (``design_review.rst``) the same check
at af33cf7, on the sizing of 2883.5 um2, gave noise 1.45 to 1.53 times its
prediction (failing), slew rate 0.80 to 0.90, phase margin 1.14, gm1 0.97 to
0.98 and supply current 0.96 to 0.98.

The bound tells the corners apart only just. With the af33cf7 figures,
slow_hot's measurements under fast_cold's predictions gave a GBW ratio of
0.717, which passes, and gm1 failed at 0.699. ``tests/test_compare.py`` keeps
that case with those figures.
