# arcgm

arcgm sizes analog blocks on SKY130 with the gm/ID method and carries each sized block through netlist, layout and sign-off. The first block is `telescopic_ota`, a fully differential NMOS-input telescopic cascode OTA with a switched-capacitor CMFB at 1.8 V, sized for least area.

Sizing reads the kit's transistors through lookup tables that ngspice sweeps for nfet_01v8_lvt, nfet_01v8 and pfet_01v8 at tt, ss, ff, sf and fs, each at -40, 27 and 125 C, with a Pelgrom fit from a mismatch deck and a table of drain current noise from `.noise` runs (see `doc/lut.rst`). The sizing file `designs/telescopic_ota/sizing.toml` is the only place that holds a device size. The Jinja2 templates in `arcgm/templates/` turn it into SPICE subcircuits, with one kit instance for each finger at nf=1, as Magic extracts the rows and as the tables were swept, each with the AD, AS, PD and PS of the diffusion that the layout draws for it, and the gdstk generator in `arcgm/layout/` draws every shape of the layout itself from the kit's layer numbers and rule values. The sizing file is written by `arcgm optimize` from the design inputs in `designs/telescopic_ota/spec.toml`. Each of its trials runs the sizing flow of `arcgm size` with other lengths, gm/ID values, input flavour and margins: a headroom budget with its verdict comes first, then the tail current from the slew rate, gm1 from the GBW, W/L from gm/ID, the cascode biases and their devices, checks at all five corners and the predicted figures (see `doc/sizing.rst`). TPE trials come first and a seeded descent from the best of them follows, and the optimiser keeps the trial with the least footprint of the whole OTA's floorplan whose predictions sit inside guard bands at every corner. Each band is a target of the spec moved by a ratio or an offset that the spec file gives (see `doc/optimizer.rst`). Changes go into the spec file, never into the sizing file. `make` writes it, and `make test` fails when it differs from the committed one.

## Set-up

The tools that the project needs are on the design machine: `signoff` (the sign-off command), Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE`, and ngspice, with the SKY130 kit in `$PDK_ROOT`. Python 3.11 or newer is needed. The Makefile makes a virtual environment in `.venv` and installs the package there with numpy, scipy, optuna, jinja2, gdstk, matplotlib (for the gm/ID charts) and pytest.

```
make          # builds the lookup tables, runs arcgm optimize, then builds every netlist and layout from the sizing file
make test     # the same build, then the sizing file against the committed one, the unit tests, signoff run signoff/telescopic_ota.toml, the guard-ring check and the floating-net check
```

`make lut` alone builds the 45 tables, the Pelgrom fit, the drain noise table and the charts into `build/lut/` with one ngspice run per core (`arcgm lut -j N` to choose). The tests that read the tables fail until it has run.

`.ci/run` is the CI job. It installs what is missing, runs `make test` with an empty HOME and prints `signoff/pending`.

## Sign-off

`signoff run signoff/telescopic_ota.toml` judges what `make` has built against the locked specification in `signoff/telescopic_ota.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every open item with its reason.

The benches in `benches/` measure every row of the specification on `telescopic_ota` at the five corners, and `doc/ota.rst` says what each one does. Until the whole OTA is routed, signoff runs them on its schematic, and each binding row stays in `signoff/pending` with its worst figure there. `signoff sim signoff/telescopic_ota.toml BENCH --corner NAME` prints one bench's figures in seconds. Three of our own checks hold the benches' measurements against a second simulation or a hand calculation at typical: `checks/loop_margin.py` (the loop bench's phase margin against the open-loop response), `checks/cmfb_gain.py` (the common-mode loop gain against the operating point) and `checks/slew_rate.py` (the slew rate against I_T/C_total). pytest runs them. `make compare` (`checks/compare.py`, `doc/compare.rst`) holds arcgm's predictions for the committed sizing against the benches on the schematic at typical, slow_hot and fast_cold, and runs in `make test` after signoff.

## Cells

| cell | contents | ports |
|---|---|---|
| input_pair | M1A and M1B in common centroid, ABBA over BAAB, dummies at both ends of each row, in a P+ ring | inp, inn, xp, xn, tail, vss |
| ncascode_array | M2A and M2B interdigitated ABBA under one `vcasn` gate strap, dummies at the ends, in a P+ ring | xp, xn, outp, outn, vcasn, vss |
| pload_array | M4A and M4B in common centroid (ABBA, gates on `cmfb`) above M3A and M3B interdigitated under one `vcasp` strap, dummies at every row end, in one n-well inside an N+ ring on `vdd` | outp, outn, vcasp, cmfb, vdd |
| cmfb_caps | Cc and Cs of both sides on cap_mim_m3_1, one unit capacitor in a common-centroid array with no dummy units | outp, outn, cmfb, csp_top, csp_bottom, csn_top, csn_bottom |
| tail_bias | M5, the reference and the vcasp, vbref and vcasn sinks in one row on `ibias` with dummies at the ends, in a P+ ring; the vcasn replica in its own P+ ring; casn_source beside its diode casn_mirror in one row on `vcasnref`, the load replica, the replica's cascode and the vcasp diode, in one n-well inside an N+ ring on `vdd`; `vcasnref` stays inside the cell | ibias, tail, vcasn, vcasp, vbref, vdd, vss |
| cmfb_switches | the eight transmission gates of the CMFB and the two clock inverters that make `ph1b` and `ph2b`, NMOS in a P+ ring and PMOS in an N+ ring | ph1, ph2, vcm, vbref, outp, outn, cmfb, csp_top, csp_bottom, csn_top, csn_bottom, vdd, vss |
| telescopic_ota | the whole OTA: in the netlist, the six cells above wired as `doc/ota.rst` describes; in the layout, every cell placed in shelves with routing channels kept free, not routed yet, so signoff judges its rows on the schematic only | vdd, vss, inp, inn, outp, outn, ibias, vcm, ph1, ph2 in the netlist; none in the layout yet |

The cells' areas from `signoff run signoff/telescopic_ota.toml` at commit 9f95041, with the sizing file that `arcgm optimize` wrote there:

| cell | area (um2) |
|---|---|
| input_pair | 135.57 |
| ncascode_array | 49.90 |
| pload_array | 186.51 |
| cmfb_caps | 326.92 |
| tail_bias | 758.34 |
| cmfb_switches | 132.57 |

They add up to 1589.81 um2. The floorplan of the whole OTA, as `arcgm.layout.floorplan.place` gives it at 9f95041, is 76.905 by 30.295 um (2329.84 um2), and that footprint is the area that the sizing file predicts (2329.8 um2). The top shelf holds `pload_array`, `ncascode_array`, `cmfb_caps` and `cmfb_switches` from left to right, and the bottom shelf `input_pair` and `tail_bias`. The rest of the box is routing channels and the ends of the shorter shelf (Optimiser, section Floorplan). The sizing committed at dddb402 gave 1790.41 um2 of cells in a floorplan of 2810.12 um2. The run at 8aeb790 gave 33.69 fF of wiring capacitance in `cmfb_caps`.

In `cmfb_caps` the extracted coupling from `cmfb` is 2.687 fF to `outp` and 2.627 fF to `outn` (read from the extracted netlist of `signoff run` at dddb402, where `cmfb_caps` had the capacitors and area that it has now), so the two Cc halves differ by 0.12 percent through wiring. Until f36fd45 the array held its 12 units in a ring of 20 dummies at 812.60 um2, with 0.23 percent between the halves. `doc/cmfb_caps.rst` gives the matching that the CMFB needs and why no dummy is kept.

Every port is a labelled pin on metal in the cell's top. Every device group sits in a guard ring that `checks/guard_ring.py` checks, because signoff extracts no substrate coupling. For each group that the generator declares in the cell's rings.json, the check requires:

- every gate in the group to read, from its implant and well, as the type that the group declares (nsdm outside the n-well for NMOS, psdm inside it for PMOS),
- a closed ring of the matching tap (P+ in the substrate, N+ in the n-well) whose hole holds all of the group's diffusion and poly,
- no stretch of the ring's tap longer than 1 um without a licon, nor of its li1 without an mcon to met1, and a met1 loop closed around the group, because a ring collects carriers only near its contacts,
- the ring on the group's net, traced through the layout's own connectivity with the diffusion cut under every gate, so a ring on the sources' net (the loads' `vdd`) is told apart from one shorted to a drain.

`cmfb_caps` holds no device in the substrate and has no ring.

Every net inside a cell must have a DC path to a port, a global net or ground. `checks/floating_nets.py` reads the netlist that `signoff extract` writes for each cell, joins nets through resistors, voltage sources, inductors, diodes and MOS channels, and fails on any group that holds no port, global net or ground. Capacitor plates, MOS gates and bulks, current sources and the 1e15 ohm resistors that signoff puts on netless metal are no DC path. An operating point of such a net is singular or rests on gmin, and LVS can't see it when it belongs to a dummy whose terminals are shorted, because LVS drops those. A device of a kind that the check doesn't know, a subcircuit call or a line that it can't read is an error, never a pass. `make check-floating` runs it on every cell after `signoff run`.

In `tail_bias` the node between the cascode and the load of the vbref replica is `yref`, and the nodes inside a series vcasn replica are `stack1` to `stackN-1`, counted from `vcasn` down to `tail`. None of them carries a label.

The internal nodes between M4 and M3 are `yp` and `yn`. They are joined across the two rows of `pload_array` by met1 at its sides and carry no label. The CMFB capacitor nodes are named by plate: `csp_top` is the top plate of Cs on the `outp` side, which the switches take to `vcm` in phase 1 and to `outp` in phase 2, and `csp_bottom` is its bottom plate, taken to `vbref` and then to `cmfb`.

## Layout

A MOS row is built from diffusion islands with vertical poly fingers. Every source and drain column carries a licon stack, an li1 column and a met1 strip, and the met2 tracks of the source and drain nets run over the diffusion with a via where a strip is on their net. The gates of one net are joined by a poly strap at the diffusion edge, an li1 track over the strap contacts, and a met2 track above it, with a via at every inner column. Dummy fingers at the row ends have their gate, source and drain on the end column's net. Tracks of rows that share a net are joined by met1 at the side of the cell.

The CMFB capacitors are built from one square cap_mim_m3_1 unit, whose side and the values of Cc and Cs are kept in the sizing file. Each value must be a whole number of units within 1 percent at the typical corner (2.0 fF/um2 on the drawn side plus 0.15 um, as the kit's combined model library has it), otherwise the sizing file is refused. The array places Cc in whole columns on `outn` and `outp` (outn, outp, outp, outn), and Cs in a split column at each end, `csp` above `csn` on the left and the reverse on the right, so all four capacitors share one centroid. The array has two rows and every gap is 1.48 um, the least distance between capm on separate bottom plates (1.2 um of met3 space and 0.14 um of met3 past each capm). Each unit then has the array's edge on one side and a unit 1.48 um away on the others, and every unit on `outp` has one on `outn` in the same surroundings, as `csp` has `csn`. An edge effect falls on both halves alike and cancels in their ratio, so no dummy unit is drawn (`doc/cmfb_caps.rst` gives the matching figures). Top plates are connected in met4 and leave straight up or down to bus bands above and below the array. Met3 keeps 1.34 um from every capm (capm.11 as Magic checks it), and buses that don't overlap share a level, so each band holds two levels. Bottom plates leave through via2 into met1 and met2. The Cc bottom plates are joined by narrow met3 straps rather than one sheet, because a sheet gives the inner units more fringe to `cmfb` than the outer ones.

The rows set the smallest device that can be drawn. In the central and bias cells every gate needs a 0.33 um length for the licon on its strap or dummy head, and a finger must be wide enough for its met1 strips to take a via on each met2 track that crosses it, which is 1.47 um for the three tracks of the M1 and M4 rows and 1.83 um for the four of the M2 and M3 rows. In `tail_bias` the mirror row carries six tracks (2.55 um), the row of casn_mirror and casn_source three (1.47 um), and the rows of the vcasn replica, the load replica, the replica's cascode and the vcasp diode two (1.11 um). Devices that share a row must also share its model, length and finger width, which holds M5, the reference and the three sinks together, and casn_source with casn_mirror. The sizing reader refuses anything else with the same limits that the rows use, so `arcgm netlist` and `arcgm layout` accept exactly the same sizes.

The switch and clock devices are drawn in compact rows, which go down to the kit's own 0.42 um and 0.15 um. A compact row draws exactly like a central one wherever that is possible, and changes only two things where it is not:

- A dummy, or a finger that is alone on its gate strap, gets a poly pad as wide as 0.33 um in its head band when its gate is shorter, so its licon has its enclosure. The columns beside a padded finger widen by the pad, so every spacing in the head bands is the one at 0.33 um. A strap over two or more fingers is long enough without a pad.
- When a finger is too narrow for its tracks, each column's met1 strip runs out of the diffusion on the side with no gate strap, and the tracks lie there one pitch apart, the nearest one where the strips already take a via. A row with gate straps on both sides can't do this and is refused.

A lone gate with no inner column under its track leaves the row by the island ends under the track, or else by the nearer column beside it, never by one next to a dummy head on the same side.

`cmfb_switches` stacks six lines, each an NMOS row and a PMOS row on the same source and drain nets: the `ph1` inverter, the four switch pairs and the `ph2` inverter. Every gate strap is on top. The PMOS row of a line is lifted so its tracks are level with the NMOS ones, and each track runs in met2 straight across both rings. The p-side switch and its n-side twin share a row, mirrored about its centre, and share their switched node where the finger count lets them. Nets on more than one line (`ph1`, `ph2`, `ph1b`, `ph2b` and the four capacitor nodes) meet on met1 joiners between the two rings, and the inverters' sources reach their ring's met1 through a via at the outer side.

The columns inside a series stack (the vcasn replica with `series = true`) join two fingers each and carry no met2 track. A device with a single finger in its row has no inner column under its gate strap, so its gate leaves by the inner column beside it, and its dummy heads go to the other side of the row to keep their li1 clear. In the upper band of `tail_bias` the rows stand side by side, each with its joiners on its right, and the joiners drop to met2 lanes under the rows. `tail`, `vcasp` and `vbref` climb from the mirror's joiners to their lanes on met2, because met1 would short to the rings' met1.

`telescopic_ota` places the six cells as subcells. The signal path runs top to bottom in shelves (`pload_array`, `ncascode_array`, `input_pair`, `tail_bias`), and each CMFB cell goes at the end of a shelf or on a shelf of its own below. Of every such arrangement the generator keeps the one with the least bounding box within 3:1. Between neighbours it keeps a channel of 0.64 um on each side plus a 0.42 um track for every net with pins on both sides, so the footprint holds an estimate of the room that the routing will need. Nothing is routed yet, so the estimate is not checked.

`arcgm footprint` prints the bounding-box area of a cell in um2 without writing a GDS, drawn by the same code that writes it, and `arcgm footprint telescopic_ota` the floorplan's. The value is exact (the box is in whole nm), so it can be compared digit for digit with the area figure of `signoff run`. A run of `arcgm netlist` or `arcgm layout` that refuses its input removes the views of every cell it was asked for, so no view from an earlier sizing file is left to stand in.

### Node capacitance

The sizing flow needs the capacitance that the layout adds to the inner nodes before any GDS exists. `arcgm.layout.estimate.node_capacitance(parts)` takes the checked devices m1 to m4, as `sizing.parts` returns them, draws `input_pair`, `ncascode_array` and `pload_array` in memory, and returns a `NodeCapacitance` for each of `outp`, `xp` and `yp`, summed over the cells that hold the net. `cell_capacitance(cell, parts)` gives the share of one cell.

| field | meaning |
|---|---|
| junction_area_um2, junction_perimeter_um | source and drain diffusion on the net, the perimeter with its gate edges, as Magic writes AD and PD |
| gate_edge_um | the part of that perimeter along a gate |
| dummy_area_um2, dummy_perimeter_um | the share of the diffusion that Magic gives to dummy fingers |
| junction_ff | the diffusion priced with cjs, cjsws and cjswgs of the kit's tt models at zero bias |
| wiring_ff | capacitance of the net's li1, met1, met2 and field poly, with every other net taken as AC ground |
| wiring_by_net | wiring_ff by the other net, with `substrate` for the substrate and the wells |

The wiring follows Magic's own rules from the kit's tech file: area and fringe capacitance to the substrate, the spread of the fringe and its shielding by nearby shapes, sidewall coupling within a layer, and overlap and fringe coupling between layers. They are applied to the shapes that the generator draws, each of which carries its net. The junction is priced at zero bias, its largest value in normal operation, since the reverse bias at the operating point lowers it. The OTA's top-level wiring is not drawn yet and is not included. For the committed sizing at 8aeb790 an estimate takes about 130 ms.

`studies/node_capacitance.txt` compares the estimate with `signoff extract`. The junction geometry of the devices agrees exactly and the wiring within 4 percent. The extracted netlist gives xp and yp much more diffusion than is drawn, however, because ext2spice writes the whole diffusion of a net a second time on a terminal of a dummy whose gate, source and drain are all on it (`doc/misses.rst`).

### Junctions in the netlists

Every kit MOS instance in the netlists of `input_pair`, `ncascode_array`, `pload_array`, `tail_bias` and `cmfb_switches` carries AD and AS in um2 and PD and PS in um (the kit's combined library sets `.option scale=1.0u`, as for W and L). `arcgm netlist` takes them from the cell drawn in memory: `arcgm.layout.junctions` reads each net's source and drain diffusion with the estimate's own functions, pairs each drawn gate with the instance on the same gate, drain and source nets and of the same W and L, and splits the diffusion as Magic does, half of a column to each gate beside it, with the gate edge in the perimeter (the models set permod = 1). The schematic has no dummies, so the columns beside a dummy finger go whole to the real finger next to them, and the instances on a net add up to all the diffusion drawn on it. A drawing and a netlist that don't pair up stop `arcgm netlist`.

Magic's real fingers then carry the same diffusion less the dummies' share, and the copy of a net's whole diffusion that ext2spice writes on a shorted dummy of each device type equals the netlist's sum over that type (`tests/test_junctions.py`). With the sizing committed at 8aeb790 the netlists gave `outp` 13.80 um2 and 108.62 um, `xp` 15.21 um2 and 118.14 um, `yp` 17.73 um2 and 137.82 um, and `tail` 24.45 um2 and 190.30 um, where they had given none before, and the ac bench's GBW on the schematic dropped by about 2 percent. These totals have not been read again for the sizing committed at 9f95041.

## Repository

| folder | contents |
|---|---|
| arcgm/ | the tool, with `lut/` (sweeps, tables, lookups, Pelgrom fit, noise table), `layout/` (rows, rings, cells) and `templates/` |
| designs/telescopic_ota/ | the design inputs (`spec.toml`) and the sizing file that `arcgm optimize` writes from them |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| checks/ | the guard-ring check (KLayout Python) and the floating-net check |
| studies/ | one-off characterisation runs behind figures in `doc/`, with their output |
| tests/ | pytest, with `cases/` (our own inputs) and `faults/` (planted bugs) |
| doc/ | lookup tables, sizing flow, optimiser and floorplan, design review table, listed misses and timing |
