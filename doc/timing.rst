Timing
======

CI must end within 60 minutes on a machine that may have only two cores. The
table holds the wall time of each step, measured on a fresh clone of the named
commit on the design machine (8 cores, AMD EPYC). The ``make`` time includes
making the virtual environment and installing the package from PyPI. The
``.ci/run`` row was measured with ``taskset -c 0,1`` and an unset HOME, and it
covers ``make test`` (tables, netlists and layouts, pytest, ``signoff run`` and the
guard-ring check).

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
   * - ``make lut`` (45 sweep decks and the mismatch deck)
     - 8
     - 57 s
     - f296fdf
   * - ``make lut``
     - 2
     - 2 min 46 s
     - f296fdf
   * - ``.ci/run``
     - 2
     - 3 min 59 s
     - f296fdf
   * - ``.ci/run``
     - 2
     - 3 min 59 s
     - 5dfba25
   * - ``.ci/run``
     - 2
     - 3 min 45 s
     - 4623069
   * - ``make test`` with the tables already built
     - 8
     - 61 s
     - 6c51741
   * - ``arcgm size`` on the committed spec, tables built
     - 2
     - 3.8 to 4.7 s
     - 43a1834
   * - ``.ci/run``
     - 2
     - 6 min 14 s
     - 43a1834
   * - ``.ci/run``
     - 2
     - 7 min 31 s
     - 983f7a6
   * - ``arcgm optimize`` on the committed spec, tables built
     - 8
     - 84 s
     - 8aeb790
   * - ``arcgm optimize`` on the committed spec, tables built
     - 2
     - 138 s
     - 8aeb790
   * - ``.ci/run``
     - 2
     - 8 min 10 s
     - 1281f21
   * - ``signoff run signoff/telescopic_ota.toml`` with the benches
     - 8
     - 43 s
     - 601a443
   * - ``.ci/run``
     - 2
     - 11 min 21 s
     - 49821ce
   * - ``arcgm lut --noise`` (the ten noise decks)
     - 2
     - 42 s
     - 544a5d2
   * - ``arcgm optimize -j 2`` on the committed spec, tables built
     - 2
     - 5 min 52 s
     - 544a5d2
   * - ``make compare``
     - 4
     - 37 s
     - 31e72d6
   * - ``.ci/run``
     - 2
     - 19 min 6 s
     - 31e72d6
   * - ``arcgm optimize -j 2`` on the committed spec, tables built, other runs
       on the six other cores
     - 2
     - 13 min 25 s
     - 9f95041
   * - the same search, seed 1, in ``studies/optimizer_seeds.py -j 4``
     - 8
     - 9 min 34 s
     - e450289
   * - ``.ci/run``, another ``.ci/run`` on two other cores
     - 2
     - 25 min 7 s
     - 243e577

The two ``make lut`` rows were taken in a clone whose virtual environment was
already made, with ``build/lut`` removed first. One sweep deck takes about 6 s
on one core, of which about 4.5 s is loading the kit's model library, and the
mismatch deck about 14 s. The architecture plan, section Time budget, expected
about 3 minutes for the tables on two cores.

In the two-core run at 5dfba25, ``signoff run`` reports 2 s for pex, 2 s for
lvs, 4 s for drc and 14 s for the five faults, and pytest takes 41 s.
``make check-floating``, which extracts the four cells again, took 2.0 s on
the same two cores in the same clone afterwards.

In the two-core run at 43a1834, pytest takes 1 min 56 s against 41 s at
5dfba25, and ``signoff run`` reports 28 s for the six faults. On 8 cores the
longest tests are the two headroom cases (11 s and 9 s, each bisecting the
verdict 20 times), then the direct ngspice runs of 4 to 6 s each. At 983f7a6
the hand checks, the half circuit in ngspice and the input cases of the sizing
flow bring the two-core run to 7 min 31 s.
The sizing flow itself takes under 5 s, against the 2 minutes that the plan
allows for sizing with one ngspice check. From 8aeb790 ``make`` runs
``arcgm optimize`` instead, 240 trials of the same flow in four worker
processes (two on two cores), and the unit tests of the optimiser run short
searches of their own. In the two-core run at 1281f21 pytest takes 2 min 20 s
and the faults of ``signoff run`` 23 s.

From 601a443 signoff runs the eight benches of the whole OTA at the five
corners, on the schematic until the OTA is routed, with 30 mismatch samples
for the offset, and the two sizing faults simulate their rows again. In the
two-core run at 49821ce the spec check took 84 s and the eight faults 31 s,
and pytest took 3 min 22 s. The test files that run our own bench decks
(``test_swing``, ``test_loop_margin``, ``test_cmfb_gain``, ``test_cmfb_probe``,
``test_slew_rate`` and ``test_bench_runner``) took 35 s together on 8 cores.
On 8 cores at 601a443 the spec check took 24 s and the faults 18 s. One run of
the step bench, the longest, takes 8 to 10 s on one core.

At 31e72d6 the third review's mends add three steps. ``make lut`` also builds
the noise table (42 s of its time on two cores), the optimiser's flow reads
every mirror at its own VDS and the noise table, so ``arcgm optimize`` takes
5 min 52 s on two cores against 138 s at 8aeb790, and ``make test`` ends with ``make compare``, which runs 19
ngspice decks. In the two-core run pytest took 4 min 1 s, the spec check of
``signoff run`` 66 s and its eight faults 99 s, since the gbw fault's command
now runs the comparison as well. The whole run took 19 min 6 s, within the
60 minutes.

At 9f95041 the search adds a polish of 1200 trials after the 240 of TPE
(``optimizer.rst``, Polish), and ``arcgm optimize`` takes 13 min 25 s on two
cores, against 5 min 52 s at 544a5d2. The lookup curves are kept by grid
point, which brings a trial whose neighbours were sized before from about
1.2 s to about 0.75 s of one core. Eight cores save little, 9 min 34 s for the
same search, because the batches of the polish often hold fewer than four new
trials and TPE's own sampling runs in the main process. pytest gains the two
short searches of ``tests/test_optimize.py`` that compare seeds, about 2 min
20 s on two cores.
In the two-core run at 243e577 the optimiser took 13 min 39 s of the 25 min 7
s (read from the clone's file times), pytest 5 min 35 s, the spec check of
``signoff run`` 52 s and its eight faults 73 s.

At f296fdf the layout cells are ``input_pair``, ``ncascode_array``,
``pload_array`` and ``cmfb_caps``, and the specification has no bench yet, so
``signoff run`` spends its time in DRC, LVS, extraction and the four faults.
The pytest share of ``.ci/run`` is 34 s, and ``make lut`` takes most of the
rest. The plan expects the whole flow to take about 32 minutes on two cores, and
the table will be renewed as each step lands.
