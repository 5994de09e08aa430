"""Render a GDS file to a PNG picture with KLayout (python3 with the klayout module)."""
import argparse
import statistics
import subprocess
import sys

PIXELS = 1600

# Macro picture: nwell and met1 to met5, in SKY130's GDS numbers
MACRO_LAYERS = ((64, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20))

# Layers made only in memory for the names, leaders, outline and note
NAME_LAYER = (10000, 0)
NOTE_LAYER = (10001, 0)

# Sizes in pixels of the picture
NAME_PIXELS = 22
NOTE_PIXELS = 13
GAP_PIXELS = 10
SPACING_PIXELS = 14
LEADER_PIXELS = 1.5

# Advance of one character of KLayout's sans stick font, in text heights
CHARACTER_WIDTH = 0.8


def render(gds, png, pixels=PIXELS, cell=None):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    if cell is not None:
        if view.cellview(0).layout().cell(cell) is None:
            raise ValueError(f"{gds} has no cell {cell}")
        view.cellview(0).set_cell_name(cell)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, pixels, pixels)


# Pin names

def spread(wanted, widths, low, high):
    """Centres along one edge for labels of the given widths, as near the wanted ones as they go
    without overlapping, and within low to high."""
    if sum(widths) > high - low:
        raise ValueError(f"labels of {sum(widths):.1f} in all do not fit along an edge of {high - low:.1f}")
    order = sorted(range(len(wanted)), key=lambda index: wanted[index])

    # Each group is (members, start), packed side by side from start
    groups = []
    for index in order:
        groups.append(([index], wanted[index] - widths[index] / 2))
        while True:
            members, start = groups[-1]
            start = min(max(start, low), high - sum(widths[member] for member in members))
            groups[-1] = (members, start)
            if len(groups) == 1:
                break
            previous, previous_start = groups[-2]
            if previous_start + sum(widths[member] for member in previous) <= start:
                break
            merged = previous + members
            groups[-2:] = [(merged, group_start(merged, wanted, widths))]

    centres = [0.0] * len(wanted)
    for members, start in groups:
        for member in members:
            centres[member] = start + widths[member] / 2
            start += widths[member]
    return centres


def group_start(members, wanted, widths):
    # Start that puts the group's centres, on average, on the wanted ones
    offsets, position = [], 0.0
    for member in members:
        offsets.append(wanted[member] - position - widths[member] / 2)
        position += widths[member]
    return statistics.mean(offsets)


def nearest_edge(point, box):
    left, bottom, right, top = box
    x, y = point
    distances = {"top": top - y, "bottom": y - bottom, "left": x - left, "right": right - x}
    return min(distances, key=distances.get)


def text_width(text, height):
    return len(text) * CHARACTER_WIDTH * height


def source_note(gds):
    def git(*arguments):
        try:
            result = subprocess.run(["git", *arguments], capture_output=True, text=True, timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            return None
        return result.stdout.strip() if result.returncode == 0 else None

    head = git("rev-parse", "--short", "HEAD")
    if head is None:
        return f"{gds}, rendered by make picture on a tree that git does not name"
    changed = git("status", "--porcelain", "--", "layout", ":!layout/render_png.py")
    return f"{gds}, rendered by make picture at commit {head}{' with changed layout' if changed else ''}"


def label_text(string, position, size, halign, valign):
    import klayout.db as db

    # Font -1 takes the view's text-font, the sans stick font
    text = db.DText(string, db.DTrans(position), size, -1)
    text.halign, text.valign = halign, valign
    return text


def pin_labels(layout, top):
    import klayout.db as db

    labels = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            label = (text.string, (text.x, text.y))

            # The same label on a pin's drawing and label layers is drawn once
            if label not in labels:
                labels.append(label)
    if not labels:
        raise ValueError(f"top cell {top.name} has no labels")
    return labels


def render_macro(gds, png, pixels=PIXELS, note=None):
    """The whole macro with its metal and well layers and the top cell's labels drawn large outside it."""
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "2")
    view.set_config("text-lazy-rendering", "false")
    cellview = view.cellview(view.load_layout(gds, 0))
    layout = cellview.layout()
    top = cellview.cell
    outline = top.dbbox()
    box = (outline.left, outline.bottom, outline.right, outline.top)
    labels = pin_labels(layout, top)
    sides = {side: [label for label in labels if nearest_edge(label[1], box) == side]
             for side in ("top", "bottom", "left", "right")}

    # Margins in pixels, then the scale that fits the long side
    band = 3 * NAME_PIXELS
    longest = {side: max((text_width(name, NAME_PIXELS) for name, _ in found), default=0.0)
               for side, found in sides.items()}
    margin = {"top": band + NAME_PIXELS + GAP_PIXELS if sides["top"] else GAP_PIXELS,
              "bottom": (band + NAME_PIXELS + GAP_PIXELS if sides["bottom"] else 0) + NOTE_PIXELS + 2 * GAP_PIXELS,
              "left": band + longest["left"] + GAP_PIXELS if sides["left"] else GAP_PIXELS,
              "right": band + longest["right"] + GAP_PIXELS if sides["right"] else GAP_PIXELS}
    across = margin["left"] + margin["right"]
    up = margin["top"] + margin["bottom"]
    scale = max(outline.width() / (pixels - across), outline.height() / (pixels - up))
    width = round(outline.width() / scale + across)
    height = round(outline.height() / scale + up)

    names = top.shapes(layout.layer(db.LayerInfo(*NAME_LAYER)))
    notes = top.shapes(layout.layer(db.LayerInfo(*NOTE_LAYER)))
    size, leader, reach = NAME_PIXELS * scale, LEADER_PIXELS * scale, band * scale

    # Names spread along each edge, each with a leader to its label
    for side, found in sides.items():
        if not found:
            continue
        along = 0 if side in ("top", "bottom") else 1
        if along == 0:
            widths = [text_width(name, size) + SPACING_PIXELS * scale for name, _ in found]
            low = outline.left - (margin["left"] - GAP_PIXELS) * scale
            high = outline.right + (margin["right"] - GAP_PIXELS) * scale
        else:
            widths = [size + SPACING_PIXELS * scale for _ in found]
            low, high = outline.bottom, outline.top
        centres = spread([point[along] for _, point in found], widths, low, high)
        outward = 1 if side in ("top", "right") else -1
        edge = {"top": outline.top, "bottom": outline.bottom, "left": outline.left, "right": outline.right}[side]
        for (name, point), centre in zip(found, centres):
            away = [point[1 - along], edge + outward * reach / 3, edge + outward * 2 * reach / 3,
                    edge + outward * (reach - GAP_PIXELS * scale / 2)]
            sideways = [point[along], point[along], centre, centre]
            points = zip(sideways, away) if along == 0 else zip(away, sideways)
            names.insert(db.DPath([db.DPoint(x, y) for x, y in points], leader))

            halign, valign = {"top": (db.HAlign.HAlignCenter, db.VAlign.VAlignBottom),
                              "bottom": (db.HAlign.HAlignCenter, db.VAlign.VAlignTop),
                              "left": (db.HAlign.HAlignRight, db.VAlign.VAlignCenter),
                              "right": (db.HAlign.HAlignLeft, db.VAlign.VAlignCenter)}[side]
            anchor = edge + outward * reach
            position = db.DVector(centre, anchor) if along == 0 else db.DVector(anchor, centre)
            names.insert(label_text(name, position, size, halign, valign))

    # Outline and note
    names.insert(db.DPath([db.DPoint(outline.left, outline.bottom), db.DPoint(outline.left, outline.top),
                           db.DPoint(outline.right, outline.top), db.DPoint(outline.right, outline.bottom),
                           db.DPoint(outline.left, outline.bottom)], leader))
    if note:
        corner = db.DVector(outline.left - margin["left"] * scale + GAP_PIXELS * scale,
                            outline.bottom - margin["bottom"] * scale + GAP_PIXELS * scale)
        notes.insert(label_text(note, corner, NOTE_PIXELS * scale, db.HAlign.HAlignLeft, db.VAlign.VAlignBottom))

    # Only the kept layers, at every level of the hierarchy
    view.add_missing_layers()
    shown = set(MACRO_LAYERS) | {NAME_LAYER, NOTE_LAYER}
    colours = {NAME_LAYER: 0x1a1a8c, NOTE_LAYER: 0x404040}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in shown
        if key in colours:
            node.fill_color = node.frame_color = colours[key]
            node.dither_pattern = 0
        layers.next()
    view.max_hier()
    view.zoom_box(db.DBox(outline.left - margin["left"] * scale, outline.bottom - margin["bottom"] * scale,
                          outline.right + margin["right"] * scale, outline.top + margin["top"] * scale))
    view.save_image(png, width, height)
    return width, height


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="render_png.py")
    parser.add_argument("gds", metavar="LAYOUT.gds")
    parser.add_argument("png", metavar="PICTURE.png")
    parser.add_argument("--pins", action="store_true",
                        help="the whole macro, metal and well layers only, with the top cell's labels drawn large")
    parser.add_argument("--pixels", type=int, default=PIXELS, help="long side of the picture")
    parser.add_argument("--cell", help="the cell to draw in full, in place of the top cell")
    options = parser.parse_args(arguments)
    if not options.pins:
        try:
            render(options.gds, options.png, options.pixels, options.cell)
        except (OSError, RuntimeError, ValueError) as error:
            print(f"render_png.py: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        width, height = render_macro(options.gds, options.png, options.pixels, source_note(options.gds))
    except (OSError, RuntimeError, ValueError) as error:
        print(f"render_png.py: {error}", file=sys.stderr)
        return 1
    print(f"render_png.py: {options.png}, {width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
