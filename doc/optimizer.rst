Optimiser
=========

``arcgm optimize`` writes the committed sizing file. It searches the designer's
choices of ``designs/telescopic_ota/spec.toml`` for the sizing whose whole-OTA
floorplan has the least bounding box, runs the sizing flow (``doc/sizing.rst``)
once for every trial, and keeps only trials whose predicted figures sit inside
guard bands at all five corners. ``make`` runs it after the tables and before
the netlists and layouts, and ``make test`` fails when the file differs from
the committed one.

The objective is the footprint that the layout generator itself reports for
``telescopic_ota``, not a sum of W*L. The generator draws every cell in memory
and places them (section Floorplan below) without writing a GDS, which takes
about 40 ms for the committed sizing at 8aeb790. A whole trial, with the sizing flow and
the node-capacitance estimate, took 1.4 s of one core on average in the
benchmark below. The mended predictions of the third review (mirrors at their
own VDS, the noise table) raised that to about 2.5 s.

Search space
------------

The search has two phases, both set in the spec's ``[optimizer]`` table: 240
trials of Optuna's TPE sampler with seed 1, then a polish of 1200 further
trials around the best of them (section Polish below). Both choose among:

.. list-table::
   :header-rows: 1

   * - Choice
     - Values
   * - input pair flavour
     - nfet_01v8_lvt or nfet_01v8
   * - L of M1 and M4
     - 0.5, 0.6, 0.8, 1.0, 1.25, 1.5 or 2.0 um
   * - L of M2 and M3
     - 0.33, 0.4, 0.5, 0.6, 0.8 or 1.0 um
   * - L of M5, and of the reference and the two sinks in its row
     - 1.0, 1.25, 1.5, 2.0, 2.5, 3.0 or 4.0 um
   * - gm/ID of M2, M3 and M4
     - 10 to 22, 8 to 18 and 6 to 16 per volt, in steps of 0.5
   * - GBW margin
     - 1.15 to 1.6, in steps of 0.01
   * - slew margin
     - 0.05 to 0.4, in steps of 0.01
   * - bias unit current
     - 2 to 8 uA, in steps of 0.5

The flow derives the rest from these: I_T from the slew rate, gm1 and so the
gm/ID of M1 from the GBW, and every finger count from W/L at the row's finger
width. The lengths are those of the tables, so no length is interpolated
between bins. ``vicm``, ``vocm`` and the CMFB capacitors stay at the spec's
values. The first trial of every run is the spec's own choices, and trials are
asked in batches of four and told to the sampler in order, so the result does
not depend on the number of worker processes (``-j``).

Polish
------

TPE alone does not converge in 240 trials. With the mended predictions, seeds
1 to 6 of the sampler alone found least footprints from 2426.9 to 2999.2 um2,
23.6 percent apart (runs of ``optimize.search`` on one core each, at
3782f96's code), and each seed found its best late in the run (trials 151 to
232). The polish takes the best trial and descends from it. It looks at the
neighbours of the point in an order drawn from the seed: the other input
flavour, the next table length either side of each length, and each gm/ID,
margin and bias current moved by one and by four of its steps either side. It
moves to the best of the first batch of four neighbours that holds a better
trial, and stops where no neighbour is better. A kick then moves three
choices of the best point at random, a category to any of its values and a
float by up to eight steps, and a descent runs from there. The better end is
kept, and the kicks go on until the polish has spent its trials. A point
already tried costs nothing, and the same seed gives the same trials with any
worker count.

An infeasible trial ranks behind every feasible one (section Guard bands), so
a descent stays inside the bands once it has a feasible point, and a descent
from an infeasible best trial first looks for fewer missed bands.

Guard bands
-----------

A trial is feasible only when every prediction is inside its band at every
corner, and the footprint inside the band of the area target. Each band is a
target of the spec moved by a ratio or an offset, which the spec file gives
once in ``[optimizer.guard_bands]``, with the reason beside it. A band may
name the one corner where it is judged. The optimiser refuses a margin that
would loosen its target, a target without a band and a band that names no
target, so a designer's own spec gets bands in proportion to its own targets.
Our spec gives these:

.. list-table::
   :header-rows: 1

   * - Band
     - Figure
     - Target
     - Margin
     - Limit
   * - offset_sigma
     - predicted sigma(Vos)
     - 3 mV
     - ratio 0.8
     - at most 2.4 mV
   * - gbw
     - GBW at slow_hot with the MIM capacitors 11.5 percent high and the
       wiring estimate
     - 100 MHz
     - ratio 1.1
     - at least 110 MHz
   * - dc_gain
     - DC gain
     - 60 dB
     - offset 3 dB
     - at least 63 dB
   * - phase_margin
     - phase margin
     - 60 deg
     - offset 5 deg
     - at least 65 deg
   * - supply_current
     - supply current
     - 100 uA
     - ratio 0.92
     - at most 92 uA
   * - area
     - floorplan footprint
     - 3000 um2
     - ratio 1
     - at most 3000 um2

The bands leave room for what the predictions do not hold: a 30-sample sigma
reads up to 1.26 times high, extraction adds wiring, and the high MIM corner
loads the output more (finding R6 of ``doc/design_review.rst``). A trial that
the flow refuses (headroom, saturation margin at a corner, a sizing step, a
bias outside the tables, a generator refusal) is an infeasible trial with its
reason, never a crash. Each missed band adds a penalty of 1e5 to the value
that the sampler sees, so TPE ranks every feasible trial ahead of every
infeasible one. ``tests/cases/sizing/spec/slower_heavier_load.toml`` asks
for 50 MHz and 40 V/us into 1 pF with the same ratios and offsets, so its gbw
band is 55 MHz, and its first trial is feasible.

``arcgm optimize`` prints a progress line per trial and, at the end, the
trials by outcome (feasible, or the first band missed, or where the flow
stopped). It writes the best feasible trial with its footprint, its choices
(``[optimizer.choices]``), the trial counts of both phases, and each band's
target, margin, limit and worst value. When no trial is
feasible it ends with ``no feasible sizing in N trials`` and names the band
that trials missed most often. Where no trial reached the bands, it names what
stopped the flow most often and prints the first such trial's reason, such as
the headroom terms that fail with their numbers, or the input pair's gm/ID
against its range of 3 to 25 /V. When every trial stops at the headroom
budget, it adds the advice to use a folded cascode, as ``arcgm size`` does.
``make test`` checks the committed file by sizing its recorded choices again,
as well as by rerunning the search.

``--stretch`` adds the bands of the stretch rows, which our spec gives ten
percent of room: swing at least 1.1 Vpp, input noise at most 13.5 nV/rtHz
and slew rate at least 88 V/us.

Floorplan
---------

The floorplan places the four cells of the signal path (``pload_array``,
``ncascode_array``, ``input_pair``, ``tail_bias``) top to bottom in shelves,
and the two CMFB cells (``cmfb_caps``, ``cmfb_switches``) at the end of a
shelf or in a shelf of their own. Every way of cutting the signal path into
shelves is tried with every home of the CMFB cells (104 arrangements), and
the one with the least bounding box whose sides are within 3:1 is kept.
Between two neighbours the generator reserves a routing channel of 1.28 um
plus one 0.42 um track for every net that has a pin on both sides of it. The
two margins of 0.64 um also keep the 1.27 um that two n-wells need. Nothing is
routed yet, so the channels are an estimate, and the whole OTA stays out of
signoff until it is routed.

For the sizing committed at 8aeb790 the floorplan was 64.82 by 44.485 um
(2883.52 um2), with ``pload_array`` and ``ncascode_array`` on the top shelf,
``input_pair``, ``cmfb_caps`` and ``cmfb_switches`` on the middle one and
``tail_bias``, the widest cell, alone at the bottom. The sizing committed at
dddb402, after the third review's mends, gave 63.17 by 44.485 um (2810.12
um2). The polished sizing committed at 9f95041 packs into two shelves of
76.905 by 30.295 um (2329.84 um2): ``pload_array``, ``ncascode_array``,
``cmfb_caps`` and ``cmfb_switches`` on top, and ``input_pair`` beside
``tail_bias`` below. Its cells cover 1589.81 um2 (``signoff run`` at
9f95041), so channels and the ragged shelf ends take 32 percent of the box. The placed
cell is clean in DRC: ``signoff run --only drc`` on a scratch copy of the
configuration in which ``telescopic_ota`` has its layout passed all seven
cells at 1281f21. LVS of the placed cell can't pass before it is routed.

Benchmark
---------

``studies/optimizer_benchmark.py`` ran the searches below at commit 8aeb790,
each with seed 1 and 240 trials, and its output is
``studies/optimizer_benchmark.txt``. The first estimate is the spec's own
choices sized once, which is also the first trial of every search. It meets
the five guard bands, but its footprint is above the area limit.

.. list-table::
   :header-rows: 1

   * - Search
     - Feasible trials
     - Least footprint (um2)
     - Against the first estimate
   * - first estimate (spec's choices)
     - misses area
     - 3503.19
     - 1
   * - TPE
     - 22
     - 2883.52 (trial 133)
     - 0.823
   * - random sampling
     - 0
     - none below the first estimate
     - 1
   * - TPE with the stretch bands
     - 0
     - 2883.52 without swing
     - 0.823 without swing

Random sampling with the same seed and trial count found no feasible sizing.
Of its 240 trials, 155 stopped at the headroom budget, and the 13 that met
every guard band but area include the first estimate, which is the least of
them. The smallest footprint of any random trial that reached the bands is
3300.02 um2, and that trial missed a guard band. TPE reached its first
feasible trial at trial 123, and the committed one at trial 133 (progress
lines of ``make`` at 8aeb790).

The stretch run found no feasible sizing either, and swing was the band
missed most often (111 trials). The best swing that any trial reached at its
worst corner is 0.843 Vpp, against a band of 1.1 Vpp and the specification's
1.0 Vpp. The predicted swing is four times the distance from ``vocm`` to the nearer
end of the output range, where M2 or M3 reaches its gain floor. In the
sizing committed at 8aeb790, at fast_hot, the lower end (node x plus the least VDS of M2)
is 0.107 V under ``vocm`` and the upper end 0.199 V above it, so the swing is
0.43 Vpp. Even with ``vocm`` centred, which the search can't move, the range
would give 0.61 Vpp there. Noise and slew rate cost no area in these
predictions, which had no flicker term then. Seven trials missed only swing,
and the least of them is the sizing then committed, at 10.44 nV/rtHz and
94.4 V/us at its worst corners. A hand-sized schematic run with an ideal
common-mode servo, reported when this step was planned and not repeated here,
missed swing (0.82 Vpp) and noise (16.3 nV/rtHz) at the hot corners and met
both only with M1 and M4 doubled.

With the mended predictions, ``arcgm optimize -j 6`` at 31e72d6's code
(seed 1, 240 trials, on six cores of the design machine) found 12 feasible
trials and wrote the sizing committed at dddb402 from trial 233, at 2810.1 um2, in 5 min
32 s of wall time and 10 min 4 s of CPU time. The other trials stopped at the
area band (103), the supply current band (45), the gbw band (13), the
offset band (3), the headroom budget (48), a sizing step (9), the generator
(5) and a saturation margin (2). The supply
band now binds often, because the tail also slews the other input's gate.

Wall time of ``arcgm optimize`` on the committed spec with the tables built,
at commit 8aeb790, on the design machine (8 cores, AMD EPYC):

.. list-table::
   :header-rows: 1

   * - Cores
     - Worker processes
     - Wall time
   * - 8
     - 4 (the batch size)
     - 84 s
   * - 2 (``taskset -c 0,1``)
     - 2
     - 138 s

Both runs wrote a file identical to the committed sizing. A trial whose
fingers are many can take much longer than the average, because the
node-capacitance estimate draws every finger; the area band is judged after
it, so such trials are paid for in full.

Convergence
-----------

``studies/optimizer_seeds.py`` runs the committed search (240 TPE trials and a
polish of 1200) at seeds 1 to 5 and prints each seed's least footprint after
the sampler and after the polish. The two-core runs below were made on the
work tree that became 9f95041 (the study prints a digest of the package and
the spec, 3df3ded105dbbf89, which is 9f95041's), each seed on its own pair of
cores with two workers and up to four seeds at once. Seed 1's row is the run
of ``arcgm optimize -j 2`` that wrote the committed sizing. The eight-core
runs are one run of the study at e450289, with four workers, the batch size,
and found the same footprints, best trials and feasible counts. The outputs
are ``studies/optimizer_seeds.txt`` (eight cores) and
``studies/optimizer_seeds_2cores.txt``.

.. list-table::
   :header-rows: 1

   * - Seed
     - TPE alone (um2)
     - With the polish (um2)
     - Best trial
     - Feasible trials
     - Wall time, 2 cores
     - Wall time, 8 cores
   * - 1
     - 2810.1
     - 2329.8
     - 386
     - 620
     - 805 s
     - 574 s
   * - 2
     - 2922.2
     - 2182.0
     - 1419
     - 497
     - 997 s
     - 777 s
   * - 3
     - 2426.9
     - 2354.1
     - 1164
     - 525
     - 530 s
     - 329 s
   * - 4
     - 2597.6
     - 2308.6
     - 310
     - 807
     - 652 s
     - 435 s
   * - 5
     - 2999.2
     - 2329.8
     - 1194
     - 573
     - 700 s
     - 530 s

Every seed evaluated 1440 trials. The polish takes every seed below the least
footprint that TPE alone found at any seed (2426.9 um2), and the spread
between seeds falls from 23.6 to 7.9 percent. It does not meet our aim of
every seed within 3 percent of the least found at any seed (2182.0 um2, seed
2). Seeds 1 and 5 end 6.8 percent above it, seed 3 7.9 percent and seed 4 5.8
percent. The search is not converged at this budget: three of the five seeds
found their best after trial 1100, and in runs of the polish alone from the
same TPE trials, with 1500 further trials on one core each, seed 3 went on to
2123.1 um2. Descents end apart because the footprint is a shelf packing whose
box moves in steps as a cell gains or loses a finger or a cell changes shelf,
and because the deepest points sit against the guard bands (seed 3's point
at 2123.1 um2 draws 91.91 uA against the 92 uA band), so a move of one choice
from them is often infeasible. We keep seed 1 and do not choose the seed by
its result. A longer polish costs CI time in proportion, and the two-core run
already takes 13.4 minutes of ``make``.

``tests/test_optimize.py`` runs two seeds of a short search (8 trials and a
polish of 60) on the loose-area spec and requires them within 5 percent. The
shortest search, 6 trials and a polish of 24, ends 7.5 percent apart (3174.4
and 3413.4 um2) and stays in as a listed miss.

Limits
------

The best trial is not simulated with ngspice inside the search. ``make
compare`` holds the committed sizing's predictions against our own ngspice
runs of the schematic (``compare.rst``), and signoff judges the schematic at
five corners. The floorplan's channels are sized by counting nets, not by
routing them, so the footprint will move when the OTA is routed. The
committed sizing has 670 um2 of room under the specification's area limit.
