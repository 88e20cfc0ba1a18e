# efuse_bitcell layout

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from khufusesizer import sizes as sizes_file  # noqa: E402
from khufusesizer.errors import InputError  # noqa: E402

GRID = 0.005

# Kit layers
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, THICKOX = (31, 0), (44, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# Rule values, um
VIA, VIA_SPACE, VIA_END = 0.19, 0.22, 0.05
RING = 0.5
WELL_MARGIN = 0.6
ROW_WIDTH = 0.5
PD_WIDTH = 2.0
BL_WIDTH = 0.8


def snap(value):
    return round(value / GRID) * GRID


class Half:
    """Draws one half of the cell; the right half is the left one mirrored about the cell's centre line."""

    def __init__(self, layout, cell, width, mirror):
        self.layout, self.cell, self.width, self.mirror = layout, cell, width, mirror

    def x(self, value):
        return self.width - value if self.mirror else value

    def box(self, layer, left, bottom, right, top):
        a, b = sorted((self.x(left), self.x(right)))
        self.cell.shapes(self.layout.layer(*layer)).insert(pya.DBox(snap(a), snap(bottom), snap(b), snap(top)))

    def place(self, child, x, y, rotation=0):
        if self.mirror:
            transform = pya.DCplxTrans(1, 180 - rotation, True, snap(self.x(x)), snap(y))
        else:
            transform = pya.DCplxTrans(1, rotation, False, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(child.cell_index(), transform))

    def cuts(self, layer, left, bottom, right, top, size, space):
        """Fill a box with as many square cuts as fit, centred."""
        columns = max(1, int((right - left + space + 1e-6) // (size + space)))
        rows = max(1, int((top - bottom + space + 1e-6) // (size + space)))
        x0 = (left + right - columns * size - (columns - 1) * space) / 2
        y0 = (bottom + top - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(x0 + column * (size + space)), snap(y0 + row * (size + space))
                self.box(layer, x, y, x + size, y + size)

    def via1(self, left, bottom, right, top):
        self.box(METAL1, left, bottom, right, top)
        self.box(METAL2, left, bottom, right, top)
        self.cuts(VIA1, left + VIA_END, bottom + VIA_END, right - VIA_END, top - VIA_END, VIA, VIA_SPACE)

    def via2(self, left, bottom, right, top):
        self.box(METAL2, left, bottom, right, top)
        self.box(METAL3, left, bottom, right, top)
        self.cuts(VIA2, left + VIA_END, bottom + VIA_END, right - VIA_END, top - VIA_END, VIA, VIA_SPACE)

def pcell(layout, name, parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise InputError(os.environ.get("KLAYOUT_PATH", "KLAYOUT_PATH"), f"the kit library SG13_dev has no PCell {name}")
    return cell


def microns(value):
    return f"{value:g}u"


def strips(layout, cell):
    """Left edges of a MOS PCell's Metal1 source and drain strips."""
    return sorted({round(shape.dbbox().left, 3) for shape in cell.each_shape(layout.layer(*METAL1))})


def build(sizes_path, gds_path):
    devices = sizes_file.load(sizes_path).get("efuse_bitcell")
    if devices is None:
        raise InputError(sizes_path, "has no sizes for efuse_bitcell")
    for left, right in (("MN1", "MN3"), ("MN2", "MN4"), ("R1", "R2")):
        if devices.get(left) != devices.get(right):
            raise InputError(sizes_path, f"{left} and {right} must be equal in a symmetric cell")
    program, read, link = devices["MN1"], devices["MN2"], devices["R1"]

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("efuse_bitcell")

    # Device cells
    program_cell = pcell(layout, "nmosHV", {"w": microns(program["w_um"]), "l": microns(program["l_um"]),
                                            "ng": str(program["fingers"]), "model": program["model"]})
    read_cell = pcell(layout, "nmos", {"w": microns(read["w_um"]), "l": microns(read["l_um"]),
                                       "ng": str(read["fingers"]), "model": read["model"]})
    link_cell = pcell(layout, "rsil", {"w": microns(link["w_um"]), "l": microns(link["l_um"])})
    program_active = program_cell.dbbox_per_layer(layout.layer(*ACTIV))
    program_strips = strips(layout, program_cell)
    read_active = read_cell.dbbox_per_layer(layout.layer(*ACTIV))
    read_strips = strips(layout, read_cell)
    if read["fingers"] != 1:
        raise InputError(sizes_path, "MN2 must have one finger in this layout")
    link_width, link_length = link["w_um"], link["l_um"]
    finger = program["w_um"] / program["fingers"]

    # Floorplan of the left half, bottom to top
    rwl_bottom = 4.4
    link_x = 2.5
    link_y = 2.5
    read_left, read_bottom = 6.0, 6.0
    shelf_bottom = link_y + link_length + 0.55
    shelf_top = shelf_bottom + 1.0
    ring_bottom = shelf_top + 0.5
    bar_bottom = ring_bottom + RING + 0.6
    program_x = RING + 1.7
    program_y = bar_bottom + 0.9
    program_top = program_y + finger
    ring_top = program_top + 1.3 + RING
    wwl_bottom = ring_top + 0.3
    height = snap(wwl_bottom + ROW_WIDTH + 0.4)
    half = snap(program_x + program_active.width() + 0.66 + RING)
    width = 2 * half

    for mirror in (False, True):
        draw = Half(layout, top, width, mirror)

        # Program NMOS, gate bar and guard ring
        draw.place(program_cell, program_x, program_y)
        first, last = program_x + program_strips[0], program_x + program_strips[-1] + 0.16
        draw.box(GATPOLY, program_x - 0.8, program_top + 0.18, last - 0.16, program_top + 0.5)
        draw.box(GATPOLY, program_x - 0.8, program_top + 0.1, program_x - 0.4, program_top + 0.5)
        draw.box(CONT, program_x - 0.68, program_top + 0.22, program_x - 0.52, program_top + 0.38)
        draw.via1(program_x - 0.9, program_top + 0.05, program_x - 0.3, program_top + 0.55)
        draw.box(METAL2, program_x - 0.9, program_top + 0.05, program_x - 0.3, wwl_bottom + ROW_WIDTH)
        draw.box(THICKOX, program_x - 1.15, program_y - 0.52, program_x + program_active.width() + 0.27,
                 program_top + 0.8)
        for index, left in enumerate(program_strips):
            x = program_x + left
            if index % 2 == 0:
                draw.box(METAL1, x, program_top - 0.5, x + 0.16, ring_top - RING)
            else:
                draw.box(METAL1, x, bar_bottom, x + 0.16, program_y + 0.5)
                draw.via1(x - 0.065, program_y + 0.2, x + 0.225, program_top - 0.2)
                draw.box(METAL2, x - 0.065, bar_bottom, x + 0.225, program_top - 0.2)
        draw.box(METAL1, first + 0.3, bar_bottom, last - 0.3, bar_bottom + 0.5)

        # N from the drain bar down to the link head and the read NMOS
        draw.via1(first + 0.3, bar_bottom, last - 0.3, bar_bottom + 0.5)
        draw.box(METAL2, link_x - 0.6, shelf_bottom, read_left + 1.0, shelf_top)
        draw.box(METAL2, link_x + 1.2, shelf_bottom, link_x + 3.2, bar_bottom + 0.5)

        # Link on its own NWell island
        draw.place(link_cell, link_x, link_y)
        draw.box(NWELL, link_x - 0.18 - WELL_MARGIN, link_y - 0.53 - WELL_MARGIN,
                 link_x + link_width + 0.18 + WELL_MARGIN, link_y + link_length + 0.53 + WELL_MARGIN)
        pad_left, pad_right = link_x - 0.6, link_x + link_width + 0.6
        draw.box(METAL1, pad_left, link_y + link_length + 0.07, pad_right, shelf_top)
        draw.via1(pad_left, shelf_bottom, pad_right, shelf_top)
        draw.box(METAL1, pad_left, 0.5, pad_right, link_y - 0.07)
        draw.via1(pad_left, 0.5, pad_right, 1.9)
        draw.via2(pad_left, 0.5, pad_right, 1.9)

        # Read NMOS, turned so the gate runs along the row
        draw.place(read_cell, read_left + read_active.height(), read_bottom, rotation=90)
        gate_y = read_bottom + 0.405
        read_right = read_left + read_active.height()
        draw.box(GATPOLY, read_right, gate_y - 0.065, read_right + 0.75, gate_y + 0.065)
        draw.box(GATPOLY, read_right + 0.35, gate_y - 0.2, read_right + 0.75, gate_y + 0.2)
        draw.box(CONT, read_right + 0.47, gate_y - 0.08, read_right + 0.63, gate_y + 0.08)
        draw.via1(read_right + 0.3, gate_y - 0.25, read_right + 0.8, gate_y + 0.25)
        draw.box(METAL2, read_right + 0.3, rwl_bottom, read_right + 0.8, gate_y + 0.25)
        source_y = read_bottom + read_strips[1]
        drain_y = read_bottom + read_strips[0]
        draw.box(METAL1, read_left + 0.1, source_y, read_right - 0.1, shelf_top)
        draw.via1(read_left + 0.1, shelf_bottom, read_right - 0.1, shelf_top)
        draw.box(METAL1, read_left + 0.1, rwl_bottom + ROW_WIDTH + 0.3, read_right - 0.1, drain_y + 0.16)
        draw.via1(read_left + 0.1, rwl_bottom + ROW_WIDTH + 0.3, read_right - 0.1, rwl_bottom + ROW_WIDTH + 0.9)
        draw.via2(read_left + 0.1, rwl_bottom + ROW_WIDTH + 0.3, read_right - 0.1, rwl_bottom + ROW_WIDTH + 0.9)

        # Columns
        pd_centre = link_x + link_width / 2
        draw.box(METAL3, pd_centre - PD_WIDTH / 2, 0, pd_centre + PD_WIDTH / 2, height)
        draw.box(METAL3, read_left + 0.1, 0, read_left + 0.1 + BL_WIDTH, height)

    # Guard ring of ptap1 pieces round both program NMOS, with a bar between them
    draw = Half(layout, top, width, False)
    inner_bottom, inner_top = ring_bottom + RING, ring_top - RING
    pieces = [(0, ring_bottom, width, inner_bottom), (0, inner_top, width, ring_top),
              (0, inner_bottom, RING, inner_top), (width - RING, inner_bottom, width, inner_top),
              (half - RING, inner_bottom, half + RING, inner_top)]
    for left, bottom, right, top_edge in pieces:
        tap = pcell(layout, "ptap1", {"w": microns(snap(right - left)), "l": microns(snap(top_edge - bottom))})
        draw.place(tap, left, bottom)
        draw.box(METAL1, left, bottom, right, top_edge)

    # Rows
    draw.box(METAL2, 0, rwl_bottom, width, rwl_bottom + ROW_WIDTH)
    draw.box(METAL2, 0, wwl_bottom, width, wwl_bottom + ROW_WIDTH)

    # Port labels
    def label(layer, name, left, bottom, right, top_edge):
        top.shapes(layout.layer(*PIN[layer])).insert(pya.DBox(snap(left), snap(bottom), snap(right), snap(top_edge)))
        text = pya.DText(name, pya.DTrans(snap((left + right) / 2), snap((bottom + top_edge) / 2)))
        top.shapes(layout.layer(*LABEL[layer])).insert(text)

    pd_centre = link_x + link_width / 2
    label(METAL3, "PD", pd_centre - 0.5, height - 1.0, pd_centre + 0.5, height)
    label(METAL3, "PDb", width - pd_centre - 0.5, height - 1.0, width - pd_centre + 0.5, height)
    label(METAL3, "BL", read_left + 0.1, height - 1.0, read_left + 0.1 + BL_WIDTH, height)
    label(METAL3, "BLb", width - read_left - 0.1 - BL_WIDTH, height - 1.0, width - read_left - 0.1, height)
    label(METAL2, "RWL", 0, rwl_bottom, 1.0, rwl_bottom + ROW_WIDTH)
    label(METAL2, "WWL", 0, wwl_bottom, 1.0, wwl_bottom + ROW_WIDTH)
    label(METAL1, "VSS", 0, ring_bottom + 1.0, RING, ring_bottom + 2.0)

    # Cell boundary
    top.shapes(layout.layer(189, 4)).insert(pya.DBox(0, 0, width, height))

    os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
    partial = os.path.join(os.path.dirname(os.path.abspath(gds_path)), ".partial." + os.path.basename(gds_path))
    layout.write(partial)
    os.replace(partial, gds_path)
    print(f"layout: wrote {gds_path} ({width:.2f} x {height:.2f} um)")


# Report bad input; klayout -zz turns a SystemExit with a message into exit 0, so exit with a number
try:
    build(sizes, gds)  # noqa: F821 (given with -rd)
except InputError as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(2)
