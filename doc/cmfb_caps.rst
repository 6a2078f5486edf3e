CMFB capacitor array
====================

The switched-capacitor CMFB senses the output common mode on two capacitor
halves, one from each output to ``cmfb``. In phase 1 the halves are Cc alone
(50 fF each). In phase 2 Cs (25 fF each) is switched across Cc, so each half is
Cc plus Cs. The node settles at the weighted mean of the outputs,

    cmfb = (C_p * outp + C_n * outn) / (C_p + C_n),

so a relative difference e = (C_p - C_n) / C between the halves reads a
differential output Vd as a common-mode error of about e * Vd / 4. The array
therefore has to match the two halves of Cc, and of Cs, and nothing else. The
ratio of Cs to Cc only sets how fast the loop corrects an error.

What the CMFB tolerates
-----------------------

The swing row asks for 1.0 Vpp differential, so Vd reaches 0.5 V. We give a
tenth of the cm_error row (10 mV) to capacitor mismatch and leave the rest to
the ``vbref`` replica and to charge injection. 1 mV at Vd = 0.5 V allows
e = 4 * 1 mV / 0.5 V = 0.8 percent.

What the array gives
--------------------

Random mismatch comes from the kit's model, where each cap_mim_m3_1 instance
draws its own error with a sigma of 4.7e-3 um / sqrt(wc * lc). For the 2.35 um
unit (wc = lc = 2.5 um) that is 0.188 percent per unit, and 0.133 percent for e
between two halves of four units (Cc) or 0.188 percent for two units (Cs).
``studies/mim_mismatch.py`` checks this with 2000 units in one ngspice deck at
tt_mm and seed 1, and reads 0.136 and 0.191 percent, within sampling error
(``studies/mim_mismatch.txt``, run at c97c7f6). Three sigma of the Cc halves is
0.40 percent.

Wiring adds a systematic part, which the extracted netlist shows. The table
holds the total capacitance from ``cmfb`` to each output, Cc plus the wiring in
phase 1 and Cc plus Cs plus the wiring in phase 2, read from ``signoff extract``
by ``studies/cmfb_matching.py`` (``studies/cmfb_matching.txt``).

.. list-table::
   :header-rows: 1

   * - Array
     - Commit
     - Area (um2)
     - Phase 1, to outp / outn (fF)
     - e, phase 1
     - e, phase 2
   * - 12 units in a ring of 20 dummies, 1.8 um gaps
     - f36fd45
     - 812.60
     - 52.727 / 52.606
     - +0.230 %
     - +0.183 %
   * - 12 units, no dummies, 1.48 um gaps
     - 40bb10a
     - 326.92
     - 52.687 / 52.627
     - +0.114 %
     - -0.007 %

Without dummies, three sigma of random mismatch and the wiring together come to
0.51 percent against the 0.8 percent allowed, which is 0.64 mV of
common-mode error at full swing. The wiring imbalance of 0.06 fF is 0.12
percent of Cc, inside the 1 percent that the second review set.

Edge effects and dummies
------------------------

A dummy ring makes an edge unit's surroundings like an inner unit's, which
matters when the capacitance of a unit depends on its neighbours through
lithography and etch. The kit's model has no such term, because its width bias
sw_cap_mim_dw is one value for every instance, so the model gives an edge unit
and an inner unit the same capacitance. We don't rely on that. The array has
two rows and every gap is the same 1.48 um, so each unit has a plate 1.48 um
away on each side in x (the Cs units on their inner side only) and the array's
edge on one side in y. Each unit on ``outp`` then has a unit on ``outn`` with
the same plate geometry around it, as each ``csp`` unit has a ``csn`` unit
mirrored in y. An edge effect of the plate geometry changes both halves alike
and cancels in e, so the array holds no dummy.
``test_both_halves_of_each_capacitor_see_the_same_neighbours`` in
``tests/test_mim.py`` checks that the two halves have the same set of plate
surroundings, and a moved unit fails it.

The nets around the units are not the same. The outer Cc columns, on ``outn``,
have a Cs unit on its own bottom plate beside them, while the inner columns,
on ``outp``, have Cc units on ``cmfb`` on both sides. That difference is in the
extracted wiring above (0.114 percent in phase 1), and it stands as a listed
miss in ``doc/misses.rst``.

The same argument fixes the gaps between Cc units. They could be 0.84 um
(capm.2a), but the outer Cc columns have a Cs unit on another bottom plate as
their other neighbour, which must be 1.48 um away (capm.2b and capm.3). We keep
1.48 um everywhere, so that inner and outer columns see the same plate
distance. That costs about 8 um2.

Area
----

The array went from 812.60 um2 to 326.92 um2 (``signoff run`` area figures at
f36fd45 and 40bb10a). Of the 326.92 um2, the capacitor core (21.5 um by
6.18 um) takes 133 um2. The rest is the two bus bands and the side connectors,
whose met3 has to keep 1.34 um from every capm (capm.11 as Magic checks it).
Each band holds two bus levels, because buses that don't overlap share one.

These figures hold for the committed unit and values only. Both parts of e grow
as the unit shrinks. A 1 um unit with Cc of 10.58 fF, which the sizing reader
accepts, has 0.87 percent of three-sigma random mismatch alone, and its
extraction showed 0.755 percent of wiring imbalance in a probe run that was not
committed. The sizing reader checks only what the generator can draw, so ``arcgm size``
holds three sigma of the random part for Cc and for Cs to the 0.8 percent
before it sizes anything, and writes both figures to the sizing file. With Cs
at two units a side it binds first, and the least unit is 1.62 um. The wiring
part is not estimated there, because only the extracted array shows it.

With no dummy left, there is no dummy plate to tie to ``vss``, and the cell has
no ``vss`` port. ``checks/floating_nets.py`` fails any net that no DC path joins to a port,
a global net or ground, so a dummy added later must be tied down, and the
``cmfb_dummy_floating`` fault adds a free one to check that the check sees it.
