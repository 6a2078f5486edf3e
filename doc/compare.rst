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

Each ngspice run has its own folder under ``build/compare/`` and one thread,
and ``-j N`` sets how many run at once (by default, the CPUs that the process
may use). The offset deck runs longest, about 135 s on one core, since its
operating point needs true gmin stepping. The whole comparison took 1 min
58 s on two cores (``taskset -c 6,7 make compare``).

Results
-------

From ``taskset -c 6,7 make compare`` at af33cf7, after ``make
views-from-sizing``. The ratio is measured over predicted, and the gain
shows measured minus predicted.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - fast_cold
   * - gm1 (mS)
     - 0.536 / 0.550, 0.976
     - 0.448 / 0.457, 0.981
     - 0.622 / 0.641, 0.970
   * - GBW (MHz)
     - 138.1 / 135.0, 1.023
     - 112.8 / 112.3, 1.005
     - 164.1 / 157.4, 1.042
   * - DC gain (dB)
     - 73.69 / 73.58, +0.11
     - 71.26 / 72.07, -0.81
     - 74.67 / 73.74, +0.93
   * - Phase margin (deg)
     - 78.5 / 68.7, 1.143
     - 79.0 / 69.3, 1.140
     - 77.9 / 68.3, 1.141
   * - Slew rate (V/us)
     - 80.8 / 94.6, 0.854
     - 76.0 / 94.6, 0.803
     - 85.5 / 94.5, 0.904
   * - Input noise (nV/rtHz)
     - 12.30 / 8.28, 1.486, FAIL
     - 15.94 / 10.44, 1.526, FAIL
     - 9.82 / 6.78, 1.449, FAIL
   * - Supply current (uA)
     - 71.32 / 73.55, 0.970
     - 71.82 / 73.55, 0.976
     - 70.77 / 73.55, 0.962
   * - sigma(Vos) (mV)
     - 2.393 / 2.009, 1.191
     -
     -
   * - Area (um2)
     - 2883.5 / 2883.5, 1.000
     -
     -

The comparison fails today on the input noise, which is 45 to 53 percent
above its prediction at all three corners. The sizing flow takes the
long-channel gamma of 2/3, and the kit's models give more thermal noise at
these lengths (see the whole OTA's results in ``ota.rst``).

The phase margin is 14 percent above its prediction at every corner, and the
slew rate 10 to 20 percent below it, with slow_hot the closest to the bound.
The 30 copies give a sigma(Vos) of 2.39 mV, where signoff's own 30 samples,
each with its own seed, give 1.56 mV. A sigma from 30 samples is known to
about 13 percent, so the two sets lie about 2.3 of their combined standard
errors apart, more than we would expect. Both are within 30 percent of the
predicted 2.01 mV. The first copy gives
the same offset as signoff's sample with seed 1 (-0.2536 mV).

The bound tells the corners apart only just. With slow_hot's measurements
under fast_cold's predictions, GBW reads 0.717 and passes, and gm1 fails at
0.699 along with the noise. The other way round, gm1 and GBW both fail.
