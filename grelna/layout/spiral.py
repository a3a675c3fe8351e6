import argparse
import sys

import klayout.db as db

from . import draw
from .. import spiral
from ..design import SPIRALS, DesignError, load

# P+Activ keeps 0.24 um from PWell:block by PWB.f of the SG13G2 Layout Rules, section 5.2. The floorplan takes the
# cell's extent from the same figures.
BLOCK_TO_TIE = spiral.TIE_SPACE_UM
RING_WIDTH = spiral.TIE_WIDTH_UM
EXIT = spiral.LEAD_EXIT_UM
LEAD_METALS = ("TopMetal1", "TopMetal2")


def leads(variant):
    """The PCell's two lead ends, LA then LB, each as its pin box and its metal."""
    pins = draw.shapes_of(variant, "IND.pin")
    if len(pins) != 2:
        raise draw.LayoutError(f"the inductor2 PCell gave {len(pins)} lead pins, not 2")
    found = []
    for pin in pins:
        area = db.Region(pin.to_itype(variant.layout().dbu))
        metals = [name for name in LEAD_METALS
                  if not (db.Region(variant.begin_shapes_rec(draw.layer(variant.layout(), name))) & area).is_empty()]
        if len(metals) != 1:
            raise draw.LayoutError(f"the inductor2 PCell's lead at x = {pin.center().x:.3f} lies on {metals or 'no top metal'}")
        found.append((pin, metals[0]))
    return found


def build(design, name):
    if name not in SPIRALS:
        raise draw.LayoutError(f"no spiral cell {name!r}; the cells are {', '.join(SPIRALS)}")
    if design.spirals is None:
        raise DesignError(f"{design.path} has no [spirals] table")
    size = design.spirals[name]
    library = draw.kit_library()
    layout, top = draw.new_layout(f"spiral_{name}")

    # the kit's spiral
    parameters = {"w": f"{round(size.w_um, 3)}u", "s": f"{round(size.s_um, 3)}u", "d": f"{round(size.d_um, 3)}u",
                  "nr_r": size.nr_r}
    variant = draw.place_pcell(top, library, "inductor2", parameters, 0.0, 0.0)
    blocks = draw.shapes_of(variant, "PWell.block")
    if len(blocks) != 1:
        raise draw.LayoutError(f"the inductor2 PCell gave {len(blocks)} PWell:block shapes, not 1")
    block = blocks[0]

    # open substrate tie round the block
    outer = draw.guard_ring(top, block.left - BLOCK_TO_TIE, block.bottom - BLOCK_TO_TIE, block.right + BLOCK_TO_TIE,
                            block.top + BLOCK_TO_TIE, RING_WIDTH, implant=spiral.TIE_IMPLANT_UM,
                            opening=block.center().x)
    draw.label(top, "Metal1.text", "vss", outer.left + RING_WIDTH / 2, block.center().y)

    # Label the leads below the ring, since the kit's LVS deck takes top metal inside IND out of every net.
    for port, (pin, metal) in zip(("p", "m"), leads(variant)):
        end = outer.bottom - EXIT
        draw.rect(top, metal, pin.left, end, pin.right, pin.top)
        draw.label(top, f"{metal}.text", port, pin.center().x, end + EXIT / 2)
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws one spiral of the LNA, the kit's inductor2, from the design file.")
    parser.add_argument("--design", default="design/lna.toml")
    parser.add_argument("--cell", required=True, help=", ".join(SPIRALS))
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        layout, top = build(load(arguments.design), arguments.cell)
    except (DesignError, draw.LayoutError) as error:
        print(f"spiral: {error}", file=sys.stderr)
        return 1
    draw.write(layout, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
