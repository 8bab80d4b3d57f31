# SG13_dev PCells for levsize

import os
import sys
import tomllib

import pya

LIBRARY = "SG13_dev"

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
TEXT = (63, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)

# Pin layer to drawing layer
PIN_TO_DRAWING = {METAL1_PIN: METAL1, METAL2_PIN: METAL2}


def fail(message):
    print("pcells: " + message, file=sys.stderr)
    sys.exit(1)


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [shape for shape in cell.shapes(index).each()]


def boxes(layout, cell, layer):
    return [shape.bbox() for shape in shapes(layout, cell, layer) if not shape.is_text()]


def merged(layout, cell, layer):
    # Some PCells draw a shape twice, so work on the merged layer.
    return pya.Region([pya.Polygon(box) for box in boxes(layout, cell, layer)]).merged()


def nm(box):
    return [box.left, box.bottom, box.right, box.top]


# Terminal finders, one for each family of PCells
def npn_terminals(layout, cell):
    # The npn PCells mark C, B and E with text on the TEXT layer inside each pin shape.
    found = []
    pins = [(layer, box) for layer in (METAL1_PIN, METAL2_PIN) for box in boxes(layout, cell, layer)]
    for shape in shapes(layout, cell, TEXT):
        if not shape.is_text() or shape.text_string not in ("C", "B", "E"):
            continue
        point = shape.text.trans.disp.to_p()
        for layer, box in pins:
            if box.contains(point):
                found.append((shape.text_string.lower(), PIN_TO_DRAWING[layer], box))

    # Report the substrate ring by its outer edge and the edge of its hole
    activ = pya.Region([shape.polygon for shape in shapes(layout, cell, ACTIV) if not shape.is_text()]).merged()
    rings = [polygon for polygon in activ.each() if polygon.holes() == 1]
    if len(rings) == 1:
        hole = pya.Polygon(list(rings[0].each_point_hole(0))).bbox()
        found += [("ring", ACTIV, rings[0].bbox()), ("ring_hole", ACTIV, hole)]
    return found


def mos_terminals(layout, cell):
    # Source and drain strips alternate from the left, starting with a source.
    activ = merged(layout, cell, ACTIV)
    strips = sorted((polygon.bbox() for polygon in merged(layout, cell, METAL1).interacting(activ).each()),
                    key=lambda box: box.left)
    found = [("s" if index % 2 == 0 else "d", METAL1, box) for index, box in enumerate(strips)]
    gates = sorted(boxes(layout, cell, GATPOLY), key=lambda box: box.left)
    found += [("g", GATPOLY, box) for box in gates]
    if len(boxes(layout, cell, CONT)) == 0:
        fail("%s: the PCell drew no contacts (finger width under 0.3 um off the 10 nm step)" % cell.name)
    return found


def resistor_terminals(layout, cell):
    # Heads are ordered from the bottom; the body between them is symmetric.
    heads = sorted(boxes(layout, cell, METAL1_PIN), key=lambda box: (box.bottom, box.left))
    return [(name, METAL1, box) for name, box in zip(("a", "b"), heads)]


def mim_terminals(layout, cell):
    # The top plate is TopMetal1 and the bottom plate Metal5; the PCell draws no pins.
    return ([("plus", TOPMETAL1, box) for box in boxes(layout, cell, TOPMETAL1)]
            + [("minus", METAL5, box) for box in boxes(layout, cell, METAL5)])


def tap_terminals(layout, cell):
    return [("tie", METAL1, polygon.bbox()) for polygon in merged(layout, cell, METAL1).each()]


FINDERS = {
    "npn13G2": npn_terminals,
    "npn13G2L": npn_terminals,
    "npn13G2V": npn_terminals,
    "nmos": mos_terminals,
    "pmos": mos_terminals,
    "nmosHV": mos_terminals,
    "pmosHV": mos_terminals,
    "rppd": resistor_terminals,
    "rsil": resistor_terminals,
    "rhigh": resistor_terminals,
    "cmim": mim_terminals,
    "ptap1": tap_terminals,
    "ntap1": tap_terminals,
}


def draw(device, folder):
    name, pcell, parameters = device["name"], device["pcell"], device.get("parameters", {})
    if pcell not in FINDERS:
        fail("%s: no terminal finder for PCell %s" % (name, pcell))

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    if pya.Library.library_by_name(LIBRARY) is None:
        fail("library %s is not loaded; KLAYOUT_PATH must hold $PDK_ROOT/ihp-sg13g2/libs.tech/klayout" % LIBRARY)
    declaration = pya.Library.library_by_name(LIBRARY).layout().pcell_declaration(pcell)
    if declaration is None:
        fail("%s: %s has no PCell %s" % (name, LIBRARY, pcell))
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = sorted(set(parameters) - known)
    if unknown:
        fail("%s: PCell %s has no parameter %s" % (name, pcell, ", ".join(unknown)))

    # Copy the variant into a plain cell so that the GDS holds no library reference.
    variant = layout.create_cell(pcell, LIBRARY, {key: str(value) for key, value in parameters.items()})
    if variant is None:
        fail("%s: PCell %s could not be drawn with %s" % (name, pcell, parameters))
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    cell.flatten(True)
    layout.delete_cell(variant.cell_index())
    if cell.bbox().empty():
        fail("%s: PCell %s drew nothing" % (name, pcell))

    terminals = FINDERS[pcell](layout, cell)
    if not terminals:
        fail("%s: no terminal shapes found in PCell %s" % (name, pcell))

    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(folder, name + ".gds"), options)
    return cell.bbox(), terminals


def toml_entry(device, bbox, terminals):
    lines = [
        "[[device]]",
        'name = "%s"' % device["name"],
        'pcell = "%s"' % device["pcell"],
        'gds = "%s.gds"' % device["name"],
        "bbox = [%d, %d, %d, %d]" % tuple(nm(bbox)),
    ]
    for terminal, layer, box in terminals:
        lines += [
            "",
            "[[device.terminal]]",
            'name = "%s"' % terminal,
            "layer = [%d, %d]" % layer,
            "rect = [%d, %d, %d, %d]" % tuple(nm(box)),
        ]
    return "\n".join(lines) + "\n"


def main():
    request_path = globals().get("request")
    folder = globals().get("out")
    if not request_path or not folder:
        fail("run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r pcells.py -rd request=FILE.toml -rd out=FOLDER")
    try:
        with open(request_path, "rb") as handle:
            requested = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail("%s: %s" % (request_path, error))
    os.makedirs(folder, exist_ok=True)

    # Draw each device and collect its view
    entries = ["# PCell views drawn by klayout/pcells.py, lengths in nm\n"]
    for device in requested.get("device", []):
        bbox, terminals = draw(device, folder)
        entries.append(toml_entry(device, bbox, terminals))
        print("pcells: drew %s (%s, %.3f x %.3f um, %d terminal shapes)"
              % (device["name"], device["pcell"], bbox.width() / 1000, bbox.height() / 1000, len(terminals)))
    with open(os.path.join(folder, "pcells.toml"), "w") as handle:
        handle.write("\n".join(entries))


main()
