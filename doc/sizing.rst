Sizing flow
===========

``arcgm size`` turns the design inputs in ``designs/telescopic_ota/spec.toml``
into the sizing file ``designs/telescopic_ota/sizing.toml``, which the
templates and the layout generator read. It reads the kit's devices only
through the lookup tables (``doc/lut.rst``), so it runs in a few seconds and
needs no simulator. ``arcgm optimize`` runs the same flow for every trial of
its search and writes the committed sizing file (``doc/optimizer.rst``), and
``make`` runs the optimiser, not ``arcgm size``. ``make test`` fails when the
file that it writes differs from the committed one, so the committed sizing
is always the flow's output.

The spec file has two parts. The targets are the specification's figures,
never looser (``test_no_spec_figure_is_looser_than_the_locked_limits`` holds
each against ``signoff/telescopic_ota.limits.toml``). The choices are what a
designer, and later the optimiser, picks: the gate length of each role, the
gm/ID of M2, M3 and M4, the input pair's flavour, ``vicm`` and ``vocm``, the
margins on slew rate and GBW, the aimed unit current of the bias branches,
and the CMFB capacitors.

The steps run in this order, and the flow stops at the first that fails.

Headroom budget
---------------

The budget runs first and decides whether the stack can fit at all. It works
from current densities, not sizes: each role's density is read at typical from
its gm/ID choice, and at every other corner the same density is read back from
the table of that corner, which is what a device of fixed W at a mirrored
current does.

The classic terms come first, at typical. The five overdrives must leave the
outputs some range, 2 (VDD - sum of Vov) above zero, and the ICMR lower bound
Vth1 + Vov1 + Vov5 must stay under ``vicm``, with Vov taken as 2/(gm/ID). That
form of Vov also holds in weak inversion, where VGS - Vth goes negative and
would grant a swing larger than the supply. The classic swing is not held to
the swing target, because that is a stretch row, and the swing term below
reports it.

The terms read from the tables follow, each at all five corners, and the
worst corner is reported:

.. list-table::
   :header-rows: 1

   * - Term
     - Holds when
   * - vicm
     - vicm is at least VDS5 + VGS1, with VDS5 the least that keeps the tail
       at its saturation floor
   * - VDS1
     - VDS1, as the vcasn replica on the tail node sets it, keeps M1 at the
       gain floor
   * - stack low
     - vocm minus the tail node holds VDS1 as biased plus the least VDS2 at
       the gain floor
   * - VSD4
     - VSD4, as M3's source settles under vcasp, keeps M4 at the gain floor
   * - stack high
     - VDD - vocm holds VSD4 as biased plus the least VSD3 at the gain floor
   * - vcasp
     - VDD minus the VSG of the vcasp diode leaves the diode's sink its
       saturation VDS
   * - swing
     - 4 times the nearer of the output's ends to vocm reaches the swing
       target (stretch)

The gain floor splits the gain target evenly between the two halves of the
output resistance. The NMOS half gives (gm1 ro1)(gm2 ro2), so M1 and M2 each
need gm/gds of sqrt(2 A), 44.7 for 60 dB. The PMOS half gives
(gm1/gm4)(gm4 ro4)(gm3 ro3), so M3 and M4 need sqrt(2 A gm4/gm1). "Saturated"
means that floor, read from the table at the device's own density and VSB,
not VDS >= Vov. The tail and the bias sinks sit outside the gain path and are
held to ``tail_gm_ro`` (10).

The budget designs the two cascode biases itself, because the VDS that they
leave moves with the corner. The target VDS1 is the worst corner's least plus
``saturation_margin_v``, and ``vcasn`` sits VGS2 + VDS1 above the tail node,
which is about Vth + 2 Vov. It comes from an nfet_01v8 diode whose source is
the tail node itself, so it follows VGS1 when ``vicm`` or the corner moves
it. We take the input common mode from the tail node rather than a reference
port, because the block has no port that carries ``vicm``. The replica's unit
current flows into the tail, so M5 carries I_T plus that current. ``vcasp``
sits VSD4 + VSG3 below VDD and comes from a pfet_01v8 diode. Both diodes have
a large overdrive, so their VGS falls from cold to hot faster than VGS2 and
VSG3 do, and VDS1 and VSD4 grow at the hot corners by 70 to 130 mV. That
comes out of the swing, which is why the stack terms read VDS1 and VSD4 as the
diodes set them at each corner, not as designed.

The swing term gates nothing, because swing is a stretch row of the
specification. The same floor that makes the binding terms safe makes the swing
figure conservative, since at the swing's edge only one half of one side is
squeezed.

When a binding term fails, the verdict is ``does_not_fit``. ``arcgm size``
prints every failing term with its numbers and the advice to use a folded
cascode, writes nothing and exits 1. A specification with ``vicm`` tied to
``vocm`` ends there, at the lower stack at fast_hot, because M1 and M2 then
share only VGS1.

Tail current and gm1
--------------------

The tail current comes from the differential slew rate,
I_T = (1 + ``slew_margin``) SR C_slew, since the difference of the outputs
moves at I_T/C. The specification takes the slew rate with a feedback factor
of 1, so each output also carries the other input's gate, and C_slew is
C_total plus that gate (W1 times M1's cgg per um at its bias). gm1 comes from
the GBW equation, gm1 = 2 pi GBW C_total, with GBW raised by ``gbw_margin``,
because gm1 at slow_hot is about 0.82 of typical at the same current. The
GBW row is taken open loop, so its C_total has no input gate.

The input pair's gm/ID follows as gm1/(I_T/2). Without the gate C_total
cancels in it. The gate grows with I_T, as I_T/2 over M1's density times cgg
per um, so its share of C_slew is cgg/density times SR (1 + ``slew_margin``)/2,
which is free of C_total too. The budget finds the gm/ID at which
gm/ID = gm/ID_0 (1 - share) by bisection in the tables, and reads M1's
density there before any size is known. At our spec the gate share is about
11 percent.

C_total on each output is CL, plus Cc and, in phase 2, Cs, plus the drain
capacitance of M2 and M3 from the tables at their bias, plus the junctions and
wiring that the generator's estimate gives for ``outp``
(``arcgm.layout.estimate``, held against ``signoff extract`` in
``studies/node_capacitance.txt``). The sizes depend on C_total and C_total on
the sizes, so the step is repeated until C_total settles, and ``arcgm size``
prints the sum.

Sizes
-----

Each device is drawn in fingers of the tables' 3 um width, so its finger
count is its width. The count is rounded up, so gm/ID ends at or above the
choice and gm1 never falls short, and to the multiple that its row needs (4
for the input pair's common centroid, 2 for the others). Gate lengths are
table lengths.

The bias devices are sized at typical:

.. list-table::
   :header-rows: 1

   * - Name
     - Function
   * - reference
     - diode on ``ibias``, one tail finger at the unit current
   * - m5
     - tail, both sides plus the vcasn replica's unit current
   * - casp_sink, casp_diode
     - the ``vcasp`` branch
   * - casn_sink, casn_mirror, casn_source, casn_diode
     - the ``vcasn`` replica on the tail node, fed by ``casn_source``, which
       mirrors the diode ``casn_mirror`` on ``vcasnref`` that ``casn_sink``
       draws from the ``ibias`` mirror
   * - bref_sink, bref_load, bref_cascode
     - the cascoded replica of the load that makes ``vbref``

The load replica is the load and its cascode divided by the greatest common
divisor of their finger counts, at the load's current density, so ``vbref`` is
the gate voltage that carries I_T/2 at the loads' VSD. The unit current is
set so that the replica's sink is a whole number of tail fingers, as near
``bias_current_ua`` as that allows. The diodes take the table length and
finger count whose VGS comes nearest their target. A 3 um finger at a few uA
stays near threshold even at 4 um, so the ``vcasn`` replica may be a stack of
fingers in series on one gate (``series = true`` in the sizing file). We read
such a stack as one finger at the stack's count times the density, which
leaves out the body effect of the upper fingers.

Checks at every corner
----------------------

With the sizes fixed, the operating point is solved again at each of the five
corners from the tables: the tail node from ``vicm`` - VGS1, ``vcasn`` from
the replica, node x from ``vcasn`` - VGS2, ``vcasp`` from its diode, node y
from ``vcasp`` + VSG3, ``vbref`` from the replica of the load and
``vcasnref`` from ``casn_mirror``. Every mirror is then read at its own VDS
(``predict.mirrored``): each sink and M5 at the reference diode's VGS and the
voltage of its drain node, and ``casn_source`` at the VSG of ``casn_mirror``
and its own VSD, each found in the tables by Newton steps on the density
(``Kit.at_gate``). M5 sits 0.3 V lower than the reference diode, so the tail
carries a few percent less than the finger ratio, and the pair gets the tail
less the ``vcasn`` branch. The currents and the nodes are solved in turn three
times. Every device
that must stay saturated gets its VDS margin over the least VDS that keeps its
floor, and the gain is taken at ``vocm``. A negative margin or a gain under the
target at any corner stops the flow with the device and corner named, and
nothing is written.

Predictions
-----------

The sizing file holds these figures at typical, slow_hot and fast_cold:

.. list-table::
   :header-rows: 1

   * - Figure
     - From
   * - gm1, GBW
     - gm/ID of M1 at its density and the corner, times I_T/2, over
       2 pi C_total
   * - SR
     - the pair's current over C_total with the other input's gate at its
       balanced bias, differential
   * - DC gain
     - gm1 times the two cascode resistances in parallel, with gmb in the
       cascodes
   * - phase margin
     - unity feedback, with the other input's gate on the output, against
       the pole at node x. Node y is no pole of the loop, since it only shunts
       what is left of the PMOS side's output resistance, which the output
       capacitance bypasses long before the crossing
   * - sigma(Vos)
     - Avt/sqrt(WL) of the pair, and of the load referred by gm4/gm1, from
       the Pelgrom table
   * - swing
     - as in the budget, at the sized biases
   * - input noise at 1 MHz
     - drain noise of M1 and M4 of both sides, each 4kT gm times its thermal
       and flicker factors at 1 MHz from the kit's own ``.noise`` runs
       (the noise table in ``lut.rst``), at its length, gm/ID, VDS and corner
   * - supply current
     - the tail, the reference and the three sinks, each at its own VDS
   * - area
     - the bounding box of the whole OTA's floorplan, as the generator places
       the six cells with their routing channels (``optimizer.rst``)

The floorplan is not routed yet, so the area holds the channels as estimated
and no wiring, and the file says so. ``arcgm size`` compares each prediction with its target at the three
corners. A binding figure on the wrong side stops it with the figure and
corner named, and nothing is written. A stretch figure short of its target is
printed and stops nothing. Once the stack is sized, ``arcgm size`` prints
C_total with its parts, I_T, gm1, the input pair's gm/ID and current a side,
and every predicted figure at the three corners with its target beside it.
It prints them before it checks the saturation margins and the targets, so a
refused sizing shows how far off it is. ``make compare`` holds the predictions against
ngspice on the schematic (``compare.rst``). Their comparison with the
extracted netlist is the open item predictions:extracted.

Documented example
------------------

*Telescopic Cascode*, section Quick design example, sizes for GBW 150 MHz,
CL 0.5 pF and SR 100 V/us. SR CL gives at least 50 uA, and the document takes
70 uA with 40 percent over it. 2 pi 150 MHz 0.5 pF gives gm1 0.471 mS, which
at 35 uA a side is gm/ID 13.5. ``tests/cases/sizing/spec/documented_example.toml``
sets CL as C_total (``parasitics = false``), ``slew_margin`` 0.4 and
``gbw_margin`` 1, and ``test_documented_example`` checks 50 uA, 35 uA a side,
gm1 within 2 percent and gm/ID within 5 percent. The example's 2.5 V supply
is beyond the kit's 1.8 V devices, so the case keeps 1.8 V, which none of
these figures depend on.

``test_documented_example_through_the_command_writes_nothing_and_says_why``
runs ``arcgm size`` on the same case. The stack fits its headroom budget and
has no saturation shortfall, and the command prints I_T 70 uA, gm1 0.4712 mS
and gm/ID 13.46 at 35 uA a side. It writes nothing, because the example sizes
gm1 at typical with no GBW margin, so the GBW at slow_hot is 140.4 MHz against
150 MHz, and the footprint of 3562 um2 is over our own area target of
3000 um2, which the example does not have.

The fault ``gbw_without_two_pi`` drops 2 pi from both uses of the GBW equation
in a copy of the package under ``build/fault_gbw``, and runs this regression
and the regeneration of the committed sizing against the copy. Both must fail,
and the first names gm1.

Our specification
-----------------

``arcgm size`` on ``designs/telescopic_ota/spec.toml`` at dddb402 printed this
verdict. Voltages are in V and the swing in Vpp.

.. list-table::
   :header-rows: 1

   * - Term
     - Worst corner
     - Have
     - Need
   * - classic swing
     - typical
     - 2.177
     - 0
   * - classic ICMR
     - typical
     - 0.900
     - 0.784
   * - vicm
     - slow_hot
     - 0.900
     - 0.806
   * - VDS1
     - slow_cold
     - 0.262
     - 0.204
   * - stack low
     - fast_hot
     - 0.721
     - 0.627
   * - VSD4
     - slow_cold
     - 0.261
     - 0.189
   * - stack high
     - fast_hot
     - 0.750
     - 0.602
   * - vcasp
     - slow_cold
     - 0.315
     - 0.126
   * - swing (stretch)
     - fast_hot
     - 0.376
     - 1.0

The stack fits, but with the spec's own choices the sizing misses two binding
targets, so ``arcgm size`` writes nothing. The supply current is 100.4 uA at
typical and 100.7 uA at slow_hot, over the 100 uA target, because the tail now
also slews the other input's gate and ``slew_margin`` still holds the 20
percent that once stood in for it. The footprint is 3420 um2, over the 3000 um2
target. ``arcgm optimize`` searches the lengths, gm/ID and margins from this
starting point and commits the sizing of ``optimizer.rst``. Its predictions
and their ratios to ngspice are in ``compare.rst``.

One headroom figure is held against ngspice.
``test_vgs1_and_gm_ro_at_slow_cold_against_a_direct_op`` builds one side of
the input pair as sized (12 fingers of 3 um, nf=1) at slow_cold, with its gate
at ``vicm``, its drain at node x as the flow solves it and its current drawn
from the source. At 4aa754f the tables give VGS1 0.6501 V and gm/gds 57.65,
and ngspice 0.6503 V and 58.73 (limits 10 mV and 10 percent).

``tests/test_half_circuit.py`` runs one side of the sized stack in ngspice
(M1 to M4 as sized, one instance per finger, the tail node and the bias
voltages as the flow solves them and a servo holding the output at ``vocm``).
At typical it gives node x 0.5918 V against 0.5916 V, node y 1.5389 V against
1.5378 V and a gain of 75.52 dB against 75.49 dB, and at fast_hot 73.31 dB
against 73.30 dB (run at 286d77b).
Because the tail node is forced to the predicted voltage, VDS1 agrees by
construction, and the current of M1 is the real check on VGS1. The hand
calculations of every predicted figure are in ``tests/test_predict_hand.py``.

Bad input
---------

A spec field that is missing, of the wrong type or out of its range stops the
flow with the field named. ``supply.vdd`` above 1.8 V is refused as above the
rating of the kit's 1.8 V devices (nfet_01v8 and pfet_01v8), where the tables'
VDS axis also ends. The input pair's gm/ID that the targets and margins give
must lie between 3 and 25 /V, and the CMFB capacitors must be ones that the
array can draw. A gm/gds floor that the tables never reach is reported with the
spec field that set it. A stack whose gates alone exceed the area target stops
before the generator draws it, because a PMOS past its gm/ID plateau can ask
for thousands of fingers. Missing tables stop with an error that names
``make lut``, and a bias that the tables don't hold is reported as such.

Where it is weak
----------------

* The slew rate prices the other input's gate at its balanced bias. While the
  pair is switched, one input has lost its channel and the other's source
  follows its gate, so the step bench slews faster than predicted, by 6.1
  percent at typical and 11.6 percent at fast_cold on the sizing committed at
  9f95041 (``compare.rst``).
* The noise table is read at VSB 0, while M1's source sits on the tail node.
* The junctions are priced at zero bias, an upper bound, and the extracted
  netlist carries more junction on ``xp`` and ``yp`` than is drawn (listed in
  ``doc/misses.rst``).
* A series stack in the ``vcasn`` replica is read without the body effect of
  its upper fingers.
