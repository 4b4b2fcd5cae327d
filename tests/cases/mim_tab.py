import sys

import pya

OVERLAP = 0.02

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mim_tab")


def pcell(name, parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        sys.stderr.write(f"mim_tab.py: no {name} PCell; set KLAYOUT_PATH to the PDK's libs.tech/klayout\n")
        sys.exit(1)
    return cell


def area(cell, layer, trans=pya.DTrans()):
    return trans * cell.dbbox_per_layer(layout.layer(*layer))


# A small cap_cmim whose Metal5 bottom plate gets a tab in the top cell. The tab reaches 20 nm over
# the MIM, as a landing drawn too close to a small cap would.
cap = pcell("cmim", {"w": "3.3u", "l": "3.3u"})
top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans()))
plate, mim, top_metal = area(cap, (67, 0)), area(cap, (36, 0)), area(cap, (126, 0))
top.shapes(layout.layer(67, 0)).insert(pya.DBox(mim.right - OVERLAP, plate.bottom - 3.0, plate.right + 1.0, mim.bottom + 1.0))
top.shapes(layout.layer(67, 25)).insert(pya.DText("bottom", plate.right + 0.5, plate.bottom - 2.5))
top.shapes(layout.layer(126, 25)).insert(pya.DText("top", top_metal.center().x, top_metal.center().y))

# a substrate tie labelled vss
tap = pcell("ptap1", {"w": "1u", "l": "1u"})
place = pya.DTrans(pya.DVector(plate.right + 20.0, plate.bottom))
top.insert(pya.DCellInstArray(tap.cell_index(), place))
pad = area(tap, (8, 0), place)
top.shapes(layout.layer(8, 25)).insert(pya.DText("vss", pad.center().x, pad.center().y))

layout.write(out)
