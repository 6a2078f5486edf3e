Listed misses
=============

A test case that fails stays in the suite, marked as an expected failure
(``xfail`` with ``strict=True``, so CI notices when it starts to pass), and is
listed here with what was found.

.. list-table::
   :header-rows: 1

   * - Test
     - What fails
     - Why
   * - ``tests/test_lut_tables.py::test_lookup_matches_a_direct_simulation_at_its_vgs[pfet_01v8-9.0-1.1-0.47-0.13]``
     - The lookup's gm*ro of pfet_01v8 at L 1.1 um is 143 against 152 from a
       direct run at the same bias (6 percent low, the test allows 5).
     - The kit's pfet_01v8 changes its output conductance steeply just above
       the 1.0 um bin edge, and interpolation between the 1.0 and 1.25 um
       tables cannot follow it. ``doc/lut.rst`` (section Accuracy) gives the
       size of this error over the whole table.
   * - ``tests/test_mim.py::test_both_halves_of_cc_see_the_same_bottom_plates_around``
     - The Cc units on ``outn`` fill the outer columns of cmfb_caps, so each
       has a Cs unit, whose bottom plate is on ``csp_bottom`` or
       ``csn_bottom``, on one side. Every Cc unit on ``outp`` has Cc units
       on ``cmfb`` on both sides.
     - The plates around every unit sit at the same distances, so an edge
       effect of the plate geometry cancels, but the fringe to the
       neighbouring bottom plates does not. The extraction shows it as
       0.114 percent between the halves in phase 1
       (``doc/cmfb_caps.rst``), within the 0.8 percent that the CMFB
       tolerates. A checkerboard of Cc units would remove it, at the cost of
       crossing buses in both bands.
   * - ``tests/test_estimate_extraction.py::test_the_whole_junction_agrees_with_what_the_netlist_simulates[xp]``
       and ``[yp]``
     - With the committed sizing at 601a443 the extracted netlists carry
       28.29 um2 of AD plus AS on ``xp`` and 33.33 um2 on ``yp``, where
       15.21 um2 and 17.73 um2 of diffusion are drawn, and the estimate
       prices the drawn diffusion at 39.55 fF and 42.02 fF at zero bias.
       The figures of ``studies/node_capacitance.txt`` come from an
       earlier sizing.
     - Magic gives no area to one terminal of a dummy whose gate, source
       and drain are on one net, and ext2spice writes the whole diffusion
       of that net on it (``as=5.1`` on the first dummy of
       ``ncascode_array``, all of its ``xp``), on top of the shares of the
       real devices. LVS drops shorted dummies, but the netlist that
       signoff simulates keeps them. The estimate gives the drawn figure,
       and the real devices' AD and AS agree with it exactly, so a
       simulation of the extracted OTA will see more capacitance on ``xp``
       and ``yp`` than the sizing flow predicts. The schematic's AD, AS, PD
       and PS (``arcgm/layout/junctions.py``) give each net exactly its
       drawn diffusion. ext2spice writes the second copy once for each
       device type on a net, so in ``tail_bias`` both ``vcasn`` and
       ``vcasp`` get one on an nfet dummy and one on a pfet dummy.
   * - ``tests/test_size_inputs.py::test_vicm_above_the_stack_gives_a_verdict``
     - With vicm at 1.3 V (``tests/cases/sizing/spec/vicm_above_stack.toml``)
       the headroom budget reads M2 at VSB 1.24 V and stops on the lookup
       error, where a does_not_fit verdict is expected. At 1.1 and 1.2 V the
       verdict is does_not_fit on the stack low term.
     - The budget reads every corner from the tables, and the tables end at
       VSB 1.2 V. ``arcgm size`` reports the lookup as a bias that the tables
       do not hold and writes nothing.
   * - ``tests/test_optimize.py::test_two_seeds_agree_on_the_shortest_search``
     - On ``tests/cases/sizing/spec/loose_area.toml`` with 6 trials and a
       polish of 24, the least footprints of seeds 1 and 2 lie 7.5 percent
       apart (3174.4 and 3413.4 um2, as the test's xfail reason at 9f95041
       records), where the test allows 5 percent.
     - So short a search does not converge (Optimiser, section Polish).
       ``test_two_seeds_agree_on_a_short_search`` holds 8 trials and a
       polish of 60 on the same spec to the same 5 percent.

Predictions outside 10 percent
------------------------------

``make compare`` fails a prediction only beyond 30 percent (3 dB for the
gain). We aim for 10 percent (2 dB). At 9f95041 one figure on the schematic
is outside that aim (Predictions against ngspice, section Results).

.. list-table::
   :header-rows: 1

   * - Figure
     - Ratio
     - Cause
   * - Slew rate at fast_cold
     - 1.116 (96.3 V/us from the step bench of ``make compare``, 86.3 V/us
       predicted)
     - Not established. The prediction prices the other input's gate at its
       balanced bias, while during the step one input has lost its channel
       and the other's source follows its gate, and the bench then drives a
       smaller load than the prediction counts (Sizing flow, section Where
       it is weak). The ratio is 1.061 at typical and 1.006 at slow_hot. How
       much of the 11.6 percent at fast_cold the input gate accounts for has
       not been measured.

At 31e72d6, on the sizing committed at dddb402, sigma(Vos) at typical was
outside the aim. The 30 copies of ``make compare`` gave 1.80 mV against
2.12 mV predicted (0.849), and signoff's own 30 samples of the same schematic
gave 2.05 mV (0.97). In ``make compare`` and ``signoff run`` at 9f95041 the
copies give 1.905 mV against 2.062 mV predicted (0.924) and signoff's samples
2.12 mV (1.026), and the figure is inside the aim. A sigma from 30 samples is known to about 13 percent. Before
the mends the two sets disagreed the other way (2.39 mV against 1.56 mV at
af33cf7), and we read the spread as sampling, but neither set is large enough
to show that the Pelgrom prediction is right to 10 percent.
