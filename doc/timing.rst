Timing
======

CI must end within 60 minutes on a machine that may have only two cores. The
table holds the wall time of each step, measured on a fresh clone of the named
commit on the design machine (8 cores, AMD EPYC). The ``make`` time includes
making the virtual environment and installing the package from PyPI. The
``.ci/run`` row was measured with ``taskset -c 0,1`` and an unset HOME, and it
covers ``make test`` (build, pytest, ``signoff run`` and the guard-ring check).

.. list-table::
   :header-rows: 1

   * - Step
     - Cores
     - Wall time
     - Commit
   * - ``make`` from a fresh clone
     - 8
     - 19 s
     - 1b42f27
   * - ``signoff run signoff/telescopic_ota.toml``
     - 8
     - 11 s
     - 1b42f27
   * - ``.ci/run``
     - 2
     - 60 s
     - 3b04349

At 3b04349 the layout cells are ``input_pair``, ``ncascode_array``,
``pload_array`` and ``cmfb_caps``, and the specification has no bench yet, so
``signoff run`` spends its time in DRC, LVS, extraction and the four faults.
The pytest share of ``.ci/run`` is 21 s. About 4 s of it is the one ngspice run
that holds the unit capacitor against the kit's model, and 15 s is the
guard-ring tests on their own, which run KLayout once a case and build and
damage copies of the three ringed cells (timed apart on the same two cores).
The LUT decks, the sizing flow, the benches and the prediction comparison are
not measured yet. The architecture plan, section Time budget, expects them to bring a
two-core run to about 32 minutes, and the table will be renewed as each step
lands.
