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
       inside and just outside each band), and the sizing committed at
       8aeb790 was at worst 2.03 mV, 110.8 MHz, 71.1 dB, 68.2 deg and 73.6
       uA. The bands now come from the spec (T7). The optimiser does not
       simulate its best trial with ngspice. ``make compare`` holds the
       committed sizing's predictions against the schematic, signoff
       judges the schematic at five corners, where every binding row is
       met at 9f95041 (``doc/ota.rst``), and the extracted netlist waits
       for the routed layout.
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

Third review
------------

A third review wired the six cell netlists of 613384e into the whole OTA and
compared the sizing flow's predictions with ngspice at tt/27 C, ss/125 C and
ff/-40 C. Every binding row passed, but three predictions erred on the side
that lets a weak design through, and two others were off on the safe side.
Each was mended in the model or the circuit, not by a factor, and held
against a second simulation. ``make compare`` (``compare.rst``) now holds
every prediction against the schematic in ``make test``.

The review also ran ``arcgm optimize`` and ``arcgm size`` on specifications
that no test used, and ours at other seeds. Every bad input was refused with
a named error, but four results would make a designer stop trusting the tool
(T7 to T10).

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 20 13

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - T1
     - high
     - Input noise at 1 MHz was 1.45 to 1.53 times its prediction. The flow
       took the long-channel gamma of 2/3, where the kit's BSIM4 models give
       1.3 to 1.7 for the NMOS and 0.84 to 0.95 for the PMOS at our biases.
     - A drain-noise table built in ``make lut`` from ``.noise`` runs of
       single kit devices (every table length, a grid of VGS and VDS, 15
       corners), holding the thermal factor and the flicker factor at 1 MHz
       over 4kT gm (``lut.rst``, Drain noise). ``predict.noise_nv`` takes M1's
       and M4's factors at their length, gm/ID, VDS and corner.
     - ``tests/test_noise_table.py``: the lookup against a direct ``.noise``
       run of one device within 3 percent (at most 0.12 percent seen).
       ``tests/test_predict_schematic.py``: the noise bench within 10
       percent at three corners. ``make compare`` at 31e72d6: 1.007, 1.013
       and 1.006.
     - Built.
   * - T2
     - high
     - The slew rate reached 0.80 to 0.90 of its prediction. A feedback
       factor of 1 puts the other input's gate on each output, which
       I_T/C_total left out, and the tail was sized without it.
     - C_slew is C_total plus W1 times M1's cgg per um at its bias. The tail
       is sized from SR times C_slew, and M1's gm/ID from the gate's share of
       C_slew, which is free of C_total (``sizing.rst``, Tail current and
       gm1). The committed sizing's tail went from 61.3 to 67.0 uA.
     - ``tests/test_predict_schematic.py``: the step bench within 10 percent
       at typical. ``make compare`` at 31e72d6: 1.031, 0.964 and 1.083.
       ``tests/test_predict_hand.py`` holds the sum against the formula
       written out again.
     - Built. The gate is priced at its balanced bias, so the bench slews up
       to 8 percent faster than predicted.
   * - T3
     - high
     - ``casn_source`` ran 1 mV under VDSAT at slow_hot and fast_hot, where
       the flow gave it 9 mV of margin. Its gate sat on ``vcasp``, 1.24 to
       1.43 V under ``vdd``.
     - ``casn_source`` copies a diode of its own, ``casn_mirror`` at 0.5 um
       on ``vcasnref``, fed by ``casn_sink`` in the ``ibias`` mirror
       (``ota.rst``, Bias). A gate on ``vbref`` was tried first and dropped,
       because ngspice then lost the operating point of the swing bench's
       loops at up to 66 of 72 output levels.
     - ``tests/test_bias_op.py`` runs ``.op`` on the committed schematic at
       the five corners: every mirror and cascode of the bias keeps at least
       50 mV over VDSAT (122 mV at least, M5 at slow_cold; ``casn_source``
       159 to 374 mV). At typical the flow's VDS of each device is within
       25 mV of ``.op``, its gm/gds within 15 percent, and its margin has the
       sign of ``.op``'s gm/gds against the floor.
     - Built.
   * - T4
     - medium
     - The tail carried 61.2 to 63.0 uA where the finger ratio gives 64.4 uA,
       because M5 sits at a VDS of 0.25 to 0.37 V and the reference diode at
       0.62 to 0.74 V. gm1 and the supply were predicted 2 to 4 percent high.
     - Every mirror is read in the tables at the reference's VGS and its own
       VDS (``predict.mirrored``, ``Kit.at_gate``), and the pair gets the tail
       less the ``vcasn`` branch. The supply is the sum of those currents.
     - ``tests/test_bias_op.py``: M5, M1, the three sinks and ``casn_source``
       within 1.5 percent of ``.op`` at three corners. ``make compare`` at
       31e72d6: gm1 1.002 and supply 1.000 at all three corners.
     - Built.
   * - T5
     - low
     - The phase margin was predicted about 10 deg low. The flow counted a
       pole at the PMOS cascode's node y, which is no pole of the loop.
     - The margin takes the unity-feedback crossing against the pole at node
       x alone (``sizing.rst``, Predictions).
     - ``tests/test_predict_schematic.py``: 300 fF added to each y node moves
       the loop bench's margin by under 1 deg (0.1 deg seen at 4530174's
       sizing), 100 fF on each x node costs what the model says within 30
       percent, and the margin is within 3 deg at typical. ``make compare``
       at 31e72d6: 0.980, 0.984 and 0.977.
     - Built. The bench's margin is still 1.3 to 1.8 deg under the
       prediction.
   * - T6
     - medium
     - The cell netlists carried no AD, AS, PD or PS, so the schematic had no
       junction capacitance on the outputs, x, y and the tail.
     - Done in the whole-OTA work before this review's mends:
       ``arcgm/layout/junctions.py`` gives every finger its drawn geometry.
     - ``tests/test_junctions.py``, against ``signoff extract``.
     - Built.
   * - T7
     - medium
     - The optimiser's guard bands were fixed in the code (GBW 110 MHz at
       slow_hot, gain 63 dB, phase margin 65 deg, supply 92 uA, sigma(Vos)
       2.4 mV) whatever the spec said. A spec with a lower GBW and a larger
       load, which ``arcgm size`` sizes inside its own targets, was called
       infeasible, and even its first trial, the same sizing, missed gbw.
     - Each band is a target of the spec moved by a ratio or an offset,
       written once in the spec's ``[optimizer.guard_bands]`` with its
       reason. A margin that would loosen its target is refused
       (``optimizer.rst``, Guard bands).
     - ``tests/test_guard_bands.py``: a ratio and an offset just tighter and
       just looser than each of the nine targets, garbled and missing bands,
       and our spec giving the old bands exactly.
       ``slower_heavier_load.toml`` (50 MHz and 40 V/us into 1 pF) has a
       feasible first trial, and a short search writes a sizing inside its
       own targets and bands. ``tests/test_optimize.py`` judges a value just
       inside and just outside each band.
     - Built.
   * - T8
     - medium
     - The search did not converge. Seeds 2, 3 and 4 found 2542.3, 2390.4
       and 2291.9 um2 against the committed 2883.5 um2 of seed 1, and with
       the mended predictions seeds 1 to 6 of TPE alone still ended 23.6
       percent apart.
     - A polish after the 240 TPE trials: a seeded descent over the
       neighbours of the best trial, with kicks, for 1200 further trials
       (``optimizer.rst``, Polish).
     - ``tests/test_optimize.py``: the polish finds the least of a made-up
       footprint, spends at most its budget, never tries a point twice and
       repeats itself for a seed, and two seeds of a short search on the
       loose-area spec agree within 5 percent. The seed table of
       ``optimizer.rst``.
     - Not met. The committed footprint fell from 2810.1 to 2329.8 um2, and
       the spread between seeds from 23.6 to 7.9 percent, but seeds end 5.8
       to 7.9 percent above the least that any found (2182.0 um2), against
       the aim of 3 percent (``optimizer.rst``, Convergence). The short
       search of 6 trials and a polish of 24 is a listed miss.
   * - T9
     - low
     - A refusal did not show its figures. ``arcgm size`` named the missed
       targets but printed none of the figures it had computed,
       ``arcgm optimize`` named only the headroom terms that stopped every
       trial, and a supply above 1.8 V was refused with the range alone.
     - ``arcgm size`` prints C_total, I_T, gm1, the pair's gm/ID and current
       a side and every predicted figure against its target before it checks
       them. ``arcgm optimize`` prints the first stopped trial's reason (the
       failing headroom terms with their numbers and the folded-cascode
       advice, or the sizing step's value against its range). A supply
       above 1.8 V is refused as above the rating of the kit's 1.8 V devices.
     - ``tests/test_size.py``, ``tests/test_optimize.py`` and
       ``tests/test_size_inputs.py``, with ``tied_common_modes.toml`` (every
       trial stops at headroom) and ``input_gm_id_above_the_range.toml``
       (every trial asks the pair for a gm/ID above 25 /V).
     - Built. Only the first stopped trial's reason is printed, not a tally
       of the reasons.
   * - T10
     - low
     - The documented example was checked by function only. Through the
       command it fitted the headroom budget and then stopped with
       ``casn_source`` 43 to 67 mV short at the hot corners.
     - After the bias mends of T3 the stack has no shortfall, and the
       command stops only at binding targets: the GBW at slow_hot is 140.4
       MHz against 150 MHz, because the example sizes gm1 at typical with no
       GBW margin, and the footprint of 3562 um2 is over our own area target,
       which the example does not have.
     - ``test_documented_example_through_the_command_writes_nothing_and_says_why``
       runs ``arcgm size`` on the example and checks I_T 70 uA, gm1 and
       gm/ID from its printout, and the two misses it names.
     - Built. The example writes no sizing, for the reasons above.
   * - T11
     - low
     - Found later: ``ota.rst`` did not say its DC gain is per clock phase.
       Averaged over a 10 MHz period, Cs loads each output like T/Cs,
       giving under 60 dB at three corners.
     - ``ota.rst`` says so.
     - None.
     - Built.

With the real SC CMFB clocked at 10 MHz after a supply ramp, the output common
mode now settles 3.9 to 5.2 mV off ``vcm`` at the five corners (the step
bench's ``cm_error_mv`` in ``signoff run`` at dddb402), against 6 to 9 mV in
the review.
