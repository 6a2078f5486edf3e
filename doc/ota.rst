The whole OTA
=============

``telescopic_ota`` is a fully differential telescopic cascode OTA with NMOS
inputs and a switched-capacitor CMFB. Each side is one stack from the tail up:
the tail M5, the input M1, the NMOS cascode M2, the PMOS cascode M3 and the
PMOS load M4, with the outputs at the drains of M2 and M3. The netlist is
written by ``arcgm netlist telescopic_ota`` from the sizing file and calls the
six cells that the layout generator draws, so a device has the same cell in
both views.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V and ground
   * - inp, inn
     - input
     - differential input, at ``vicm`` in every bench
   * - outp, outn
     - output
     - differential output, 0.5 pF on each in every bench
   * - ibias
     - input
     - reference current sunk into the block, drawn from ``vdd``
   * - vcm
     - input
     - output common-mode reference, at ``vocm`` in every bench
   * - ph1, ph2
     - input
     - non-overlapping CMFB clocks, active high, 10 MHz in the benches

Raising ``inp`` pulls ``outp`` down, so ``outp`` follows ``inn``. A feedback
factor of 1 therefore takes ``outp`` back to ``inp`` and ``outn`` back to
``inn``. The nets between the cells are ``xp``/``xn`` (M1 to M2), ``tail``,
``vcasn``, ``vcasp``, ``vbref``, ``cmfb`` and the four plates of Cs
(``csp_top``, ``csp_bottom``, ``csn_top``, ``csn_bottom``). The benches
reach them as ``xdut.cmfb`` and so on.

Every finger is its own kit instance with nf=1, and each carries the drain
and source area and perimeter that the generator draws for it, dummies'
share included (``arcgm/layout/junctions.py``). The kit defaults AD, AS, PD
and PS to zero, which left the schematic without junction capacitance on the
outputs and the cascode nodes. With them, GBW fell by 2.0 to 2.3 percent at
typical and slow_hot.

Bias
----

``tail_bias`` takes ``ibias`` into a diode-connected NMOS reference, which
mirrors into M5 and into the sinks of three bias branches. The ``vcasp``
branch is a PMOS diode from ``vdd``. The ``vbref`` branch is a cascoded
replica of the load at the load's current density, so ``vbref`` is the gate
voltage that carries I_T/2 at the loads' VSD. The third branch makes the gate
voltage of ``casn_source``. ``doc/sizing.rst`` gives the sizes.

The ``vcasn`` replica is an NMOS stack whose source sits on the tail node, so
``vcasn`` follows ``vicm`` - VGS1 and holds VDS1 across corners. The PMOS
``casn_source`` feeds it from ``vdd``. Its gate is on ``vcasnref``, which the
PMOS diode ``casn_mirror`` makes from the current of ``casn_sink``, one more
member of the ``ibias`` mirror. ``casn_mirror`` and ``casn_source`` share
model, gate length and finger width, so each finger of ``casn_source``
carries about the current of a ``casn_mirror`` finger. The layout draws the
two in one row under a ``vcasnref`` gate strap, and ``casn_sink`` at the end
of the mirror row. ``vcasnref`` stays inside the cell and is no port.

Up to 4530174 ``casn_source`` took its gate from ``vcasp``. That gate sits
1.24 to 1.43 V below ``vdd``, because ``vcasp`` must hold VSD4 + VSG3, and it
left the device 1 mV out of saturation at slow_hot and fast_hot. Commit
4f429b1 moved the gate to ``vbref``, which fixed the margin but tied the
``vcasn`` branch to ``vbref``. ngspice then failed to find the DC operating
point of the swing bench's loops at many output levels, with gmin and source
stepping both failing, mostly in phase 1, where the CMFB's switches put Cs on
``vbref``. It would also have carried the CMFB's switching kicks on ``vbref``
onto ``vcasn``, which we did not simulate. With a diode of its own the branch
keeps away from both.

We ran the swing bench's DC loop at 36 output levels (a differential shift of
plus and minus 25 to 450 mV in 25 mV steps) in each phase at every corner, once
as it stands and once with a nodeset of ``vicm`` - 0.6 V on the tail node. The
table counts the operating points where source stepping failed too, out of 72
at each corner and phase. The ``vbref`` rows are the schematic at 4530174's
sizing with ``casn_source`` at one finger of 3 um by 0.5 um on ``vbref``. The
``vcasnref`` rows add ``casn_mirror`` at the same size and ``casn_sink`` at
one finger of 3 um by 2 um.

.. list-table::
   :header-rows: 1

   * - Gate
     - Phase
     - typical
     - slow_hot
     - fast_hot
     - slow_cold
     - fast_cold
   * - ``vbref``
     - 1
     - 17
     - 0
     - 0
     - 66
     - 62
   * - ``vbref``
     - 2
     - 3
     - 0
     - 0
     - 1
     - 0
   * - ``vcasnref``
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``vcasnref``
     - 2
     - 0
     - 0
     - 0
     - 0
     - 0

Every operating point with the ``vcasnref`` gate converged and held the
differential output at twice the shift within 10 mV. Dynamic and true gmin
stepping still fail on the way at many points, and ngspice then finds the
point by source stepping.

``signoff sim`` of the swing bench on the schematic gives the swing in Vpp
below, as the lesser of the two phases where they differ. With the ``vbref``
gate one phase came out short at typical and in the cold corners, where the
operating points failed. Both hot corners stay under the 1 Vpp target with
either gate.

.. list-table::
   :header-rows: 1

   * - Gate
     - typical
     - slow_hot
     - fast_hot
     - slow_cold
     - fast_cold
   * - ``vbref``
     - 0.87
     - 0.90
     - 0.77
     - 0.25
     - 0.25
   * - ``vcasnref``
     - 1.40
     - 0.96
     - 0.83
     - 1.69
     - 1.66

The next table gives the schematic's operating point of ``casn_source`` at
the five corners for the three gates. The ``vcasp`` and ``vbref`` rows come
from 4530174's sizing and its variant above, the ``vcasnref`` row from the
same variant with the new branch.

.. list-table::
   :header-rows: 1

   * - Gate
     - casn_source VDSAT (V)
     - casn_source VSD (V)
     - VSD - VDSAT (V)
     - casn_source current (uA)
   * - ``vcasp``, L 4 um
     - 0.260 to 0.347
     - 0.340 to 0.498
     - -0.001 to 0.233
     - 2.92 to 2.97
   * - ``vbref``, L 0.5 um
     - 0.114 to 0.154
     - 0.323 to 0.484
     - 0.172 to 0.367
     - 3.10 to 3.19
   * - ``vcasnref``, L 0.5 um
     - 0.108 to 0.150
     - 0.341 to 0.507
     - 0.195 to 0.395
     - 2.81 to 2.92

On ``vcasnref`` the least margin is 195 mV, at fast_hot. ``casn_mirror``
carries 3.03 to 3.12 uA at 0.87 to 1.18 V of VSD, and ``casn_source`` about
0.2 uA less at its 0.34 to 0.51 V, which is channel-length modulation at
0.5 um. ``vcasnref`` sits 6 to 9 mV above ``vbref``. VSD is ``vdd`` -
``vcasn``, which the replica stack sets, so it hardly moves with the gate.
The figures come from the circuit of ``benches/op.sp`` in phase 1.

The bench parameters come from the sizing file, in
``build/netlist/telescopic_ota.operating_point.spice``: ``vicm`` 0.9 V,
``vocm`` 1.05 V and 5.375 uA of reference current for the sizing committed
at 9f95041.

How the CMFB settles
--------------------

Cc (50 fF a side) ties each output to ``cmfb``, the gates of the loads. In
phase 1 the switches charge Cs (25 fF a side) between ``vcm`` and ``vbref``.
In phase 2 they put Cs across Cc, from the output to ``cmfb``. Charge flows
until Cc holds ``vcm`` - ``vbref``, and then the loads get ``vbref`` when the
output common mode is ``vcm``. Each cycle takes Cs/(Cs + Cc), a third, of the
remaining error away, so after 30 cycles of 100 ns a start-up error of a few
hundred mV is gone. What stays is the error of ``vbref`` itself, the charge
that the switches inject, and the leakage of the switch junctions on
``cmfb``. The step bench measured 3.97 to 5.20 mV of it at the five corners
in ``signoff run signoff/telescopic_ota.toml`` at 9f95041.

``cmfb`` has no DC path while the clocks are static, so an operating point
alone leaves it floating. The benches that hold the clocks in one phase add a
servo that drives ``xdut.cmfb`` through 1 GH until the output common mode
equals ``vcm``. The servo's source follows ``vbref`` plus 1000 times the
common-mode error, so the error it leaves is under 1 mV. The inductor is a
short at DC and open at every frequency that the benches read, so the AC
figures see the real capacitor network. The cmfb bench raises that inductor
to 1e15 H for its AC runs, because at 100 Hz the 1 GH servo still moves
``cmfb`` by more than Cc does.

Benches
-------

Every bench is an ngspice deck in ``benches/`` and prints its figures as
``name = value``. They share three pieces: ``dut.spice`` (the reference
current from ``vdd``, ``vcm`` and the loads), ``static_clocks.spice`` (the
supply, one clock phase held static and the common-mode servo) and
``dc_loop.spice`` (a differential loop closed at DC through 1 GH, with the AC
drive through 1 F on each input). A bench with static clocks runs phase 1 and
then phase 2 and prints each figure under the same name in both, so signoff
judges both. Phase 2 puts Cs on the outputs and is the slower one.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Figures
   * - op
     - .op in each phase, inputs held at ``vicm`` by the DC loop. The
       supply current includes the reference, since ``ibias`` is drawn from
       ``vdd``.
     - idd_ua
   * - ac
     - Open loop, the DC loop through 1 GH, .ac from 1 Hz to 10 GHz in each
       phase. Gain at 10 Hz, GBW at the last unity crossing.
     - gain_db, gbw_mhz
   * - loop
     - Feedback factor 1 with the ``vicm`` - ``vocm`` shift in series, and a
       double-injection probe (voltage and current) in both feedback paths,
       driven in antiphase so that it reads the differential loop. The loop
       gain is T = (Tv Ti - 1)/(Tv + Ti + 2).
     - pm_deg, ugf_mhz
   * - noise
     - .noise of ``outp`` - ``outn`` referred to the differential input, at
       1 MHz, in each phase.
     - vn_nv
   * - cmfb
     - A command bench (``benches/cmfb.py``). It moves every gate on
       ``cmfb`` to a net of its own (``benches/cmfb_probe.py``), joins the
       two with a double-injection probe and reads the common-mode loop in
       each phase.
     - pm_deg, gain_db at 100 Hz, ugf_mhz
   * - step
     - Running clocks at 10 MHz and no servo. The supply, the reference
       current and ``vcm`` ramp up from 0 with every capacitor empty, the
       CMFB settles for 30 cycles, and then the level shifts of a feedback
       factor of 1 step the differential output from -0.4 V to +0.4 V and
       back. The slope is taken from 30 to 70 percent of each edge, because
       the input gates pass about a fifth of the step straight to the
       outputs.
     - sr_vus (the smaller edge of ``outp`` - ``outn``), sr_single_vus,
       cm_error_mv (read at the end of a phase 2 before the step)
   * - swing
     - The DC loop holds the differential output at a target, and .ac reads
       the gain there. Each side is stepped out 100 mV at a time until the
       gain falls under 60 dB, and the edge is then halved down to 3 mV.
     - swing_vpp, with swing_high_v and swing_low_v
   * - offset
     - .op with a feedback factor of 1 and the level shift, so the
       differential output is the input-referred offset. signoff draws one
       mismatch sample a run and takes the sigma of 30.
     - vos_mv

The offset bench runs phase 1 only, because signoff's sigma takes one value
a sample. The capacitors are open at DC, and the two phases gave the same
offset within 6 uV on every one of the 30 samples at typical.

Results on the schematic
------------------------

``signoff run signoff/telescopic_ota.toml`` at 9f95041 judged every row on
the schematic at the five corners, because the whole OTA is not routed yet.
Each figure is the worse of the two clock phases.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_hot
     - fast_cold
     - slow_cold
     - fast_hot
   * - DC gain (dB)
     - at least 60
     - 71.96
     - 69.95
     - 72.26
     - 72.92
     - 68.83
   * - GBW (MHz)
     - at least 100
     - 141.2
     - 115.0
     - 168.1
     - 166.8
     - 117.2
   * - Phase margin (deg)
     - at least 60
     - 83.8
     - 84.0
     - 83.5
     - 83.3
     - 84.2
   * - Supply current (uA)
     - at most 100
     - 88.5
     - 88.8
     - 88.0
     - 87.3
     - 89.6
   * - Swing (Vpp), stretch
     - at least 1.0
     - 1.09
     - 0.72
     - 1.34
     - 1.38
     - 0.63
   * - Slew rate (V/us), stretch
     - at least 80
     - 92.6
     - 88.4
     - 96.3
     - 97.1
     - 89.5
   * - Input noise (nV/rtHz), stretch
     - at most 15
     - 12.08
     - 15.79
     - 9.56
     - 9.68
     - 15.57
   * - CMFB phase margin (deg), stretch
     - at least 45
     - 84.9
     - 84.4
     - 85.1
     - 82.1
     - 85.3
   * - CM error (mV), stretch
     - at most 10
     - 4.00
     - 5.20
     - 4.21
     - 3.97
     - 5.14

The DC gain and the swing are read on the gain within one clock phase, which
a switched-capacitor stage has at the end of each phase. With the clocks
running, each Cs takes charge from its output once a period and acts on
average as a resistor of about T/Cs, so a continuous-time use that averages
the output over the period sees less gain. With the clocks at 10 MHz that
averaged gain was under 60 dB at typical and at both hot corners in a
closed-loop run of the whole OTA on the extracted cells. That run has no
bench in ``benches/``, and signoff does not repeat it.

sigma(Vos) is 2.12 mV over the 30 samples at typical, against the
specification's 3 mV at most. Every binding row is met on the schematic. Each
still stands in ``signoff/pending``, because the specification holds it on the
extracted netlist and there is no routed layout to extract.

Two stretch rows are missed at the hot corners and are listed in
``signoff/pending``. The swing falls to 0.63 Vpp at fast_hot, where VGS1 is
smallest and the stack has the least room, and to 0.72 Vpp at slow_hot. The
sizing flow's stretch swing term also fails there, and its predicted swing is
lower still (0.26 Vpp at slow_hot against the bench's 0.72 Vpp, from the
predictions that ``arcgm optimize`` wrote into the sizing file at 9f95041).
The input noise rises to 15.79 nV/rtHz at slow_hot and 15.57 nV/rtHz at
fast_hot, against the specification's 15 nV/rtHz at most. The sizing flow
predicts 15.56 nV/rtHz at slow_hot (``make compare`` at 9f95041), within 1.4
percent of the bench. ``arcgm optimize`` wrote the committed sizing without
the stretch bands (``stretch = false`` in the sizing file), and none of the
guard bands that it used holds the noise. The sizing committed at dddb402 met
the noise row at every corner, with 14.64 nV/rtHz at worst. The slew rate
meets its row at every corner.

With a feedback factor of 1 the input gates also load the outputs in the
loop bench. With the sizing committed at dddb402 its loop crossed unity at
108 to 115 MHz at the hot corners, where the ac bench, whose inputs are
driven from ideal sources, gave a GBW of 122 to 124 MHz. The loop bench's
crossing was not read at 9f95041, because signoff judges no row on it and
its run's table of values does not hold it. The ac bench gives 115.0 and
117.2 MHz at the hot corners there. The gbw row as written is met, but a
designer who closes the loop should expect a lower figure.

Checks of our measurements
--------------------------

Each of these runs its own ngspice decks through ``arcgm/benches.py``, not
through signoff, at typical, and pytest runs it. Each also has tests with a
damaged case that must fail.

.. list-table::
   :header-rows: 1

   * - Check
     - Compared with
     - Bound
     - Result at typical, at 31e72d6
   * - ``checks/loop_margin.py``
     - The open loop broken at the inputs through 1 GH and 1 F, with a copy
       of the input gates and cascodes on the outputs, so that the outputs
       carry what they carry in the closed loop.
     - 5 deg
     - 76.048 against 76.046 deg in phase 1, 77.406 against 77.403 deg in
       phase 2
   * - ``checks/cmfb_gain.py``
     - The capacitive divider from the outputs to ``cmfb``, times gm of the
       loads, times the common-mode output resistance, from the .op. The
       ``cmfb`` node capacitance takes the loads' gate-drain capacitance
       with its Miller gain, which is about three times cgg at low frequency.
     - 2 dB
     - 56.75 against 56.81 dB in phase 1, 59.77 against 59.87 dB in phase 2
   * - ``checks/slew_rate.py``
     - I_T/C_total: I_T into the input pair from the .op (64.63 uA) and, on
       each output, the load, Cc and Cs, the junctions and overlaps of the
       output devices and switches, and the gate of the other input (691.7
       fF in phase 2, 78.9 fF of it the gate).
     - 15 percent
     - 92.49 against 93.43 V/us, 1.0 percent low

The three results are from runs of the checks at 31e72d6, on the sizing
committed at dddb402, and have not been taken again on the sizing committed
at 9f95041. The slew-rate check prices the input gate at its small-signal
value at balance. While the pair is switched, one input has no channel and
the other's source follows its gate, so the real load is smaller. At
4530174's sizing, with a gate of 185 fF, the bench ran 10.7 percent fast at
typical and 16 and 19 percent fast at the cold corners, so the check holds
only at typical.

``make compare`` (``checks/compare.py``) holds the sizing flow's predictions
against our own runs of these benches at typical, slow_hot and fast_cold, as
Predictions against ngspice describes.

The swing bench is held to a second reading too. ``tests/test_swing.py``
puts the output 5 mV inside and 5 mV outside each edge that the bench found,
and the gain must be at least 60 dB inside and under 60 dB outside.

Faults
------

Two faults of the specification patch the sizing file and rebuild every
netlist and layout from it (``make views-from-sizing``), without the
optimiser. signoff then simulates the row that must catch them. The figures
below come from ``signoff sim signoff/telescopic_ota.toml ac --corner C`` on a
copy of 9f95041 with the patch applied and the views rebuilt.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
     - Figure from ``signoff sim`` at 9f95041
   * - pmos_cascode_shrunk
     - M3 from 12 fingers (36 um) to 2 fingers of 1.85 um (3.7 um), so its
       source rises and the load leaves saturation
     - spec:dc_gain on the schematic
     - 56.45 dB at slow_hot, 57.23 dB at slow_cold, 58.86 dB at typical and
       59.35 dB at fast_hot, the two phases within 0.001 dB (60.75 dB at
       fast_cold)
   * - input_pair_halved
     - M1 from 24 um to 12 um, the same 8 fingers of 1.5 um at L 0.8 um
     - spec:gbw on the schematic
     - 89.8 and 93.9 MHz in the two phases at slow_hot, 93.9 and 98.8 MHz
       at fast_hot (130.3 MHz at slow_cold)

Both faults are caught with room. The gain falls under 60 dB at four of the
five corners and the GBW under 100 MHz in both phases at both hot corners.
``signoff run signoff/telescopic_ota.toml`` at 9f95041 caught all 8 faults of
the configuration. On the sizing committed at dddb402 both were caught only
just, at 59.88 dB (slow_cold) and 98.95 MHz (slow_hot, in one phase), each the
only reading under its limit. That sizing had more gain and GBW to spare, and
2 fingers is the least that M3's common-centroid row can draw. Its patch kept
M3's fingers at 3 um, and the patch at 9f95041 also narrows them to 1.85 um,
just over the 1.83 um that the row can draw.

A patch names lines of the committed sizing file, so when the optimiser
writes another sizing the patches must be made again, and ``signoff run``
fails the fault until they are. Both were made again at 9f95041.
