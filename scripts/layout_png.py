# Picture of a drawn block, run by make png to write doc/NAME_layout.png
import datetime
import os
import sys

import klayout.db as db
import klayout.lay as lay

# name, GDS layer, datatype, colour, dither pattern (0 solid, 1 hollow, 5 hatched)
LAYERS = [
    ("nwell", 64, 20, 0x9090ff, 1),
    ("diff", 65, 20, 0x30c030, 0),
    ("tap", 65, 44, 0x207020, 0),
    ("poly", 66, 20, 0xe02020, 0),
    ("met1", 68, 20, 0x20a0ff, 5),
    ("met2", 69, 20, 0xd020d0, 5),
    ("met3", 70, 20, 0xc09020, 5),
    ("capm", 89, 44, 0x20d0d0, 1),
    ("met4", 71, 20, 0xb0b000, 5),
]

# port labels, on the label purpose of each metal
LABELS = [(68, 5), (69, 5), (70, 5)]

# Pin names, leaders, the scale bar and the caption are drawn on spare layers of the loaded
# layout in memory, since KLayout's rulers have one small fixed font. The GDS is not written.
NOTE_LAYER = (1000, 0)
MARK_LAYER = (1001, 0)

# picture geometry, in um but for the width
WIDTH_PX = 1000
TEXT_UM = 1.1
LABEL_PITCH_UM = 1.5
CHARACTER_UM = 0.85
LEADER_UM = 0.08
LANE_UM = 0.7
SCALE_BAR_UM = 10.0
# the sizes above suit a cell up to this size, and a larger cell scales them by whole steps
CELL_UM = 60.0
S = 1.0


def pins(layout, cell):
    found = []
    for layer, datatype in LABELS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().dtext.transformed(shapes.dtrans())
                found.append((text.string, text.x, text.y))
            shapes.next()
    if not found:
        sys.exit("layout_png: no pin labels on met1, met2 or met3")
    return sorted(found, key=lambda pin: (pin[2], pin[1], pin[0]))


# label heights in one column, each at least the pitch from the next and kept within the cell
def spread(heights, bottom, top):
    placed = []
    for height in heights:
        floor = placed[-1] + S * LABEL_PITCH_UM if placed else bottom
        placed.append(max(height, floor))
    ceiling = top
    for index in range(len(placed) - 1, -1, -1):
        placed[index] = min(placed[index], ceiling)
        ceiling = placed[index] - S * LABEL_PITCH_UM
    return placed


def text(shapes, string, x, y, halign, valign):
    label = db.DText(string, db.DTrans(db.DVector(x, y)))
    label.halign = halign
    label.valign = valign
    label.size = S * TEXT_UM
    shapes.insert(label)


def annotate(layout, cell, box, source):
    notes = cell.shapes(layout.layer(*NOTE_LAYER))
    marks = cell.shapes(layout.layer(*MARK_LAYER))

    # Pin names in a column on either side. Each leader runs level from its pin to the cell's
    # edge and bends to its name only outside the cell, so leaders never cross. A pin goes to
    # the nearer side whose path is clear of the other pins, and where neither is, its leader
    # first steps up or down to the nearest free height.
    middle = box.center().x
    every = pins(layout, cell)
    columns = {"left": [], "right": []}
    taken = []

    def clear(name, x, run, side):
        if any(abs(other_run - run) < S * LANE_UM for other_run in taken):
            return False
        for other, other_x, other_y in every:
            if other == name or abs(other_y - run) >= S * LANE_UM:
                continue
            if (other_x < x) == (side == "left"):
                return False
        return True

    for name, x, y in sorted(every, key=lambda pin: min(pin[1] - box.left, box.right - pin[1])):
        near = "left" if x < middle else "right"
        far = "right" if near == "left" else "left"
        choice = None
        for step in range(0, 40):
            for run in ((y,) if step == 0 else (y + step * S * LANE_UM / 2, y - step * S * LANE_UM / 2)):
                if not box.bottom < run < box.top:
                    continue
                for side in (near, far):
                    if clear(name, x, run, side):
                        choice = (side, run)
                        break
                if choice:
                    break
            if choice:
                break
        if choice is None:
            sys.exit(f"layout_png: no free leader for pin {name}")
        taken.append(choice[1])
        columns[choice[0]].append((choice[1], name, x, y))

    for side, column in columns.items():
        if side == "left":
            edge, end, halign = box.left - S * 1.0, box.left - S * 2.0, db.HAlign.HAlignRight
        else:
            edge, end, halign = box.right + S * 1.0, box.right + S * 2.0, db.HAlign.HAlignLeft
        column.sort()
        heights = spread([run for run, _, _, _ in column], box.bottom - S * 1.0, box.top + S * 0.5)
        for (run, name, x, y), height in zip(column, heights):
            marks.insert(db.DBox(x - S * 0.3, y - S * 0.3, x + S * 0.3, y + S * 0.3))
            leader = [db.DPoint(x, y), db.DPoint(x, run), db.DPoint(edge, run),
                      db.DPoint(end, height)]
            marks.insert(db.DPath(leader, S * LEADER_UM))
            text(notes, name, end + (-S * 0.4 if side == "left" else S * 0.4), height,
                 halign, db.VAlign.VAlignCenter)

    # scale bar and source under the cell, and the cell's size above it
    bar_y = box.bottom - S * 2.5
    marks.insert(db.DBox(box.left, bar_y, box.left + S * SCALE_BAR_UM, bar_y + S * 0.5))
    for x in (box.left, box.left + S * SCALE_BAR_UM):
        marks.insert(db.DBox(x - S * 0.1, bar_y - S * 0.4, x + S * 0.1, bar_y + S * 0.9))
    text(notes, f"{S * SCALE_BAR_UM:g} um", box.left + S * (SCALE_BAR_UM + 1.0), bar_y + S * 0.25,
         db.HAlign.HAlignLeft, db.VAlign.VAlignCenter)
    text(notes, f"{cell.name}, {box.width():.1f} x {box.height():.1f} um",
         box.center().x, box.top + S * 1.5, db.HAlign.HAlignCenter, db.VAlign.VAlignBottom)
    text(notes, source, box.left, bar_y - S * 2.5, db.HAlign.HAlignLeft, db.VAlign.VAlignCenter)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "3")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    cell = view.cellview(index).cell
    box = cell.dbbox()
    if box.empty():
        sys.exit(f"layout_png: {gds} holds an empty top cell")
    global S
    S = max(1.0, round(max(box.width(), box.height()) / CELL_UM))
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(gds), datetime.timezone.utc)
    annotate(layout, cell, box, f"Drawn layout, {gds}, {stamp:%Y-%m-%d}")
    view.clear_layers()

    for name, layer, datatype, color, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)

    for layer, datatype in (MARK_LAYER, NOTE_LAYER):
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = 0x000000
        props.frame_color = 0x000000
        props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    longest = max(len(pin[0]) for pin in pins(layout, cell))
    margin = S * (3.0 + longest * CHARACTER_UM * TEXT_UM)
    caption = S * len(f"Drawn layout, {gds}, 2000-01-01") * CHARACTER_UM * TEXT_UM
    right = max(box.right + margin, box.left + caption + S * 1.0)
    frame = db.DBox(box.left - margin, box.bottom - S * 6.5, right, box.top + S * 4.0)
    height_px = round(WIDTH_PX * frame.height() / frame.width())
    view.zoom_box(frame)
    view.save_image(png, WIDTH_PX, height_px)


if __name__ == "__main__":
    main()
