import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
GRID = 0.005
DBU = 0.001

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0), "mim": (36, 0), "polyres": (128, 0),
    "metal3_pin": (30, 2), "metal3_text": (30, 25), "topmetal2_pin": (134, 2), "topmetal2_text": (134, 25),
    "ind_pin": (27, 2), "ind_text": (27, 25),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]

# cut size, cut space, enclosure by the metal below, enclosure by the metal above
CUTS = {
    "via1": (0.19, 0.22, 0.05, 0.05), "via2": (0.19, 0.22, 0.05, 0.05), "via3": (0.19, 0.22, 0.05, 0.05),
    "via4": (0.19, 0.22, 0.05, 0.05), "topvia1": (0.42, 0.42, 0.10, 0.42), "topvia2": (0.90, 1.06, 0.50, 0.50),
}
DENSE_SPACE = 0.29
MIN_WIDTH = {"metal1": 0.16, "metal2": 0.2, "metal3": 0.2, "metal4": 0.2, "metal5": 0.2,
             "topmetal1": 1.64, "topmetal2": 2.0}
PAD = 1.0
MIN_FINGER = 1.0
PLATE_RIM = 0.6


class Refused(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def shifted(x, y):
    return pya.DTrans(pya.DVector(snap(x), snap(y)))


def micron(value):
    return f"{value:g}u"


def box(left, bottom, right, top):
    return pya.DBox(snap(left), snap(bottom), snap(right), snap(top))


def square(x, y, width, height=None):
    height = width if height is None else height
    return box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def read_sizes(path, keys, counts=("ng", "turns")):
    """The size file as {key: value}. keys maps each device to the names it must carry."""
    sizes = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise Refused(f"cannot read the size file: {error}") from None
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise Refused(f"{path}:{number}: expected 'key value', found '{line.strip()}'")
        key, text = words
        try:
            value = float(text)
        except ValueError:
            raise Refused(f"{path}:{number}: {key} has no number but '{text}'") from None
        if key in sizes:
            raise Refused(f"{path}:{number}: {key} is given twice")
        sizes[key] = value
    for device, names in keys.items():
        for name in names.split():
            key = f"{device}_{name}"
            if key not in sizes:
                raise Refused(f"{path}: {key} is missing")
            if sizes[key] <= 0:
                raise Refused(f"{path}: {key} must be above zero")
            if name in counts and sizes[key] != int(sizes[key]):
                raise Refused(f"{path}: {key} must be an integer")
    return sizes


class Drawing:
    """Shapes, texts and PCell instances, moved as one."""

    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.texts = []
        self.cells = []
        self.x = 0.0
        self.y = 0.0

    def add(self, layer, left, bottom, right, top):
        self.shapes.append((layer, box(left, bottom, right, top)))

    def add_box(self, layer, shape):
        self.add(layer, shape.left, shape.bottom, shape.right, shape.top)

    def label(self, layer, text, x, y):
        self.texts.append((layer, pya.DText(text, snap(x), snap(y))))

    def pin(self, metal, net, shape):
        """A pin shape and its text on a metal, at the centre of shape."""
        self.add_box(f"{metal}_pin", shape)
        self.label(f"{metal}_text", net, shape.center().x, shape.center().y)

    def bbox(self):
        total = pya.DBox()
        for _, shape in self.shapes:
            total += shape
        for cell, trans in self.cells:
            total += trans * cell.dbbox()
        return total

    def at(self, shape):
        """A box of this drawing in the coordinates it is placed at."""
        return shape.moved(pya.DVector(self.x, self.y))

    def place(self, x, y):
        self.x, self.y = snap(x), snap(y)

    def emit(self, top, layers):
        shift = shifted(self.x, self.y)
        for cell, trans in self.cells:
            top.insert(pya.DCellInstArray(cell.cell_index(), shift * trans))
        for layer, shape in self.shapes:
            top.shapes(layers[layer]).insert(shift * shape)
        for layer, text in self.texts:
            top.shapes(layers[layer]).insert(shift * text)


def cuts(drawing, layer, area):
    """A centred array of the via layer's square cuts in area. Arrays above 3 by 3 take the wider spacing."""
    size, space = CUTS[layer][0], CUTS[layer][1]

    def count(extent, gap):
        return max(1, int((extent + gap) / (size + gap) + 1e-6))

    columns, rows = count(area.width(), space), count(area.height(), space)
    if columns > 3 and rows > 3 and layer not in ("topvia1", "topvia2"):
        space = DENSE_SPACE
        columns, rows = count(area.width(), space), count(area.height(), space)
    width, height = columns * size + (columns - 1) * space, rows * size + (rows - 1) * space
    left, bottom = snap(area.center().x - width / 2), snap(area.center().y - height / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + space)
            drawing.add(layer, x, y, x + size, y + size)


def pad_size(metal, width, lower, upper):
    """The side of a pad on a metal of a stack from lower to upper, wide enough for its cuts."""
    level = METALS.index(metal)
    need = max(width, MIN_WIDTH[metal])
    if level > METALS.index(lower):
        size, _, _, above = CUTS[VIAS[level - 1]]
        need = max(need, size + 2 * above)
    if level < METALS.index(upper):
        size, _, below, _ = CUTS[VIAS[level]]
        need = max(need, size + 2 * below)
    return need


def stack(drawing, x, y, lower, upper, width=PAD, height=PAD):
    """Vias from one metal up to another at (x, y), with a pad on every metal from lower to upper."""
    first, last = METALS.index(lower), METALS.index(upper)
    pads = {}
    for level in range(first, last + 1):
        metal = METALS[level]
        pads[metal] = square(x, y, pad_size(metal, width, lower, upper), pad_size(metal, height, lower, upper))
        drawing.add_box(metal, pads[metal])
    for level in range(first, last):
        via = VIAS[level]
        _, _, below, above = CUTS[via]
        area = pads[METALS[level]].enlarged(-below, -below) & pads[METALS[level + 1]].enlarged(-above, -above)
        cuts(drawing, via, area)
    return pads


def join(drawing, layer, shape, target, width, rim=0.0):
    """A strip of layer from shape to the nearest point of target shrunk by rim, width wide.

    It runs straight when shape's centre lies across from the target, and is one rectangle from shape to
    the target's nearest corner otherwise."""
    inner = target.enlarged(-rim, -rim)
    centre = shape.center()
    near_x = min(max(centre.x, inner.left + width / 2), inner.right - width / 2)
    near_y = min(max(centre.y, inner.bottom + width / 2), inner.top - width / 2)
    if inner.left <= centre.x <= inner.right:
        near_x = centre.x
    if inner.bottom <= centre.y <= inner.top:
        near_y = centre.y
    strip = square(centre.x, centre.y, width) + square(near_x, near_y, width)
    drawing.add_box(layer, strip)
    return strip


def align(drawing, shape, x, y):
    """Places a drawing so that the centre of one of its shapes lands on (x, y)."""
    centre = shape.center()
    drawing.place(x - centre.x, y - centre.y)


def carry(wires, drawing, shape, x):
    """A placed drawing's Metal2 strap or strip, carried along its own height to x; gives its centre line."""
    placed = drawing.at(shape)
    wires.add("metal2", min(placed.left, x - PAD / 2), placed.bottom, max(placed.right, x + PAD / 2), placed.top)
    return placed.center().y


def to_bottom_plate(wires, cap, x, y):
    """A Metal5 tab from a pad at (x, y) to the nearest part of a placed cap's bottom plate, short of its MIM.

    The extraction deck takes any Metal5 over a MIM as the cap's bottom plate and drops the cap, so the
    tab ends on the plate's rim."""
    reach = PLATE_RIM - 0.1
    return join(wires, "metal5", square(x, y, PAD), cap.at(cap.bottom_plate), reach, 0.05)


def to_top_plate(wires, cap, x, y):
    """A TopMetal1 strap from a pad at (x, y) to the nearest part of a placed cap's top plate."""
    width = MIN_WIDTH["topmetal1"]
    return join(wires, "topmetal1", square(x, y, width), cap.at(cap.plate), width)


def wire(drawing, layer, x0, y0, x1, y1, width):
    """A horizontal or vertical segment of the given width between two points."""
    if abs(x0 - x1) > 1e-6 and abs(y0 - y1) > 1e-6:
        raise Refused(f"a {layer} wire from ({x0:g}, {y0:g}) to ({x1:g}, {y1:g}) is neither horizontal nor vertical")
    half = width / 2
    shape = box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
    drawing.add_box(layer, shape)
    return shape


class Kit:
    """SG13_dev PCells placed in a layout and measured."""

    def __init__(self, top_name):
        self.layout = pya.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = TECHNOLOGY
        if pya.Library.library_by_name(LIBRARY, TECHNOLOGY) is None and pya.Library.library_by_name(LIBRARY) is None:
            raise Refused(f"the PCell library {LIBRARY} is not loaded; set KLAYOUT_PATH to the PDK's libs.tech/klayout")
        self.top = self.layout.create_cell(top_name)
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def pcell(self, name, parameters):
        cell = self.layout.create_cell(name, LIBRARY, parameters)
        if cell is None:
            raise Refused(f"the PCell {name} could not be made with {parameters}")
        return cell

    def boxes(self, cell, layer, trans=pya.DTrans()):
        region = pya.Region(cell.begin_shapes_rec(self.layers[layer]))
        region.merge()
        found = [trans * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(found, key=lambda one: (one.left, one.bottom))

    def tie(self, name, kind, width):
        """A ptap1 or ntap1 of the given width, its Metal1 taken up to a Metal2 strip (drawing.strip)."""
        cell = self.pcell(kind, {"w": micron(max(1.0, snap(width))), "l": micron(1)})
        drawing = Drawing(name)
        drawing.cells.append((cell, pya.DTrans()))
        self.strip(drawing, self.boxes(cell, "metal1")[0])
        drawing.tap = self.boxes(cell, "activ")[0]
        return drawing

    def strip(self, drawing, metal):
        """Via1 along a tap's Metal1 and a Metal2 strip over it."""
        centre = metal.center()
        inner = box(metal.left + 0.1, centre.y - 0.35, metal.right - 0.1, centre.y + 0.35)
        cuts(drawing, "via1", inner)
        drawing.strip = box(metal.left, centre.y - 0.4, metal.right, centre.y + 0.4)
        drawing.add_box("metal2", drawing.strip)

    def transistor(self, name, kind, width, length, fingers, gate, shared=False, band_limit=1.0, gate_gap=0.0,
                   drain="top"):
        """A MOS PCell with its gate strap above or below it and its source and drain straps on Metal2.

        drawing.bands holds the straps: 'd' along the top of the fingers (or the bottom, with drain 'bottom'),
        's' along the other side and 'g' beyond the active area. A device whose source and drain share a net
        gets one strap 'd', on the side away from the gate. A PMOS takes its gate on top and an ntap1 below it,
        whose Metal2 is drawing.strip."""
        cell = self.pcell(kind, {"w": micron(width), "l": micron(length), "ng": str(fingers)})
        drawing = Drawing(name)
        drawing.cells.append((cell, pya.DTrans()))
        active = self.boxes(cell, "activ")[0]
        stripes = self.boxes(cell, "metal1")
        gates = self.boxes(cell, "poly")
        finger = active.height()
        if abs(finger * fingers - width) > 1e-4:
            raise Refused(f"{name}: a width of {width:g} um in {fingers} fingers is off the grid; "
                          f"the PCell draws {finger * fingers:g} um in all")
        if finger < MIN_FINGER - 1e-6:
            raise Refused(f"{name}: a finger of {finger:g} um is below the {MIN_FINGER:g} um that its source and "
                          "drain straps need")
        if len(stripes) != fingers + 1:
            raise Refused(f"{name}: the PCell drew {len(stripes)} source and drain stripes for {fingers} fingers")
        if kind == "pmos" and gate != "top":
            raise Refused(f"{name}: a PMOS takes its gate strap on top, where its well reaches")
        drawing.active, drawing.bands = active, {}

        # gate strap beyond the active area
        top, bottom = active.top, active.bottom
        poly_left, poly_right = gates[0].left - 0.1, gates[-1].right + 0.1
        if gate == "top":
            drawing.add("poly", poly_left, top + 0.1, poly_right, top + 0.6)
            drawing.add("metal1", poly_left, top + 0.25, poly_right, top + 0.6 + gate_gap)
            contact, gate_strip = top + 0.32, (top + 0.25 + gate_gap, top + 0.6 + gate_gap)
        else:
            drawing.add("poly", poly_left, bottom - 0.6, poly_right, bottom - 0.1)
            drawing.add("metal1", poly_left, bottom - 0.6 - gate_gap, poly_right, bottom - 0.25)
            contact, gate_strip = bottom - 0.48, (bottom - 0.6 - gate_gap, bottom - 0.25 - gate_gap)
        middle = (gate_strip[0] + gate_strip[1]) / 2
        for one in gates:
            x = one.center().x
            drawing.add("cont", x - 0.08, contact, x + 0.08, contact + 0.16)
            drawing.add("via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)

        # source and drain straps on Metal2
        band = min(band_limit, max(0.29, (finger - 0.4) / 2))
        low_band = (bottom + 0.05, bottom + 0.05 + band)
        high_band = (top - 0.05 - band, top - 0.05)
        away = low_band if gate == "top" else high_band
        for index, stripe in enumerate(stripes):
            if shared:
                low, high = away
            else:
                low, high = low_band if index % 2 == 0 else high_band
            x = stripe.center().x
            drawing.add("metal1", x - 0.105, low, x + 0.105, high)
            cuts(drawing, "via1", box(x - 0.095, low + 0.05, x + 0.095, high - 0.05))
        if shared:
            straps = [("g", gate_strip), ("d", away)]
        elif drain == "top":
            straps = [("g", gate_strip), ("s", low_band), ("d", high_band)]
        else:
            straps = [("g", gate_strip), ("d", low_band), ("s", high_band)]
        left, right = stripes[0].center().x - 0.2, stripes[-1].center().x + 0.2
        for terminal, (low, high) in straps:
            drawing.bands[terminal] = box(left, low, right, high)
            drawing.add_box("metal2", drawing.bands[terminal])

        if kind == "pmos":
            # The pSD and the well take in the gate strap above the device. A well tie as long as the
            # device runs below it, so that no part of the device lies beyond the latch-up distance of a tie.
            drawing.add("psd", poly_left - 0.3, active.bottom - 0.3, poly_right + 0.3, top + 0.9 + gate_gap)
            tap = self.pcell("ntap1", {"w": micron(max(1.0, snap(active.width()))), "l": micron(1)})
            tap_trans = shifted(active.left, active.bottom - 2.5)
            drawing.cells.append((tap, tap_trans))
            tap_box = self.boxes(tap, "activ", tap_trans)[0]
            well = active + tap_box + box(poly_left, top, poly_right, top + 0.9 + gate_gap)
            drawing.well = well.enlarged(0.5, 0.5)
            drawing.add_box("nwell", drawing.well)
            self.strip(drawing, self.boxes(tap, "metal1", tap_trans)[0])
        return drawing

    def resistor(self, name, width, length):
        """An rppd laid along x, each end taken up to a Metal2 pad (drawing.ends, left to right)."""
        cell = self.pcell("rppd", {"w": micron(width), "l": micron(length), "b": "0"})
        drawing = Drawing(name)
        turn = pya.DTrans.R90
        outline = turn * cell.dbbox()
        trans = shifted(-outline.left, -outline.bottom) * turn
        drawing.cells.append((cell, trans))
        body = self.boxes(cell, "polyres", trans)[0]
        if abs(body.height() - width) > 1e-4 or abs(body.width() - length) > 1e-4:
            raise Refused(f"{name}: the rppd PCell drew {body.height():g} x {body.width():g} um for a width of "
                          f"{width:g} and a length of {length:g} um")
        ends = sorted(self.boxes(cell, "metal1", trans), key=lambda end: end.center().x)
        if len(ends) != 2:
            raise Refused(f"{name}: the rppd PCell drew {len(ends)} contact pads, not two")
        drawing.ends = []
        for end in ends:
            centre = end.center()
            cuts(drawing, "via1", box(centre.x - 0.095, end.bottom + 0.05, centre.x + 0.095, end.top - 0.05))
            strap = square(centre.x, centre.y, PAD, end.height())
            drawing.add_box("metal2", strap)
            drawing.ends.append(strap)
        return drawing

    def capacitor(self, name, width, length):
        """A cmim; drawing.plate is its TopMetal1 top plate, drawing.bottom_plate its Metal5 and drawing.mim the MIM."""
        cell = self.pcell("cmim", {"w": micron(width), "l": micron(length)})
        outline = cell.dbbox()
        trans = shifted(-outline.left, -outline.bottom)
        drawing = Drawing(name)
        drawing.cells.append((cell, trans))
        dielectric = self.boxes(cell, "mim", trans)[0]
        if abs(dielectric.width() - width) > 1e-4 or abs(dielectric.height() - length) > 1e-4:
            raise Refused(f"{name}: the cmim PCell drew {dielectric.width():g} x {dielectric.height():g} um for "
                          f"{width:g} x {length:g} um")
        drawing.mim = dielectric
        drawing.bottom_plate = self.boxes(cell, "metal5", trans)[0]
        drawing.plate = self.boxes(cell, "topmetal1", trans)[0]
        if min(drawing.plate.width(), drawing.plate.height()) < MIN_WIDTH["topmetal1"] - 1e-6:
            raise Refused(f"{name}: the top plate of a {width:g} x {length:g} um cmim is narrower than TopMetal1 "
                          "may be drawn")
        return drawing

    def spiral(self, width, space, diameter, turns):
        """An inductor2 at the origin with its leads ({'LA': box, 'LB': box}) on TopMetal1 along y = 0."""
        from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD

        # Refuse a diameter below the PCell's smallest, because the PCell draws the smallest instead and LVS reads that.
        smallest = inductor_minD(width, space, int(turns), 0.01)
        if diameter < smallest - 1e-6:
            raise Refused(f"an inductor2 of w {width:g} um, s {space:g} um and {turns:g} turns has an inner diameter "
                          f"of at least {smallest:g} um, which the PCell would draw instead of d {diameter:g} um")
        parameters = {"w": micron(width), "s": micron(space), "d": micron(diameter), "nr_r": int(turns)}
        cell = self.pcell("inductor2", parameters)
        step = round(GRID / self.layout.dbu)
        for layer in ("topmetal1", "topmetal2"):
            iterator = cell.begin_shapes_rec(self.layers[layer])
            while not iterator.at_end():
                polygon = iterator.shape().polygon.transformed(iterator.trans())
                if any(point.x % step or point.y % step for point in polygon.each_point_hull()):
                    raise Refused(f"the inductor2 PCell drew its turns off the {GRID * 1000:g} nm grid for "
                                  f"w {width:g}, s {space:g} and d {diameter:g} um and {turns:g} turns")
                iterator.next()
        pins = self.boxes(cell, "ind_pin")
        leads = {}
        iterator = cell.begin_shapes_rec(self.layers["ind_text"])
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = (iterator.trans() * shape.text).to_dtype(self.layout.dbu).position()
                leads[shape.text.string.upper()] = min(pins, key=lambda pin: abs(pin.center().x - point.x))
            iterator.next()
        if set(leads) != {"LA", "LB"} or leads["LA"] == leads["LB"]:
            raise Refused(f"the inductor2 PCell's lead labels are {sorted(leads)}, not LA and LB")
        return cell, leads

    def finish(self, drawings):
        """Emits the drawings into the top cell and refuses a top-cell Metal5 shape over a MIM.

        The extraction deck takes any Metal5 over a MIM as the cap's bottom plate and drops the cap."""
        for drawing in drawings:
            drawing.emit(self.top, self.layers)
        plates = pya.Region(self.top.shapes(self.layers["metal5"]))
        dielectric = pya.Region(self.top.begin_shapes_rec(self.layers["mim"]))
        overlap = plates & dielectric
        if not overlap.is_empty():
            where = overlap.bbox().to_dtype(self.layout.dbu)
            raise Refused(f"a Metal5 shape of the top cell lies over a MIM at {where}")
        corner = self.top.dbbox()
        self.top.transform(shifted(-corner.left, -corner.bottom))
        return self.layout
