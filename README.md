# arcgm

arcgm sizes analog blocks on SKY130 with the gm/ID method and carries each sized block through netlist, layout and sign-off. The first block is `telescopic_ota`, a fully differential NMOS-input telescopic cascode OTA with a switched-capacitor CMFB at 1.8 V, sized for least area.

The sizing file `designs/telescopic_ota/sizing.toml` is the only place that holds a device size. The Jinja2 templates in `arcgm/templates/` turn it into SPICE subcircuits, and the gdstk generator in `arcgm/layout/` draws every shape of the layout itself from the kit's layer numbers and rule values. The present sizing file is a hand-written first estimate, which `arcgm size` will replace once the sizing flow exists.

## Set-up

The tools that the project needs are on the design machine: `signoff` (the sign-off command), Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE`, and ngspice, with the SKY130 kit in `$PDK_ROOT`. Python 3.11 or newer is needed. The Makefile makes a virtual environment in `.venv` and installs the package there with numpy, scipy, optuna, jinja2, gdstk and pytest.

```
make          # builds every netlist and layout from the sizing file
make test     # unit tests, then signoff run signoff/telescopic_ota.toml, then the guard-ring check
```

`.ci/run` is the CI job. It installs what is missing, runs `make test` with an empty HOME and prints `signoff/pending`.

## Sign-off

`signoff run signoff/telescopic_ota.toml` judges what `make` has built against the locked specification in `signoff/telescopic_ota.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every open item with its reason.

## Cells

| cell | contents | ports |
|---|---|---|
| input_pair | M1A and M1B in common centroid, ABBA over BAAB, dummies at both ends of each row, in a P+ ring | inp, inn, xp, xn, tail, vss |
| ncascode_array | M2A and M2B interdigitated ABBA under one `vcasn` gate strap, dummies at the ends, in a P+ ring | xp, xn, outp, outn, vcasn, vss |
| telescopic_ota | the whole OTA, not drawn yet | |

Every port is a labelled pin on metal in the cell's top. Every device group sits in a guard ring that `checks/guard_ring.py` checks, because signoff extracts no substrate coupling.

## Layout

A MOS row is built from diffusion islands with vertical poly fingers. Every source and drain column carries a licon stack, an li1 column and a met1 strip, and the met2 tracks of the source and drain nets run over the diffusion with a via where a strip is on their net. The gates of one net are joined by a poly strap at the diffusion edge, an li1 track over the strap contacts, and a met2 track above it, with a via at every inner column. Dummy fingers at the row ends have their gate, source and drain on the end column's net. Tracks of rows that share a net are joined by met1 at the side of the cell.

`arcgm footprint` returns the bounding-box area of a cell without writing a GDS, drawn by the same code that writes it.

## Repository

| folder | contents |
|---|---|
| arcgm/ | the tool, with `layout/` (rows, rings, cells) and `templates/` |
| designs/telescopic_ota/ | the sizing file |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| checks/ | the guard-ring check (KLayout Python) |
| tests/ | pytest, with `cases/` (our own inputs) and `faults/` (planted bugs) |
| doc/ | design review table and timing |
