#!/usr/bin/env python3
# Fill of the routed block

import sys

import klayout.db as db

UM = 1000

# Keep fill this far inside the block's edge
EDGE_MARGIN = 1.0

# Metal layers and the distance between their fill shapes
# The kit's filler macro takes any distance from the 0.42 um minimum up and
# defaults to 1.5 um or 2 um, which leaves Metal1 to Metal3 of this block
# under the 35% minimum.
METALS = {
    "Metal1": (8, 1.0),
    "Metal2": (10, 0.6),
    "Metal3": (30, 0.8),
    "Metal4": (50, 1.2),
    "Metal5": (67, 1.2),
}
TOP_METALS = {"TopMetal1": 126, "TopMetal2": 134}


def box(left, bottom, right, top):
    return db.Box(round(left * UM), round(bottom * UM), round(right * UM), round(top * UM))


def vector(x, y):
    return db.Vector(round(x * UM), round(y * UM))


class Block:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.top_cell()
        self.area = self.top.bbox().area()
        self.frame = db.Region(self.top.bbox()).sized(-round(EDGE_MARGIN * UM))

    def shapes(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def grown(self, layer, datatype, distance):
        return self.shapes(layer, datatype).sized(round(distance * UM))

    def edges(self, layer, datatype, distance):
        region = self.shapes(layer, datatype)
        return region.sized(round(distance * UM)) - region.sized(-round(distance * UM))

    def density(self, *layers):
        region = db.Region()
        for layer, datatype in layers:
            region += self.shapes(layer, datatype)
        region.merge()
        return 100.0 * region.area() / self.area

    def fill(self, region, name, shapes, pitch_x, pitch_y, gap):
        # Step one pattern over the region and return what is left
        cell = self.layout.create_cell(name)
        for (layer, datatype), shape in shapes:
            cell.shapes(self.layout.layer(layer, datatype)).insert(shape)
        footprint = cell.bbox()
        left = db.Region()
        self.top.fill_region(region, cell.cell_index(), footprint, vector(pitch_x, 0), vector(0, pitch_y),
                             None, left, vector(gap, gap), None)
        return left


def fill_front_end(block):
    # Activ keep-outs
    keep_activ = (block.grown(5, 0, 1.1) + block.grown(6, 0, 1.1) + block.grown(1, 0, 0.42)
                  + block.grown(26, 0, 1.0) + block.edges(31, 0, 1.0) + block.edges(46, 21, 1.5)
                  + block.shapes(1, 23) + block.grown(1, 22, 0.42))

    # GatPoly keep-outs
    keep_poly = (block.grown(5, 22, 0.8) + block.grown(1, 0, 1.1) + block.grown(5, 0, 1.1)
                 + block.grown(6, 0, 1.1) + block.grown(14, 0, 1.1) + block.grown(7, 21, 1.1)
                 + block.grown(28, 0, 1.1) + block.grown(26, 0, 1.1) + block.edges(31, 0, 1.1)
                 + block.shapes(5, 23))

    # Place Activ blocks, each crossed by a GatPoly bar
    # The bar overhangs its block on both sides by 0.3 um, over the 0.18 um
    # end cap that GatPoly filler needs on Activ filler. The kit's 3.4 um
    # squares reach only 35% Activ on this block, so the blocks are 4.4 um
    # wide. The rotated pattern takes the upright strips that the first
    # leaves, and the small one the rest.
    large = [((1, 22), box(0.3, 0.0, 4.7, 3.4)), ((5, 22), box(0.0, 1.0, 5.0, 2.4))]
    rotated = [((1, 22), box(0.0, 0.3, 3.4, 4.7)), ((5, 22), box(1.0, 0.0, 2.4, 5.0))]
    small = [((1, 22), box(0.5, 0.0, 1.9, 1.4)), ((5, 22), box(0.0, 0.3, 2.4, 1.1))]
    left = block.fill(block.frame - keep_activ - keep_poly, "kosa_fill_front", large, 5.9, 4.0, 0.9)
    left = block.fill(left, "kosa_fill_front_rotated", rotated, 4.0, 5.9, 0.9)
    block.fill(left, "kosa_fill_front_small", small, 3.3, 2.3, 0.9)
    print(f"fill: Activ {block.density((1, 0), (1, 22)):.1f}%, GatPoly {block.density((5, 0), (5, 22)):.1f}%")


def fill_metals(block):
    for name, (layer, distance) in METALS.items():
        # Metal keep-outs
        keep = (block.grown(layer, 0, 0.42) + block.grown(layer, 22, 0.42) + block.grown(26, 0, 1.0)
                + block.shapes(layer, 23) + block.shapes(layer, 24) + block.shapes(160, 0))

        # Place squares, then bars both ways, then small squares in what is left
        large = 2.0 + distance
        left = block.frame - keep
        for suffix, width, height in (("large", large, large), ("wide", 4.0, 2.0), ("tall", 2.0, 4.0),
                                      ("small", 1.0, 1.0)):
            left = block.fill(left, f"kosa_fill_{name.lower()}_{suffix}", [((layer, 22), box(0, 0, width, height))],
                              width + distance, height + distance, distance)
        print(f"fill: {name} {block.density((layer, 0), (layer, 22)):.1f}%")

    for name, layer in TOP_METALS.items():
        # TopMetal keep-outs
        keep = (block.grown(layer, 0, 3.0) + block.grown(layer, 22, 3.0) + block.grown(26, 0, 4.9)
                + block.shapes(layer, 23) + block.shapes(layer, 24) + block.shapes(160, 0))

        # Place 5 um by 10 um bars
        # The kit spaces them by 3.05 um, because exactly 3.0 um gives
        # spurious spacing errors.
        block.fill(block.frame - keep, f"kosa_fill_{name.lower()}",
                   [((layer, 22), box(0, 0, 5.0, 10.0))], 8.05, 13.05, 3.05)
        print(f"fill: {name} {block.density((layer, 0), (layer, 22)):.1f}%")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: fill.py IN_GDS OUT_GDS")
    block = Block(sys.argv[1])
    bbox = block.top.dbbox()
    print(f"fill: {block.top.name}, {bbox.width():.2f} um by {bbox.height():.2f} um")
    fill_front_end(block)
    fill_metals(block)
    block.layout.write(sys.argv[2])


if __name__ == "__main__":
    main()
