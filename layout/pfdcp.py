# Detector and charge pump layout

import argparse
from collections import defaultdict
from pathlib import Path

import gdstk

from layout.draw import MIM_MARGIN, ROOT, Row, draw_block, fold, mim, read_netlist, resistor, slot, top_plate_drop


# Detector

PFD_ROWS = [
    # The two flops mirror each other about the middle, where their reset stacks sit side by side, so
    # the cross-coupled outputs qu and qd stay short; each side's output stage sits at its outer end.
    # Each flop's y keeper sits beside its evaluate devices. The order and the nmos row's offset were
    # chosen by extracting and running the detector and pump bench, because a few fF moved between qu,
    # qd, x and y shift the balance point by tens of ps.
    Row("n", ["XNua1", "XNub", "XNtu", "Xref.XNo", "Xref.XNe1", "Xref.XNky", "Xref.XNe2", "Xref.XNr1", "Xref.XNr2",
              "Xfb.XNr2", "Xfb.XNr1", "Xfb.XNe2", "Xfb.XNky", "Xfb.XNe1", "Xfb.XNo", "XNtd", "XNdb", "XNda1"],
        "gn", "sdn", "VSS", offset=-1500),
    Row("p", ["XPua1", "XPub", "XPtu", "Xref.XPo", "Xref.XPe", "Xref.XPkc", "Xref.XPky", "Xref.XPp2", "Xref.XPp1b",
              "Xref.XPp1a", "Xfb.XPp1a", "Xfb.XPp1b", "Xfb.XPp2", "Xfb.XPky", "Xfb.XPkc", "Xfb.XPe", "Xfb.XPo",
              "XPtd", "XPdb", "XPda1"], "gp", "sdp", "VDD"),
]


def pfd():
    ports, devices = read_netlist(ROOT / "analog/pfd.spice", "pfd")
    devices, rows = fold(devices, PFD_ROWS, 1500)
    return draw_block("pfd", devices, rows, ports)


# Charge pump

CP_ROWS = [
    # Both rows run from the static enables on the left to the unit legs on the right, so the up and
    # down legs end at the same side (the nmos row 13.6 um short of the pmos one) and OUT stays a
    # short track in each source-drain channel. The units of groups 0, 1 and 2 are interleaved in the
    # order 0 2 0 1 2 0 in both rows, which puts the groups' centroids at 2.3, 3 and 2.5 unit pitches
    # from the first unit, against 1, 3 and 4.5 in group order.
    # The two clamp-level followers sit between the bias and the switches, so the switched source
    # nodes keep their short run to the legs. Each pair lies over or under its own load, with the
    # trickle devices on the bias side, where their gates are, and the OUT inputs on the switch side.
    # nmos: enables, bias, trickles, up pair, down load, switches and clamps, then each down unit
    # beside its cascode
    Row("n", ["XNpi", "XNa1", "XNb1", "XNi1", "XNa2", "XNb2", "XNi2",
              "XNre", "XNrr", "XNdio", "XNcr", "XNcb", "XNcg",
              "XNuk", "XNuw", "XNut", "XNub", "XNua", "XNdb", "XNda",
              "XNen1", "XNsw1", "XNcl1", "XNen0", "XNsw0", "XNcl0", "XNen2", "XNsw2", "XNcl2",
              "XNd0a", "XNc0a", "XNd2a", "XNc2a", "XNd0b", "XNc0b", "XNd1a", "XNc1a", "XNd2b", "XNc2b",
              "XNd0c", "XNc0c"], "gn", "sdn", "VSS"),
    # pmos: enables, bias, trickles, up load, down pair, switches and clamps, the reference diode
    # beside the up units
    Row("p", ["XPpi", "XPa1", "XPb1", "XPi1", "XPa2", "XPb2", "XPi2",
              "XPre", "XPrr", "XPme", "XPrm", "XPmir", "XPcg",
              "XPdk", "XPdw", "XPua", "XPub", "XPdt", "XPdb", "XPda",
              "XPen1", "XPsw1", "XPcl1", "XPen0", "XPsw0", "XPcl0", "XPen2", "XPsw2", "XPcl2",
              "XPdio", "XPu0a", "XPu2a", "XPu0b", "XPu1a", "XPu2b", "XPu0c"], "gp", "sdp", "VDD"),
]

MIM_GAP = 2000          # between MIMs, over the top metal's 1.64 um spacing
LANDING = 3000          # strip under the MIM row for the top plates' drops, top metal 1.64 um clear
PLATE_GAP = 1500        # between the fifth-metal plates of the two supplies
STRAP = 800             # fifth metal joining two plates of one supply, at the foot of the landing strip


def cp():
    ports, devices = read_netlist(ROOT / "analog/cp.spice", "cp")
    passives = {device.name: device for device in devices if device.model in ("cap_cmim", "rppd")}
    devices = [device for device in devices if device.name not in passives]
    devices, rows = fold(devices, CP_ROWS, 1750)

    # The MIMs sit in one row above the rows, clear of every switched node, with their bottom plates
    # on the supplies: IREF on the VDD plate over the bias end, vbn, vcas and vcn on the VSS plate
    # beside it, and vcp on a second VDD plate at the right. The small MIMs stand above the clamp
    # amplifiers and switches, and each top plate drops to its own spine on the strip below the row,
    # at the end of its MIM nearest its net's devices.
    left = 1000
    right = left + 36500 + 2 * MIM_MARGIN + PLATE_GAP
    cascode = right + 36500 + MIM_GAP
    clamp_down = cascode + 10000 + MIM_GAP
    clamp_up = clamp_down + 14000 + 2 * MIM_MARGIN + PLATE_GAP
    caps = [  # (name, x, top plate drop x, plate via x)
        ("Xcbp", left, left + 1500, left + 8000),
        ("Xcbn", right, right + 1500, right + 8000),
        ("Xccs", cascode, cascode + 800, None),
        ("Xccn", clamp_down, clamp_down + 800, None),
        ("Xccp", clamp_up, clamp_up + 800, None),
    ]
    fixed = {}
    for name, _, drop, plate in caps:
        top, bottom = passives[name].nets
        fixed[top] = slot(drop)
        if plate:
            fixed[bottom] = slot(plate)

    def below(block, y):
        # both heads outside the rows, clear of their gate stubs
        resistor(block, passives["Xrm"], -700, y + 1000, "gn")
        return 2500

    def above(block, y, spine_x):
        reach = defaultdict(list)
        bottom = y + LANDING
        for name, x, _, _ in caps:
            device = passives[name]
            mim(block, x, bottom + MIM_MARGIN, device.w, device.l)
            top = device.nets[0]
            reach[top].append(top_plate_drop(block, spine_x[top], bottom))

        # one fifth-metal plate under each run of MIMs on one supply
        plates = []
        for name, x, _, _ in caps:
            device = passives[name]
            supply, x1 = device.nets[1], x + device.w + MIM_MARGIN
            y1 = bottom + 2 * MIM_MARGIN + device.l
            if plates and plates[-1][0] == supply:
                plates[-1][2:] = [x1, max(plates[-1][3], y1)]
            else:
                plates.append([supply, x - MIM_MARGIN, x1, y1])
        for _, x0, x1, y1 in plates:
            block.box("metal5", x0, bottom, x1, y1)
        for supply in ("VDD", "VSS"):
            reach[supply].append(bottom + 400)

        # Join the second VDD plate to the first with a strap under the drops' pads, because the VDD
        # spine reaches only the first and the VSS plate lies between them.
        first, second = [plate for plate in plates if plate[0] == "VDD"]
        foot = bottom - LANDING + 100
        block.box("metal5", first[2] - 1000, foot, second[2], foot + STRAP)
        for end in (first[2], second[2]):
            block.box("metal5", end - 1000, foot, end, bottom)
        return reach

    return draw_block("cp", devices, rows, ports, fixed, below, above)


def main():
    parser = argparse.ArgumentParser(description="Draws the detector and the charge pump into GDS.")
    parser.add_argument("--out", default=str(ROOT / "build/gds"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for make in (pfd, cp):
        block = make()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(block.cell)
        path = out / f"{block.cell.name}.gds"
        library.write_gds(path)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
