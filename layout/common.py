"""Drawing helpers shared by the leaf layouts"""

import pya

# GDS layer and datatype of each drawn layer
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
# via side, spacing and metal enclosure in um, from the kit's layout rules
VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19}
VIA_SPACE = {"Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22}
VIA_ARRAY_SPACE = 0.29
VIA_ENCLOSURE = 0.05
DBU = 0.001
# contact side, metal square around one via cut, wire width and spacing of each metal, in um
CONTACT = 0.16
PAD = 0.29
WIRE = 0.2
# channel track on Metal3 and its pitch, gate contact bar and its gap off the diffusion, diffusion gap in a row
TRACK = 0.3
TRACK_PITCH = 0.6
GATE_GAP = 0.22
GATE_BAR = 0.36
ROW_GAP = 0.6
SPACING = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}


def um(value):
    """Micrometres to database units."""
    return int(round(value / DBU))


class Leaf:
    """One leaf cell drawn from the kit's PCells."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("SG13_dev PCell library not found: set KLAYOUT_PATH to the kit's klayout folder")

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def device(self, kind, x, y, rotation=0, mirror=False, **parameters):
        """Place one PCell with its origin at (x, y) um; parameters are strings such as '2u'."""
        declaration = self.library.layout().pcell_declaration(kind)
        if declaration is None:
            raise RuntimeError(f"no PCell {kind} in SG13_dev")
        values = [str(parameters.get(p.name, p.default)) for p in declaration.get_parameters()]
        cell = self.layout.add_pcell_variant(self.library, declaration.id(), values)
        transform = pya.Trans(rotation, mirror, um(x), um(y))
        return self.top.insert(pya.CellInstArray(cell, transform))

    def shapes(self, instance, layer_name, datatype=0):
        """Boxes of one layer of a placed instance, in um, in the top cell's frame."""
        index = self.layout.find_layer(LAYERS[layer_name][0], datatype)
        if index is None:
            return []
        boxes = []
        iterator = self.layout.cell(instance.cell_index).begin_shapes_rec(index)
        while not iterator.at_end():
            box = iterator.shape().bbox().transformed(iterator.trans()).transformed(instance.trans)
            boxes.append(pya.DBox(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
            iterator.next()
        return sorted(set((b.left, b.bottom, b.right, b.top) for b in boxes))

    def box(self, layer_name, x1, y1, x2, y2, datatype=None):
        """A rectangle in um."""
        self.top.shapes(self.layer(layer_name, datatype)).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def via(self, lower, upper, x1, y1, x2, y2):
        """Fill the overlap (x1, y1)-(x2, y2) with cuts from metal lower up to metal upper, metals included."""
        start, stop = METALS.index(lower), METALS.index(upper)
        for metal in METALS[start:stop + 1]:
            self.box(metal, x1, y1, x2, y2)
        for metal in METALS[start:stop]:
            cut = VIAS[metal]
            size, space = VIA_SIZE[cut], VIA_SPACE[cut]
            inner = (x1 + VIA_ENCLOSURE, y1 + VIA_ENCLOSURE, x2 - VIA_ENCLOSURE, y2 - VIA_ENCLOSURE)
            columns = max(1, int((inner[2] - inner[0] + space) // (size + space)))
            rows = max(1, int((inner[3] - inner[1] + space) // (size + space)))
            # arrays of more than three rows and columns need the wider array spacing
            if rows > 3 and columns > 3:
                space = VIA_ARRAY_SPACE
                columns = max(1, int((inner[2] - inner[0] + space) // (size + space)))
                rows = max(1, int((inner[3] - inner[1] + space) // (size + space)))
            width = columns * size + (columns - 1) * space
            height = rows * size + (rows - 1) * space
            left = (inner[0] + inner[2] - width) / 2
            bottom = (inner[1] + inner[3] - height) / 2
            for column in range(columns):
                for row in range(rows):
                    x = round(left + column * (size + space), 3)
                    y = round(bottom + row * (size + space), 3)
                    self.box(cut, x, y, x + size, y + size)

    def port(self, name, layer_name, x1, y1, x2, y2):
        """Label a port on metal: a pin shape and its text, in the top cell."""
        number = LAYERS[layer_name][0]
        self.box(layer_name, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(number, 2)).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))
        text = pya.Text(name, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        self.top.shapes(self.layout.layer(number, 25)).insert(text)

    def write(self, path):
        self.layout.write(str(path))
        print(f"layout: wrote {path}")


def tie_ring(leaf, x1, y1, x2, y2, width=1.0):
    """A ring of ptap1 substrate ties whose outer edge is (x1, y1)-(x2, y2), joined on Metal1."""
    height = y2 - y1
    span = x2 - x1 - 2 * width - 1.0
    leaf.device("ptap1", x1, y1, w=f"{width:g}u", l=f"{height:.2f}u")
    leaf.device("ptap1", x2 - width, y1, w=f"{width:g}u", l=f"{height:.2f}u")
    leaf.device("ptap1", x1 + width + 0.5, y1, w=f"{span:.2f}u", l=f"{width:g}u")
    leaf.device("ptap1", x1 + width + 0.5, y2 - width, w=f"{span:.2f}u", l=f"{width:g}u")
    inner = 0.08
    leaf.box("Metal1", x1 + inner, y1 + inner, x2 - inner, y1 + width - inner)
    leaf.box("Metal1", x1 + inner, y2 - width + inner, x2 - inner, y2 - inner)
    leaf.box("Metal1", x1 + inner, y1 + inner, x1 + width - inner, y2 - inner)
    leaf.box("Metal1", x2 - width + inner, y1 + inner, x2 - inner, y2 - inner)


class Drawing:
    """A leaf with the net of every drawn metal shape, checked for shorts and spacing at the end."""

    def __init__(self, name):
        self.leaf = Leaf(name)
        self.shapes = {layer: [] for layer in SPACING}

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.leaf.box(layer, *box)
        if layer in self.shapes and net is not None:
            self.shapes[layer].append((box, net))

    def note(self, layer, box, net):
        """Record a shape that a PCell drew."""
        self.shapes[layer].append((box, net))

    def via(self, lower, upper, x1, y1, x2, y2, net):
        self.leaf.via(lower, upper, x1, y1, x2, y2)
        layers = list(SPACING)
        for layer in layers[layers.index(lower):layers.index(upper) + 1]:
            self.shapes[layer].append(((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)), net))

    def stack(self, lower, upper, x, y, net, width=PAD, height=0.5):
        """Via cuts from lower to upper metal at one point."""
        self.via(lower, upper, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)

    def track_via(self, vias, x, track, net):
        """A Metal2-Metal3 via onto a track at x, or a Metal2 join to an earlier via of the net there.

        Two drops of one net can meet on a track from both sides; two cuts closer than 0.22 um would break
        the Via2 spacing rule, so the later drop joins the earlier via on Metal2. vias lists the track's
        via positions of that net and grows with each new via.
        """
        near = [other for other in vias if abs(other - x) < PAD + 0.22]
        if near:
            other = near[0]
            self.rect("Metal2", min(x, other) - PAD / 2, track - PAD / 2, max(x, other) + PAD / 2, track + PAD / 2,
                      net)
        else:
            self.stack("Metal2", "Metal3", x, track, net, height=PAD)
            vias.append(x)

    def vertical(self, layer, x, y1, y2, net, width=WIRE):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2, net)

    def horizontal(self, layer, y, x1, x2, net, width=WIRE):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2, net)

    def check(self, strict=False):
        """Count metal shapes of different nets that touch or sit closer than the spacing rule."""
        problems = 0
        for layer, shapes in self.shapes.items():
            space = SPACING[layer] - 1e-6
            ordered = sorted(shapes, key=lambda item: item[0][0])
            for index, (a, net_a) in enumerate(ordered):
                for b, net_b in ordered[index + 1:]:
                    if b[0] - a[2] >= space:
                        break
                    if net_a == net_b:
                        continue
                    dy = max(a[1] - b[3], b[1] - a[3])
                    dx = max(a[0] - b[2], b[0] - a[2])
                    if max(dx, dy) < space:
                        problems += 1
                        if problems <= 20:
                            print(f"layout: {self.leaf.name}: {layer} {net_a} {a} too close to {net_b} {b}")
        print(f"layout: {self.leaf.name}: {problems} spacing conflicts between nets")
        if strict and problems:
            raise RuntimeError(f"layout: {self.leaf.name}: two nets closer than the spacing rules")
        return problems


def contacts(leaf, x1, y1, x2, y2):
    """A row of contacts along the middle of a poly bar."""
    middle = (y1 + y2) / 2
    count = max(1, int((x2 - x1 - 0.14 + 0.18) // (CONTACT + 0.18)))
    span = count * CONTACT + (count - 1) * 0.18
    x = (x1 + x2 - span) / 2
    for _ in range(count):
        leaf.box("Cont", x, middle - CONTACT / 2, x + CONTACT, middle + CONTACT / 2)
        x += CONTACT + 0.18
