Lookup tables
=============

Every sizing step reads the kit's transistors through tables that ngspice sweeps
once per device, corner and temperature. There are 45 of them: nfet_01v8_lvt,
nfet_01v8 and pfet_01v8 at tt, ss, ff, sf and fs, each at -40, 27 and 125 C,
all from the kit's combined model library. ``make lut`` builds them into
``build/lut/`` (about 520 MB, never committed), together with the Pelgrom fit,
the drain noise table and the gm/ID charts.

Sweeps
------

One deck holds one device type at one corner and temperature. It has one
instance for each of 12 gate lengths, all on the same gate, drain and bulk
sources with the source grounded. A control loop steps VSB and, at each step,
runs a nested DC sweep of VGS inside VDS. Voltages are magnitudes. A PMOS deck
applies them with the opposite sign.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
     - Points
   * - L
     - 0.33, 0.4, 0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0 um
     - 12
   * - VGS
     - 0 to 1.8 V in 20 mV steps
     - 91
   * - VDS
     - 0.05 to 1.8 V in 50 mV steps
     - 36
   * - VSB
     - 0 to 1.2 V in 0.2 V steps
     - 7

The shortest length is the generator's own minimum (the licon of a dummy or
strap head needs 0.33 um of poly), so the tables cover exactly the lengths that
the layout can draw. Every instance is one finger at the generator's unit
finger width of 3 um with nf=1, which is how Magic extracts our rows (each
finger becomes its own device). ID/W therefore scales exactly with the finger
count of the layout. The instances carry no source or drain area, so ``cdd``
holds no junction capacitance. Magic adds those areas to the extracted devices.

Note that one instance with W=24 and nf=8 is not the same device to the kit's
models as eight instances with W=3. The geometry terms of ``delvto``, for one,
see the whole width. ``studies/finger_form.spice`` shows the
drain current of the single wide instance at 1.13 times that of its eight
fingers for nfet_01v8 (L 0.5 um), 1.05 for nfet_01v8_lvt and 0.94 for pfet_01v8
(L 1 um), at tt and 27 C (ngspice run of the deck at f296fdf). The cell
templates therefore write one instance per finger, at the finger width with
nf=1 (``XM1A_0`` to ``XM1A_7`` for one side of the input pair), so the
schematic, the tables and the extracted netlist hold the same device.
``tests/test_finger_current.py`` holds each side of the input pair's schematic
within 1 percent of the table's current for its fingers, and checks that one
wide instance at the same bias falls outside it.

Each table stores id, gm, gds, gmbs, cgg, cgs, cgd, cdd, cgso, cgdo and vth of
every point, as ngspice's BSIM4 reports them, except that id and vth are stored
as magnitudes. ngspice leaves the overlap capacitance out of ``cgg``, so we keep
``cgso`` and ``cgdo`` beside it. The total gate capacitance is
``cgg + cgso + cgdo``, and the lookup test holds it against the gate current of
an AC run. ``cgs`` and ``cgd`` follow the BSIM4 sign (``dQg/dVs`` is
negative).

A table file is ``build/lut/DEVICE_CORNER_TEMP.npz`` (``m40`` for -40 C), with
the four axes, the eleven arrays indexed ``[L, VSB, VDS, VGS]`` in float32,
and the device, corner, temperature, finger width and format name. The reader
refuses a file whose metadata, finger width, shapes or values do not match what
it expects, and one that is truncated or unreadable.

Runs and failures
-----------------

``arcgm lut`` runs the 45 sweep decks, the mismatch deck and the 10 noise decks
through a process pool, one ngspice run per worker on one thread (``set num_threads=1`` in the
run folder's ``.spiceinit``). ``-j N`` sets the number of workers, and the
default is the number of cores that the process may use, so ``taskset`` is
respected. Each run has its own folder under ``build/lut/runs/`` with the deck
and the log. The binary raw file is deleted once its table is written.

A run fails when ngspice exits with an error or when any line of its log
mentions an error or a warning, because ngspice goes on after many errors and
only warns about a missing vector. One kit message is let through: BSIM4's
parameter check warns that ``Eta0`` is slightly negative in some ss bins of
nfet_01v8 and nfet_01v8_lvt, and then simulates with it. A failed deck removes
its table, so no table from an earlier run stands in. The run then exits
non-zero and names every failed deck. The file ``build/lut/.built`` is written
only after a whole run in which every deck succeeded, and the tests that read
the tables fail without it.

``arcgm lut --corner tt --device pfet_01v8`` sweeps a subset and leaves the
Pelgrom and noise tables alone. ``arcgm lut --noise`` builds only the noise
table and leaves the stamp as it is. A corner, device or temperature that is not one of the
tables' own (``--corner nokit``, say) is refused before anything runs.

Lookups
-------

``arcgm.lut.table.load(folder, device, corner, temperature)`` gives a table,
and ``lookup(gm_id, length, vds, vsb)`` gives the device at that gm/ID as a
``Point``. The example column below is nfet_01v8_lvt at tt and 27 C, gm/ID 12,
L 1 um, VDS 0.6 V and VSB 0.2 V (tables of f296fdf).

.. list-table::
   :header-rows: 1

   * - Field
     - Unit
     - From the table
     - Example
   * - ``gm_id``
     - 1/V
     - gm / id
     - 12.0
   * - ``vgs``
     - V
     - the VGS axis
     - 0.659
   * - ``id_per_w_ua_um``
     - uA/um
     - id / W
     - 3.01
   * - ``gm_ro``
     -
     - gm / gds
     - 83.2
   * - ``cgg_per_w_ff_um``
     - fF/um
     - (cgg + cgso + cgdo) / W
     - 5.50
   * - ``ft_hz``
     - Hz
     - gm / (2 pi Cgg)
     - 1.04e9
   * - ``vth``
     - V
     - vth
     - 0.526
   * - ``gmb_gm``
     -
     - gmbs / gm
     - 0.157
   * - ``cdd_per_w_ff_um``
     - fF/um
     - (cdd + cgdo) / W
     - 0.265
   * - ``cgs_per_w_ff_um``
     - fF/um
     - (cgso - cgs) / W
     - 4.85

VGS and vth are magnitudes for both polarities. BSIM4 gives ``cgs`` as
dQg/dVs, which is negative, so the gate-source capacitance is ``cgso - cgs``
and comes out positive. Cdd holds no junction capacitance, because the sweep
instances carry no drain area. The lookups take logarithms of most of these,
so the reader refuses a table in which id, gm, gds, gmbs or any of the three
capacitance sums is not positive at every point.

At each neighbouring grid point of L, VDS and VSB, gm/ID is followed from the
top of the VGS sweep downwards for as long as it keeps rising, and the request
is found on that branch. The kit's pfet_01v8 has a shallow dip of gm/ID in
moderate inversion at 27 C (17.59 down to 17.47 /V and up again at L 1 um,
around 0.1 uA per finger), so a point that falls less than 2 percent below the
highest gm/ID seen so far is left out and the branch goes on past it. A deeper
dip ends the branch. That happens in weak inversion at -40 C, where
pfet_01v8 ends its branch between 20.4 and 24 /V at 99.6 percent of the grid
points of the five corners, at about 0.03 uA/um. Near such a dip gm/ID hardly changes over a wide span
of VGS, so a request there fixes the current only loosely. VGS and vth are
interpolated linearly. ID, gds, gmbs and the capacitances are interpolated as
logarithms along gm/ID, linearly in VDS and VSB, and against log L between
lengths, so power laws in L are followed exactly. A lookup takes gm as gm/ID
times ID. A value within 1e-9 of a grid point is taken as that point.

Once a width is sized at tt and 27 C, the other corners must be read at the
same current, not at the same gm/ID. ``at_current(id_per_w_ua_um, length, vds,
vsb)`` gives the ``Point`` at a drain current density in uA/um. At each
neighbouring grid point it finds the VGS where the current reaches the density
(log ID is interpolated linearly in VGS, and ID rises with VGS on every curve
of the tables), reads the other quantities there, gm included, and combines
the neighbours with the same weights as a lookup. ``min_vds(id_per_w_ua_um,
length, vsb, gm_ro_floor)`` steps up the VDS axis with ``at_current`` and
returns the lowest VDS at which gm/gds reaches the floor, interpolating gm/gds
linearly in VDS from the grid point below. It takes the first crossing from
below, so a gm/gds that falls again at high VDS does not matter. For example,
3 uA/um of nfet_01v8_lvt at L 1 um, VDS 0.6 V and VSB 0.2 V is gm/ID 12.0 at tt
and 27 C and reads VGS 0.710 V and gm/ID 14.1 at ss and -40 C, where it reaches
gm/gds 40 at VDS 0.228 V (tables of f296fdf).

A VDS point at which the density is out of reach counts as below the floor.
When the floor is met at the first VDS point (0.05 V), or right after a point
out of reach, that grid point is returned. Note that ``at_current`` at the
returned VDS combines gm and gds as logarithms between the two VDS points and
can read slightly under the floor (39.4 against 40 for nfet_01v8 at tt and
27 C, 5 uA/um, L 0.5 um and VSB 0.3 V).

A request outside an axis raises an error that names the axis, the value and
the table's range, and is never clamped to the edge::

    L 4.001 um is outside the table's 0.33 to 4 um
    gm/ID 40 /V is outside the table's 0.7625 to 30.6 /V for nfet_01v8_lvt at tt, 27 C, L 1 um, VDS 0.6 V, VSB 0.2 V
    current density 500 uA/um is outside the table's 1.075e-07 to 121.7 uA/um for nfet_01v8_lvt at tt, 27 C, L 1 um, VDS 0.6 V, VSB 0.2 V
    gm/gds floor 500 is never reached for nfet_01v8_lvt at tt, 27 C, 3 uA/um, L 1 um, VSB 0.2 V between VDS 0.05 and 1.8 V, the best is 99.59 at VDS 1.8 V

The gm/ID and current density ranges are the ones that every neighbouring grid
point can give, and their quoted ends are rounded inwards, so both can be asked
for.

These errors are of their own kind (``OutsideTablesError``, a ``LutError``),
so ``arcgm size`` reports them as a bias that the tables do not hold and keeps
the advice to run ``make lut`` for a table that is missing or damaged.

Accuracy
--------

The tests hold the tables against our own ngspice decks, written apart from the
sweep decks. One table point of each device (L 1 um, VDS 0.9 V, VSB 0.2 V,
VGS 0.8 V for NMOS and 1.2 V for PMOS) matches a direct ``.op`` within
1 percent for id, gm and gds at ss/125 C and at ff/-40 C. A lookup of
nfet_01v8_lvt between grid points (gm/ID 12, L 0.7 um, VDS 0.63 V,
VSB 0.31 V) matches a direct run at the VGS that it returned within 2 percent
for gm/ID, 3 for ID/W, 5 for gm*ro, 2 for Cgg from the gate current and 10 for
fT from the unity current gain of an AC sweep.

``at_current`` and ``min_vds`` are held against direct runs at the VGS that
``at_current`` returned, a ``.op`` for the current and gm/gds and a DC sweep of
VDS in 1 mV steps, with the gate held, for the gm/gds crossing. The figures
below are from those tests on the tables of f296fdf. A round trip from a
lookup at gm/ID 12 or 9 to its current density and back through
``at_current`` gives VGS within 0.5 mV and gm/ID within 0.2 percent.

.. list-table::
   :header-rows: 1

   * - Request
     - Table, corner
     - Result against the direct run
     - Test limit
   * - ``at_current(3, 0.7, 0.63, 0.31)``
     - nfet_01v8_lvt, ss, -40 C
     - current +0.45 %, gm/gds -0.3 %
     - 3 %, 10 %
   * - ``at_current(1.5, 1.75, 0.47, 0.13)``
     - pfet_01v8, ff, 125 C
     - current +0.46 %, gm/gds -3.7 %
     - 3 %, 10 %
   * - ``min_vds(5, 0.5, 0.3, 40)``
     - nfet_01v8, tt, 27 C
     - 0.281 V, +1.2 mV
     - 25 mV
   * - ``min_vds(2, 1.0, 0.2, 40)``
     - pfet_01v8, tt, 27 C
     - 0.324 V, -0.4 mV
     - 25 mV

Between grid lengths the lookup is only as good as the models are smooth in L,
and pfet_01v8 is not. ``studies/lut_interpolation.py`` sweeps each device again
at the geometric midpoints of the table lengths and compares the lookup with
that sweep over gm/ID 5 to 18, VDS 0.2 to 0.9 V and VSB 0 to 0.6 V. The
figures below are from its run at f491444 (``studies/lut_interpolation.txt``).

.. list-table::
   :header-rows: 1

   * - Table
     - ID/W, worst
     - gm*ro, 95th percentile
     - gm*ro, worst
     - VGS, worst
   * - nfet_01v8_lvt, tt, 27 C
     - 4.8 %
     - 0.8 %
     - 9.7 % (L 2.24 um)
     - 5.1 mV
   * - nfet_01v8, tt, 27 C
     - 0.6 %
     - 1.4 %
     - 2.4 %
     - 0.9 mV
   * - pfet_01v8, tt, 27 C
     - 71 % (L 0.55 um)
     - 15 %
     - 49 % (L 0.55 um)
     - 65 mV
   * - pfet_01v8, ss, 125 C
     - 3.4 %
     - 16 %
     - 64 % (L 0.55 um)
     - 4.4 mV

The pfet_01v8 models are continuous in value across their bin edges at 0.5,
1.0 and 2.0 um but not in slope, and with the bulk above the source the
output conductance changes steeply just above the 0.5 and 1.0 um edges. The
worst ID/W and VGS figures of pfet_01v8 at 27 C sit at gm/ID 18, on the
shallow dip described above, where the two neighbouring lengths put the dip
at different VGS. The tables are right at their own lengths, so the sizing
flow should choose L from the table's lengths, at least for the PMOS roles. The lookup test of pfet_01v8
at L 1.1 um reads gm*ro 6 percent low and stands as a listed miss.

Mismatch
--------

The Pelgrom table comes from one deck at tt_mm and 27 C with 100 instances of
each device type at W 3 um and L 0.5, 1.0 and 4.0 um (1.5, 3 and 12 um2), all
in strong inversion and saturation. The kit draws its mismatch per instance
while ngspice parses the deck, so one deck gives every sample. The seed is
``.option seed=1`` in the deck itself, because an ``rndseed`` set in
``.spiceinit`` does not reach those draws.

The coefficients are defined on the difference of a pair,
sigma(dVT) = Avt / sqrt(W L), so each single-device spread is multiplied by
sqrt(2) before a least-squares fit through the origin against 1/sqrt(W L).
The current factor of each instance is taken as the change of id left after
the threshold term, dbeta/beta = did/id + (gm/id) dVT. The results go to
``build/lut/pelgrom.json``, and the samples to ``pelgrom_samples.npz``.

.. list-table::
   :header-rows: 1

   * - Device
     - Avt (mV um)
     - Abeta (% um)
     - sigma(VT) of one device at 1.5, 3 and 12 um2 (mV)
   * - nfet_01v8_lvt
     - 7.29
     - 0.08
     - 4.15, 2.99, 1.62
   * - nfet_01v8
     - 5.51
     - 0.04
     - 3.29, 2.13, 1.05
   * - pfet_01v8
     - 8.79
     - 0.08
     - 5.22, 3.48, 1.61

These are from ``make lut`` at f296fdf. The kit varies only the threshold
(``delvto``), so Abeta is the residue of the extraction and close to zero. The
plan's figure of about 5 mV um for nfet_01v8_lvt is the single-device
coefficient, 7.29 divided by sqrt(2). Both give sigma(Vos) of about 1.7 mV for
an input pair of 18 um2 per side. The tests compare each fitted Avt with the
spread of the 1 um samples computed directly (within 10 percent) and with the
kit's own ``sw_mm_vth0`` and its geometry factors (within 15 percent).

Drain noise
-----------

The noise table gives the drain current noise of each device at 1 MHz as two
factors of 4kT gm, so that S_id = 4kT gm (gamma + flicker). ``gamma`` is the
thermal part and ``flicker`` the 1/f part at 1 MHz. T is the temperature of the
run, and gm is the device's own ``@m...[gm]``. The table is
``build/lut/noise.npz``, with id, gm, gamma and flicker of every point indexed
``[corner, temperature, L, VDS, VGS]`` in float64.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
     - Points
   * - corner
     - tt, ss, ff, sf and fs, each at -40, 27 and 125 C
     - 15
   * - L
     - the 12 table lengths
     - 12
   * - VGS
     - 0.1 to 1.4 V (NMOS) and 0.14 to 1.8 V (PMOS) in 20 mV steps
     - 66, 84
   * - VDS
     - 0.1 to 0.4 V in 50 mV steps, 0.5, 0.6, 0.8 and 1.0 V
     - 11
   * - VSB
     - 0
     - 1

Each noise deck holds the 12 lengths of one polarity at one process corner
(nfet_01v8_lvt and nfet_01v8 share a deck), all on one gate and one drain
source, so the kit is loaded once for the three temperatures. The deck
steps the temperature with ``option temp``, which gives the same operating
point and noise as a deck with ``.temp``. At each VDS a DC sweep of the gate
saves id and gm of every instance. Then one ``.noise`` run at 1 MHz per gate
step reads every device's contribution. A 1 ohm CCVS on the drain source is
the output and the gate source is the input, so each device's output noise is
its drain current noise density. ngspice splits each contribution into its
generators, and we take the ``1overf`` part as the flicker noise and the rest
(the channel, the source, drain and body resistances) as the thermal noise.
The save list of the DC sweep must be deleted before the noise runs, because
with a save list ngspice drops the contributions from its noise plot.

We read the split rather than a second, higher frequency because no single
frequency works for every device. nfet_01v8 at L 0.5 um, gm/ID 19 and -40 C
still has 2 percent flicker noise at 1 GHz, and at 10 GHz the same device at
ss and 125 C reads gamma 1.75 instead of 1.31, as the parasitic resistances
come in through the capacitances.

``Kit.noise(model, corner, gm_id, length, vds)`` gives a ``NoiseFactors`` with
``gamma`` and ``flicker_1mhz``. The corner is a (process, temperature) tuple,
as ``Kit.table`` takes. The lookup follows gm/ID along VGS at the two
neighbouring VDS points with the sweep tables' rule for dips, interpolates
gamma linearly and flicker as a logarithm, and combines the two VDS points
linearly. It reads the table lengths only, since pfet_01v8 is not smooth in L
between them. Another length, a gm/ID or VDS outside what both neighbours
give, a corner or device that the file does not hold, and a missing or damaged
file each raise an error, and the last two name ``arcgm lut``. The table is at
VSB 0, so a device with its source above the bulk is read as if it had none.

From VDS 0.15 V up, the gm/ID range reaches down to 3 /V at every point. At
the top, 25 /V is reached at -40 and 27 C except by pfet_01v8 at -40 C, whose branch ends at its gm/ID dip
(20.8 /V at worst). At 125 C no device reaches 25 /V, and the range ends
between 19.8 and 23.9 /V.

The figures below are at VDS 0.3 V, from ``arcgm lut --noise -j 2`` at 6bd6842.
That run took 43.8 s on two cores (``taskset -c 0-1``), with 86 s of CPU time,
so a whole ``arcgm lut`` on two cores should take about 43 s longer than before
while the pool keeps both cores busy. We did not time a whole run.

.. list-table::
   :header-rows: 1

   * - Device, L, gm/ID
     - tt, 27 C
     - ss, 125 C
     - ff, -40 C
   * - nfet_01v8_lvt, 1 um, 17
     - 1.68, 0.017
     - 1.58, 0.0044
     - 1.65, 0.040
   * - pfet_01v8, 0.5 um, 12
     - 0.93, 0.164
     - 0.84, 0.079
     - 0.95, 0.274
   * - nfet_01v8, 0.5 um, 19
     - 1.67, 4.57
     - 1.31, 0.057
     - 1.69, 11.6

Each cell gives gamma and then flicker at 1 MHz. The NMOS thermal noise is
2.0 to 2.5 times that of the long-channel gamma of 2/3, and the PMOS thermal
noise 1.25 to 1.43 times it. The process corner moves both factors by a few
percent at most, while the temperature and gm/ID move flicker by decades.
nfet_01v8 at short gates is dominated by flicker noise at 1 MHz, except near
weak inversion at 125 C.

``tests/test_noise_table.py`` holds the lookup against direct ``.noise`` runs
of one device at the VGS that the sweep table gives for the gm/ID. It takes
gamma from the first decade above 1 MHz where the device's flicker part is
under 1 percent, and flicker from that part at 1 MHz. The test limit is
3 percent for each.

.. list-table::
   :header-rows: 1

   * - Device, corner
     - S_id at 1 MHz, lookup against the run
     - gamma
     - flicker
   * - nfet_01v8_lvt, tt, 27 C, L 1 um, gm/ID 17
     - -0.10 %
     - 1.683 against 1.686 (10 MHz)
     - 0.0173 against 0.0174
   * - pfet_01v8, tt, 27 C, L 0.5 um, gm/ID 12
     - -0.06 %
     - 0.931 against 0.934 (100 MHz)
     - 0.164 against 0.164
   * - nfet_01v8, ss, 125 C, L 0.5 um, gm/ID 19
     - 0.00 %
     - 1.311 against 1.319 (10 MHz)
     - 0.0565 against 0.0566
   * - nfet_01v8, ff, -40 C, L 0.5 um, gm/ID 19
     - -0.12 %
     - 1.687 against 1.696 (10 GHz)
     - 11.57 against 11.59

The kit's models use BSIM4's holistic thermal noise model (``tnoimod = 1``).
In ngspice (``b4noi.c`` and ``b4ld.c``) its drain noise is
4kT (Vdseff / ID) ((rnoia (gm + gmbs) + gds)^2 - rnoib^2 (gm + gmbs + gds)^2),
leaving out the terms in tnoia and tnoib, which grow with
(Vgsteff / EsatL)^2 and so are small on a long gate. It does not fall to 2/3
at long gates. At L 4 um, gm/ID 6, VDS 0.6 V and
tt, 27 C the table gives gamma 1.79 for nfet_01v8_lvt, 2.11 for nfet_01v8 and
0.97 for pfet_01v8. The formula with the operating point of a direct run
(vdsat for Vdseff) and each bin's rnoia and rnoib (0.912 and 0.26, 0.94 and
0.26, 0.69 and 0.34) gives 1.82, 2.11 and 0.96, and the test holds the two
within 3 percent. At this bias Vdseff gm/ID is about 1.65, (1 + gmbs/gm)^2 is
1.44 to 1.57 and rnoia^2 - rnoib^2 is 0.76 to 0.82 for the NMOS and 0.36 for
pfet_01v8. The excess over 2/3 is therefore the form of the kit's noise model
and not a short-channel effect.

Charts
------

``arcgm lut --plot`` draws ID/W, gm*ro and fT against gm/ID for each device at
tt and 27 C, at L 0.33, 1 and 4 um, VDS 0.9 V and VSB 0, into
``build/lut/charts/``.
