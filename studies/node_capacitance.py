"""Node capacitance of outp, xp and yp: the estimate from the generator's shapes against Magic's extraction.

The three cells are written from the sizing file into a scratch project and extracted there with
signoff extract. Junction geometry is compared with the AD, AS, PD and PS of the extracted devices,
and wiring with the sum of the extracted capacitors on each net.
Run from the project's root:  .venv/bin/python studies/node_capacitance.py > studies/node_capacitance.txt
"""

import shutil
import sys
from pathlib import Path

from arcgm import extracted
from arcgm import sizing as sizing_file
from arcgm.layout import estimate

RUNS = Path("build/studies/node_capacitance")
SIZING = sizing_file.DEFAULT_SIZING
# the net that ties the substrate or well under each cell
GROUND = {"input_pair": "vss", "ncascode_array": "vss", "pload_array": "vdd"}


def simulated_ff(found, net):
    """Junction capacitance of the net's terminals as BSIM4 prices them (perMod 1) at zero bias."""
    total = 0.0
    for device in found.transistors:
        junction = estimate.JUNCTION[device.model.removeprefix("sky130_fd_pr__")]
        width = device.values["w"]
        for terminal, area, perimeter in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
            if terminal == net:
                sidewall = max(device.values[perimeter] - width, 0.0)
                total += junction.area * device.values[area] + junction.sidewall * sidewall + junction.gate_edge * width
    return total


def junction_rows(shares, netlists):
    print("Junction by net (areas in um2, capacitance in fF at zero bias)")
    print()
    print(f"{'net':<6}{'estimate':>10}{'of it':>8}{'devices':>10}{'netlist':>10}{'estimate':>10}{'netlist':>10}")
    print(f"{'':<6}{'area':>10}{'dummies':>8}{'AD+AS':>10}{'AD+AS':>10}{'fF':>10}{'fF':>10}")
    for net in estimate.NODES:
        found = [shares[cell][net] for cell in estimate.CELLS if net in shares[cell]]
        area = sum(share.junction_area_um2 for share in found)
        dummies = sum(share.dummy_area_um2 for share in found)
        devices = sum(extracted.diffusion(netlists[cell], net, dummies=False)[0] for cell in estimate.CELLS)
        every = sum(extracted.diffusion(netlists[cell], net)[0] for cell in estimate.CELLS)
        priced = sum(share.junction_ff for share in found)
        simulated = sum(simulated_ff(netlists[cell], net) for cell in estimate.CELLS)
        print(f"{net:<6}{area:>10.3f}{dummies:>8.3f}{devices:>10.3f}{every:>10.3f}{priced:>10.2f}{simulated:>10.2f}")
    print()
    print("'devices' leaves out the shorted dummy fingers and is compared with the estimate less its dummy")
    print("share. 'netlist' sums every terminal, as ngspice does with the extracted netlist.")
    print()


def wiring_rows(shares, netlists):
    print("Wiring by cell and net in fF, every other net taken as ground")
    print()
    print(f"{'cell':<16}{'net':<6}{'estimate':>10}{'extracted':>11}{'difference':>12}")
    totals = {}
    for cell in estimate.CELLS:
        for net in estimate.NODES:
            if net not in shares[cell]:
                continue
            mine = shares[cell][net].wiring_ff
            theirs = sum(extracted.wiring_ff(netlists[cell], net).values())
            totals[net] = [a + b for a, b in zip(totals.get(net, (0.0, 0.0)), (mine, theirs))]
            print(f"{cell:<16}{net:<6}{mine:>10.2f}{theirs:>11.2f}{100 * (mine / theirs - 1):>11.1f}%")
    for net, (mine, theirs) in totals.items():
        print(f"{'all three':<16}{net:<6}{mine:>10.2f}{theirs:>11.2f}{100 * (mine / theirs - 1):>11.1f}%")
    print()


def largest_couplings(shares, netlists, count=4):
    print(f"The {count} largest wiring terms of each node in fF, estimate / extracted")
    print()
    for net in estimate.NODES:
        mine, theirs = {}, {}
        for cell in estimate.CELLS:
            for other, value in shares[cell].get(net, estimate.NodeCapacitance()).wiring_by_net.items():
                other = GROUND[cell] if other == "substrate" else other
                mine[other] = mine.get(other, 0.0) + value
            for other, value in extracted.wiring_ff(netlists[cell], net).items():
                other = GROUND[cell] if other == "untied_substrate" else other
                theirs[other] = theirs.get(other, 0.0) + value
        ranked = sorted(theirs, key=theirs.get, reverse=True)[:count]
        print(f"{net:<6}" + "  ".join(f"{other} {mine.get(other, 0.0):.2f}/{theirs[other]:.2f}" for other in ranked))
    print()
    print("The capacitance to the substrate and the n-well is counted on the net that ties it in each cell")
    print("(vss, or vdd in pload_array), as Magic writes it.")


def main():
    parts = sizing_file.parts(sizing_file.load(SIZING), list(estimate.DEVICES))
    shares = {cell: estimate.cell_capacitance(cell, parts) for cell in estimate.CELLS}
    shutil.rmtree(RUNS, ignore_errors=True)
    paths = extracted.extract(list(estimate.CELLS), RUNS, cores=2)
    netlists = {cell: extracted.read(path, cell) for cell, path in paths.items()}

    print(f"Generated by studies/node_capacitance.py from {SIZING}.")
    print()
    junction_rows(shares, netlists)
    wiring_rows(shares, netlists)
    largest_couplings(shares, netlists)


if __name__ == "__main__":
    try:
        main()
    except (extracted.ExtractedError, estimate.EstimateError, sizing_file.SizingError) as error:
        sys.exit(f"node_capacitance: {error}")
