Design review
=============

The architecture plan was reviewed once before any design work, and its
findings are listed in *Design review of the plan*. The plan was changed for
each of them, and no limit of the specification was eased. A finding is
closed only when the test or run named in its row exists and passes, so the
status column is updated as those tests land. The names in parentheses are
rows of ``signoff/pending``, where the open item can be found.

The fixes are described in the architecture plan, sections Operating point
and budgets, Sizing flow, Optimiser, Netlist and benches, Sign-off and Time
budget.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 20 13

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R1
     - high
     - The slew rate was predicted for one output. Each output slews at
       I_T/(2C), so a sound design (46 V/us per output at a 60 uA tail)
       fails a prediction of 100 V/us.
     - The SR row is taken on the differential output, which matches
       I_T >= SR*CL. The step bench also prints the single-output rate.
     - Step bench at five corners, and SR within 30 percent in the
       prediction comparison (stretch:slew_rate, predictions:schematic).
     - Partly built. ``arcgm size`` sizes I_T from the differential SR
       (``test_documented_example`` in ``tests/test_size.py``) and predicts
       SR as I_T/C_total. The step bench prints ``sr_vus`` on ``outp`` -
       ``outn`` and ``sr_single_vus`` beside it at five corners, 76.0 to
       85.7 and 39 to 44 V/us on the schematic at 601a443
       (``doc/ota.rst``). ``checks/slew_rate.py`` holds ``sr_vus`` within 15
       percent of I_T/C_total from the .op at typical (10.7 percent high).
       The prediction comparison against the sizing file is not built yet
       (predictions:schematic). The sizing file's C_total leaves out the
       other input's gate, so its 94.6 V/us at typical is high.
   * - R2
     - high
     - With ``vicm`` tied to ``vocm``, M1 and M2 share only VGS1 (about
       0.58 V at fast_hot), and the gain falls to about 54 dB.
     - ``vicm`` and ``vocm`` are separate design values. Benches with a
       feedback factor of 1 shift the DC level by ``vocm - vicm`` with a
       bench source.
     - spec:dc_gain on the extracted netlist at five corners
       (telescopic_ota:spec:dc_gain). A sizing case with tied common modes must
       return ``does_not_fit`` (sizing:headroom_cases).
     - Partly built. ``tests/cases/sizing/spec/tied_common_modes.toml``
       returns ``does_not_fit`` at the lower stack at fast_hot
       (``test_tied_common_modes_do_not_fit_at_the_lower_stack`` in
       ``tests/test_headroom.py``). The loop, step and offset benches shift
       the feedback path by ``vicm`` - ``vocm``, and the ac bench reads 71.26
       to 74.67 dB at five corners on the schematic at 601a443. The
       extracted netlist waits for the routed layout
       (telescopic_ota:spec:dc_gain).
   * - R3
     - high
     - ``vcasn`` made from ``ibias`` is referred to ground while the source
       of M1 follows ``vicm`` - VGS1. VDS1 dropped to about 0.04 V at
       fast_hot, and only the ss corners were checked.
     - ``vcasn`` comes from a replica referred to the tail node. Every
       stacked device is checked at all five corners against a gm/gds
       floor read from the LUT instead of VDS >= Vov.
     - Sizing test of the saturation margins at five corners, and .op of
       VDS1 and VDS2 on the schematic at five corners (sizing:flow).
     - Partly built. The headroom budget reads VDS1 as the vcasn replica on
       the tail node sets it at every corner, and ``arcgm size`` writes the
       VDS margin of every stacked and bias device at all five corners
       (``test_predictions_and_margins_cover_the_corners``). The .op of VDS1
       and VDS2 on the schematic waits for the whole OTA's netlist.
   * - R4
     - high
     - With 2*pi dropped, a rerun of the optimiser finds another sizing
       or none, and a crash is no catch. spec:gbw can then never fail.
     - A command fault. The patch is applied, then the prediction
       comparison and the documented-example regression run on the
       committed sizing, where predicted GBW is 6.3 times the simulated one.
     - faults:gbw_without_two_pi
     - Built as ``[[fault]]`` gbw_without_two_pi, which patches a copy of
       the package under ``build/`` and runs the documented-example
       regression and the regeneration of the committed sizing file there.
       The prediction comparison against ngspice is not built yet.
   * - R5
     - high
     - The plan took about 54 minutes on two cores, mostly in separate
       mismatch decks, an optimiser rerun inside a fault and a second pass
       over the extracted netlist.
     - Our mismatch runs put 30 copies in one deck, and extracted figures
       are read from signoff's values. Only the best trial gets ngspice,
       and no fault reruns the optimiser.
     - ``.ci/run`` on two cores, timed, with the table kept in
       ``doc/timing.rst``.
     - Not complete. The timing table holds the tables, the sizing flow,
       the optimiser, the layout and sign-off steps (``doc/timing.rst``).
       ``arcgm optimize`` takes 138 s on two cores at 8aeb790 and runs once
       in ``make``, never inside a fault. The time with benches is not
       measured yet.
   * - R6
     - medium
     - Area minimisation with hard limits lands on the boundary. Wiring,
       the high MIM corner (11.5 percent) and a 30-sample sigma that reads
       up to 1.26 times high then fail a design predicted at 101 MHz or
       2.9 mV.
     - Guard bands on every trial: sigma(Vos) at most 2.4 mV, GBW at
       least 110 MHz at slow_hot with high capacitance and the wiring
       estimate, gain at least 63 dB and phase margin at least 65 deg at
       every corner, supply current at most 92 uA. The best trial is
       simulated at five corners.
     - Optimiser tests with trials just inside and just outside each guard
       band, the best trial in ngspice at five corners
       (predictions:schematic), and signoff at five corners
       (telescopic_ota:spec).
     - Partly built. ``arcgm optimize`` keeps only trials inside the five
       bands at every corner (``tests/test_optimize.py`` has a trial just
       inside and just outside each band), and the committed sizing is at
       worst 2.03 mV, 110.8 MHz, 71.1 dB, 68.2 deg and 73.6 uA
       (``doc/optimizer.rst``). The optimiser does not simulate its best
       trial with ngspice yet. signoff judges the committed sizing on the
       schematic at five corners, where every binding row is met at
       601a443 (``doc/ota.rst``), and the extracted netlist waits for the
       routed layout.
   * - R7
     - medium
     - At 1.2 V the classic VDD - 5 Vov test passes, but pfet_01v8 needs
       VSG3 of 1.36 V at ss/-40 C, which puts ``vcasp`` below 0 V.
     - Worst-corner terms from the LUT follow the classic ones, and the
       verdict names the failing term.
     - Verdict cases just inside and just outside the computed boundary at
       1.8 V and at 1.2 V (sizing:headroom_cases).
     - Built. ``test_cases_two_percent_either_side_of_the_boundary`` finds
       the boundary along ``vicm`` at 1.8 V and at 1.2 V by bisection of
       the verdict and checks 2 percent either side.
   * - R8
     - medium
     - Phase 2 puts Cs on the outputs. With 25 fF of Cs, GBW at slow_hot
       drops from about 101 to about 97 MHz, which a bench held in phase 1
       does not show.
     - ac and loop run in each phase and print each figure under the same
       name, so signoff judges both.
     - ac and loop benches in both phases at five corners
       (telescopic_ota:spec:gbw and telescopic_ota:spec:phase_margin).
     - Built on the schematic. The ac and loop benches run phase 1 and
       phase 2 at five corners and print each figure in both. At 601a443
       phase 2 is the slower one, with GBW at slow_hot 116.7 MHz in phase 1
       and 112.8 MHz in phase 2. The extracted netlist waits for the routed
       layout (telescopic_ota:spec:gbw).
   * - R9
     - medium
     - The SC CMFB passes any error of ``vbref`` to the output common mode
       one for one. A diode ``vbref`` gives about 10 to 12 mV.
     - ``vbref`` comes from a cascoded replica of the load at the loads'
       VSD. A stretch row holds the settled error after start-up.
     - Step bench, ``cm_error_mv`` at five corners.
     - Built on the schematic. ``tail_bias`` holds the cascoded replica of
       the load (``bref_load`` and ``bref_cascode``) at the load's current
       density. The step bench starts from a supply ramp with every
       capacitor empty and the clocks running, and the settled error is
       3.3 to 6.1 mV at the five corners at 601a443, within the stretch
       row's 10 mV. The extracted netlist waits for the routed layout.
   * - R10
     - low
     - The classic formula grants about 2 Vpp, but a half circuit keeps
       60 dB only over about 0.74 Vpp at ff/125 C and 1.1 Vpp at tt.
     - The budget's swing term uses the gm/gds floor at the worst corner.
       The swing row stays stretch, and a shortfall is recorded with its
       analysis.
     - Swing bench, and the budget's swing compared with the bench at one
       point (stretch:swing).
     - Partly built. The budget's swing term uses the gm/gds floor at the
       worst corner and is reported as a stretch term that stops nothing.
       The swing bench reads 0.82 Vpp at fast_hot and 1.39 Vpp at typical on
       the schematic at 601a443, against a prediction of 0.58 Vpp at
       slow_hot and 1.10 Vpp at typical in the sizing file, and
       ``tests/test_swing.py`` holds the bench's edges to the gain read 5 mV
       either side. The shortfall at the hot corners stands in
       ``signoff/pending`` (stretch:swing). The comparison with a bound is
       the prediction comparison's (predictions:schematic).
   * - R11
     - low
     - Both Cc plates on ``cmfb`` are one net, so a short between them is
       invisible to LVS.
     - The fault bridges the ``outp`` and ``outn`` top plates instead.
     - The ``[[fault]]`` entry ``cmfb_plate_short``, and
       ``test_plate_short_bridges_plates_on_outp_and_outn`` in
       ``tests/test_mim.py``, which checks that the two bridged top plates
       are on ``outp`` and ``outn`` as the generator drew them.
     - Built. The fault script finds the plates by the layout's own
       connectivity and bridges the nearest ``outp`` and ``outn`` pair in
       one row, and ``lvs:cmfb_caps`` reports the two ports shorted.

Second review
-------------

A second review ran a fresh clone of f36fd45 on two cores with an empty HOME
and reported the findings below. Each was mended with the test or run in its
row.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 20 13

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - S1
     - high
     - The templates wrote one instance with W=24 and nf=8, while Magic
       extracts eight W=3 devices and the tables were swept at W=3, nf=1.
       The kit's ``delvto`` sees the whole width, so the wide form draws
       5 to 13 percent more or less current than its fingers.
     - Every template writes one kit instance a finger (``XM1A_0`` to
       ``XM1A_7``), at the finger width with nf=1.
     - ``tests/test_finger_current.py``: at tt/27 C, VGS 0.62 V and VDS
       0.4 V, each side of input_pair draws 65.774 uA against 65.774 uA
       from the table, and one W=24, nf=8 instance draws 70.622 uA, which
       the test must tell apart. ``signoff run`` at 6c51741 passed LVS on
       every cell.
     - Built.
   * - S2
     - medium
     - The 20 dummy units of cmfb_caps were tied top to bottom and to
       nothing else. A node reached only through capacitors has no DC
       path, and LVS drops a capacitor whose plates are shorted, so
       nothing saw them.
     - No dummy is kept (S3). ``checks/floating_nets.py`` fails any net of
       an extracted cell that no DC path joins to a port, a global net or
       ground, and ``make check-floating`` runs it on every cell.
     - ``tests/test_floating_nets.py`` with its cases, and the
       ``[[fault]]`` entry ``cmfb_dummy_floating``, which adds a free dummy
       to the built array and must fail the check. On f36fd45's array the
       check names all 20 dummy nets.
     - Built.
   * - S3
     - medium
     - cmfb_caps took 812.6 um2, 64 percent of the cells drawn, with 1.8 um
       gaps and 20 dummies around 12 working units.
     - The matching that the CMFB needs was written down (0.8 percent
       between halves) and held against what the array gives
       (``doc/cmfb_caps.rst``). The dummy ring was dropped, every gap is
       the 1.48 um rule minimum, and buses that don't overlap share a band
       level.
     - 326.92 um2 in ``signoff run`` at 6c51741, clean in DRC and LVS,
       with 0.12 percent wiring imbalance between the Cc halves.
       ``test_footprint_against_hand_calculation`` and
       ``test_both_halves_of_each_capacitor_see_the_same_neighbours`` in
       ``tests/test_mim.py``. The ``cmfb_plate_short`` fault is still
       caught.
     - Built.
   * - S4
     - low
     - The request names LEF among the hand-over views, but no pending row
       said that it is missing, because ``signoff run`` reads lef as not
       applicable while no LEF exists.
     - signoff refuses the locked row ``telescopic_ota:lef`` while nothing
       fails under it, and the lock admits new rows only as ``tool:`` rows,
       so ``views:lef`` stands in ``signoff/pending`` as a ``tool:`` row.
       The other parts of the request were checked against the list. The
       cells not drawn yet (tail and bias, CMFB switches) and the whole-OTA
       layout fall under ``telescopic_ota:spec``, whose area row and
       extracted figures stay open until they exist.
     - ``signoff run`` at 6c51741 (the lock check passes with the row)
     - Built.
