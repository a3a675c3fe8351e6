import argparse
import sys
from dataclasses import replace

import klayout.db as db

from . import draw
from ..design import DesignError, check_pair, load

STRIP = 0.29
DUMMY_GAP = 0.3
BAR_OFFSET = 0.34
BAR = 0.36
PAD_OFFSET = 0.1
PAD = 0.3
BUS = 0.6
BUS_GAP = 0.35
ROW_GAP = 0.8
RING_MARGIN = 0.6
RING_WIDTH = 0.5
EXIT = 1.0


def transistor(cell, library, device, x, y):
    parameters = {"model": device.model, "w": f"{device.w_um:.3f}u", "ws": f"{device.finger_w_um:.3f}u",
                  "l": f"{device.l_um:.3f}u", "ng": str(device.fingers), "m": "1"}
    variant = draw.place_pcell(cell, library, "nmos", parameters, x, y)
    shift = db.DVector(draw.snap(x), draw.snap(y))
    activ = draw.shapes_of(variant, "Activ")[0].moved(shift)
    strips = [box.moved(shift) for box in draw.shapes_of(variant, "Metal1")]
    polys = [box.moved(shift) for box in draw.shapes_of(variant, "GatPoly")]
    if len(strips) != device.fingers + 1 or len(polys) != device.fingers:
        raise draw.LayoutError(f"the nmos PCell gave {len(strips)} strips and {len(polys)} gates for {device.fingers} fingers")
    return activ, strips, polys


def single_finger(device):
    return replace(device, w_um=device.finger_w_um, fingers=1)


def activ_width(device):
    """Width of the PCell's Activ: a contact column at each end and one gate pitch a finger."""
    return device.fingers * (device.l_um + 2 * draw.CONTACT_TO_GATE + draw.CONTACT) + draw.CONTACT + 2 * draw.CONTACT_ENCLOSURE


def dummy(cell, library, device, x, y, pad_side, ring_edge):
    """A one-finger dummy with drain, source and gate on one Metal1 plate that runs to the guard ring at ring_edge."""
    activ, strips, polys = transistor(cell, library, single_finger(device), x, y)
    centre = polys[0].center().x
    pad_bottom = activ.top + PAD_OFFSET if pad_side == "above" else activ.bottom - PAD_OFFSET - PAD
    draw.poly_contacts(cell, centre - PAD / 2, pad_bottom, centre + PAD / 2, pad_bottom + PAD)
    draw.rect(cell, "Metal1", min(ring_edge, strips[0].left), min(strips[0].bottom, pad_bottom),
              max(ring_edge, strips[-1].right), max(strips[0].top, pad_bottom + PAD))
    return activ


def widened(strip, bottom=None, top=None):
    centre = strip.center().x
    return (centre - STRIP / 2, strip.bottom if bottom is None else bottom, centre + STRIP / 2, strip.top if top is None else top)


def gate_bar(cell, polys, activ, side, left):
    """Joins the fingers with a contacted GatPoly bar on one side, and runs its Metal1 out to the left."""
    if side == "below":
        bar_top = activ.bottom - BAR_OFFSET
        bar_bottom = bar_top - BAR
        for poly in polys:
            draw.rect(cell, "GatPoly", poly.left, bar_top - 0.05, poly.right, poly.bottom)
    else:
        bar_bottom = activ.top + BAR_OFFSET
        bar_top = bar_bottom + BAR
        for poly in polys:
            draw.rect(cell, "GatPoly", poly.left, poly.top, poly.right, bar_bottom + 0.05)
    draw.poly_contacts(cell, polys[0].left, bar_bottom, polys[-1].right, bar_top)
    draw.rect(cell, "Metal1", left, bar_bottom, polys[0].left, bar_top)
    return db.DBox(left, bar_bottom, polys[-1].right, bar_top)


def strips_to_metal2(cell, strips, bus_edge):
    """Via1 along each strip, and Metal2 from the strip to the edge of a bus above or below."""
    for strip in strips:
        left, bottom, right, top = widened(strip)
        draw.via1_stack(cell, left, bottom, right, top)
        draw.rect(cell, "Metal2", left, min(bottom, bus_edge), right, max(top, bus_edge))


def build(design):
    m1, m2 = design.m1, design.m2
    for name, device in (("m1", m1), ("m2", m2)):
        check_pair(device, f"{design.path} [{name}]")
    library = draw.kit_library()
    layout, top = draw.new_layout("input_pair")

    # rows share one centre line, dummies outside
    width1, width2 = activ_width(m1), activ_width(m2)
    core = max(width1, width2)
    start = max(activ_width(single_finger(m1)), activ_width(single_finger(m2))) + DUMMY_GAP
    ring_left, ring_right = -RING_MARGIN, core + 2 * start + RING_MARGIN

    # input device
    activ1, strips1, polys1 = transistor(top, library, m1, start + (core - width1) / 2, 0.0)
    dummy(top, library, m1, activ1.left - DUMMY_GAP - activ_width(single_finger(m1)), 0.0, "above", ring_left)
    dummy(top, library, m1, activ1.right + DUMMY_GAP, 0.0, "above", ring_right)

    # input gate below, sources down on Metal2
    gate = gate_bar(top, polys1, activ1, "below", 0.0)
    source_bus_top = gate.bottom - BUS_GAP
    source_bus = draw.rect(top, "Metal2", strips1[0].left - 0.1, source_bus_top - BUS, strips1[-1].right + 0.1, source_bus_top)
    strips_to_metal2(top, strips1[0::2], source_bus_top)

    # cascode device
    mid_bottom = activ1.top + PAD_OFFSET + PAD + 0.4
    y2 = mid_bottom + BUS + ROW_GAP
    activ2, strips2, polys2 = transistor(top, library, m2, start + (core - width2) / 2, y2)
    dummy(top, library, m2, activ2.left - DUMMY_GAP - activ_width(single_finger(m2)), y2, "below", ring_left)
    dummy(top, library, m2, activ2.right + DUMMY_GAP, y2, "below", ring_right)

    # node between the devices
    drains1, sources2 = strips1[1::2], strips2[0::2]
    draw.rect(top, "Metal1", min(drains1[0].left, sources2[0].left) - 0.1, mid_bottom,
              max(drains1[-1].right, sources2[-1].right) + 0.1, mid_bottom + BUS)
    for strip in drains1:
        draw.rect(top, "Metal1", *widened(strip, top=mid_bottom + 0.1))
    for strip in sources2:
        draw.rect(top, "Metal1", *widened(strip, bottom=mid_bottom + BUS - 0.1))

    # cascode gate above, drains up on Metal2
    cascode = gate_bar(top, polys2, activ2, "above", 0.0)
    drain_bus_bottom = cascode.top + BUS_GAP
    drain_bus = draw.rect(top, "Metal2", strips2[1].left - 0.1, drain_bus_bottom, strips2[-2].right + 0.1, drain_bus_bottom + BUS)
    strips_to_metal2(top, strips2[1::2], drain_bus_bottom)

    # guard ring round both rows
    ring_bottom = source_bus.bottom - RING_MARGIN
    ring_top = drain_bus.top + RING_MARGIN
    outer = draw.guard_ring(top, ring_left, ring_bottom, ring_right, ring_top, RING_WIDTH)
    draw.label(top, "Metal1.text", "vss", (ring_left + ring_right) / 2, ring_bottom - RING_WIDTH / 2)

    # gates out to the left on Metal2
    for name, bar in (("gate", gate), ("cascode", cascode)):
        draw.via1_stack(top, bar.left, bar.bottom, bar.left + BAR, bar.top)
        draw.rect(top, "Metal2", outer.left - EXIT, bar.bottom, bar.left + BAR, bar.top)
        draw.label(top, "Metal2.text", name, outer.left - EXIT + 0.2, bar.center().y)

    # source out at the bottom, drain at the top
    for name, bus, bottom, top_edge, y in (("source", source_bus, outer.bottom - EXIT, source_bus.top, outer.bottom - EXIT + 0.2),
                                           ("drain", drain_bus, drain_bus.bottom, outer.top + EXIT, outer.top + EXIT - 0.2)):
        x = bus.center().x
        draw.rect(top, "Metal2", x - BUS / 2, bottom, x + BUS / 2, top_edge)
        draw.label(top, "Metal2.text", name, x, y)
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the input pair of the LNA from the design file.")
    parser.add_argument("--design", default="design/lna.toml")
    parser.add_argument("--out", default="build/gds/input_pair.gds")
    arguments = parser.parse_args(argv)
    try:
        layout, top = build(load(arguments.design))
    except (DesignError, draw.LayoutError) as error:
        print(f"input_pair: {error}", file=sys.stderr)
        return 1
    draw.write(layout, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
