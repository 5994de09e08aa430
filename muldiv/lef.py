"""Size and pins of a macro, read from its LEF abstract."""

import re
from dataclasses import dataclass, field

# Half a database unit of 1 nm, the tolerance on a shape meeting the outline
TOLERANCE = 0.0005

EDGES = ("top", "bottom", "left", "right")

TOKEN = re.compile(r'"[^"]*"|#.*|;|[^\s;#]+')


class LefError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shapes: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    path: str
    size: tuple = None
    origin: tuple = (0.0, 0.0)
    pins: list = field(default_factory=list)

    def outline(self):
        # The placement point is the outline's lower left corner, which lies
        # at minus ORIGIN in the coordinates of the shapes
        width, height = self.size
        left, bottom = 0.0 - self.origin[0], 0.0 - self.origin[1]
        return left, bottom, left + width, bottom + height


class Tokens:
    def __init__(self, text, path):
        self.path = path
        self.items = []
        for number, line in enumerate(text.splitlines(), start=1):
            self.items += [(token, number) for token in TOKEN.findall(line) if not token.startswith("#")]
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.items[min(self.position, len(self.items) - 1)][1] if self.items else 0
        raise LefError(f"{self.path}:{line}: {message}")

    def peek(self):
        if self.position >= len(self.items):
            return None
        return self.items[self.position][0]

    def next(self, inside):
        if self.position >= len(self.items):
            self.fail(f"the file ends inside {inside}")
        token = self.items[self.position][0]
        self.position += 1
        return token

    def statement(self, inside):
        """The rest of a statement, up to and without its semicolon."""
        words = []
        while (token := self.next(inside)) != ";":
            words.append(token)
        return words

    def numbers(self, words, count, what):
        try:
            values = [float(word) for word in words]
        except ValueError:
            self.fail(f"{what} {' '.join(words)} is not {count} numbers")
        if len(values) != count:
            self.fail(f"{what} has {len(values)} numbers, expected {count}")
        return values


# Parser

def read_macros(path):
    """Every MACRO of a LEF file, as {name: Macro}."""
    with open(path) as file:
        tokens = Tokens(file.read(), path)

    macros = {}
    while (token := tokens.peek()) is not None:
        tokens.next("the library")
        if token == "MACRO":
            macro = read_macro_block(tokens)
            if macro.name in macros:
                tokens.fail(f"MACRO {macro.name} is defined twice")
            macros[macro.name] = macro
        elif token == "PROPERTYDEFINITIONS":
            # Its lines may start with the word MACRO
            skip_to_end(tokens, "PROPERTYDEFINITIONS")
    if not macros:
        raise LefError(f"{path}: no MACRO")
    return macros


def read_macro(path, name=None):
    macros = read_macros(path)
    if name is None:
        if len(macros) != 1:
            raise LefError(f"{path}: {len(macros)} macros ({', '.join(macros)}), name the one to read")
        return next(iter(macros.values()))
    if name not in macros:
        raise LefError(f"{path}: no MACRO {name}, only {', '.join(macros)}")
    return macros[name]


def skip_to_end(tokens, name):
    while True:
        if tokens.next(name) == "END" and tokens.peek() == name:
            tokens.next(name)
            return


def read_macro_block(tokens):
    name = tokens.next("a MACRO statement")
    macro = Macro(name, tokens.path)
    inside = f"MACRO {name}"
    while True:
        token = tokens.next(inside)
        if token == "END":
            if tokens.next(inside) != name:
                tokens.fail(f"END of {inside} does not name it")
            break
        if token == "SIZE":
            words = tokens.statement(inside)
            if len(words) != 3 or words[1] != "BY":
                tokens.fail(f"SIZE of {inside} is not written as W BY H")
            width, height = tokens.numbers(words[::2], 2, "SIZE")
            if width <= 0 or height <= 0:
                tokens.fail(f"SIZE of {inside} is not positive")
            macro.size = (width, height)
        elif token == "ORIGIN":
            macro.origin = tuple(tokens.numbers(tokens.statement(inside), 2, "ORIGIN"))
        elif token == "PIN":
            pin = read_pin(tokens, inside)
            if any(known.name == pin.name for known in macro.pins):
                tokens.fail(f"pin {pin.name} of {inside} is defined twice")
            macro.pins.append(pin)
        elif token in ("OBS", "DENSITY"):
            read_port(tokens, f"{token} of {inside}")
        else:
            tokens.statement(inside)

    if macro.size is None:
        raise LefError(f"{tokens.path}: {inside} has no SIZE")
    if not macro.pins:
        raise LefError(f"{tokens.path}: {inside} has no PIN")
    return macro


def read_pin(tokens, within):
    pin = Pin(tokens.next(f"a PIN of {within}"))
    inside = f"PIN {pin.name} of {within}"
    while True:
        token = tokens.next(inside)
        if token == "END":
            if tokens.next(inside) != pin.name:
                tokens.fail(f"END of {inside} does not name it")
            return pin
        if token == "PORT":
            pin.shapes += read_port(tokens, f"a PORT of {inside}")
        elif token == "DIRECTION":
            pin.direction = " ".join(tokens.statement(inside)).lower()
        elif token == "USE":
            pin.use = " ".join(tokens.statement(inside)).lower()
        else:
            tokens.statement(inside)


def read_port(tokens, inside):
    """The shapes of a PORT, OBS or DENSITY block, as [(layer, (x1, y1, x2, y2))]."""
    shapes, layer = [], None
    while True:
        token = tokens.next(inside)
        if token == "END":
            return shapes
        words = tokens.statement(inside)
        if token == "LAYER":
            if not words:
                tokens.fail(f"LAYER without a name in {inside}")
            layer = words[0]
        elif token in ("RECT", "POLYGON"):
            if words[:1] == ["MASK"]:
                words = words[2:]
            if layer is None:
                tokens.fail(f"{token} before any LAYER in {inside}")
            if token == "RECT":
                x1, y1, x2, y2 = tokens.numbers(words, 4, "RECT")
            else:
                # A polygon counts by its bounding box
                if len(words) < 6 or len(words) % 2:
                    tokens.fail(f"POLYGON in {inside} has {len(words)} coordinates")
                points = tokens.numbers(words, len(words), "POLYGON")
                x1, x2 = min(points[0::2]), max(points[0::2])
                y1, y2 = min(points[1::2]), max(points[1::2])
            shapes.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))


# Pins on the outline

def shape_edges(box, outline, tolerance=TOLERANCE):
    left, bottom, right, top = outline
    x1, y1, x2, y2 = box
    found = {"top": abs(y2 - top) <= tolerance, "bottom": abs(y1 - bottom) <= tolerance,
             "left": abs(x1 - left) <= tolerance, "right": abs(x2 - right) <= tolerance}
    return [edge for edge in EDGES if found[edge]]


def pin_table(macro):
    """Each pin's direction, and the layers and edges of its shapes that reach the outline."""
    outline = macro.outline()
    rows = []
    for pin in macro.pins:
        layers, edges = [], []
        for layer, box in pin.shapes:
            touched = shape_edges(box, outline)
            if touched and layer not in layers:
                layers.append(layer)
            edges += [edge for edge in touched if edge not in edges]
        if not edges:
            raise LefError(f"{macro.path}: pin {pin.name} of MACRO {macro.name} has no rectangle on the outline")
        if not pin.direction:
            raise LefError(f"{macro.path}: pin {pin.name} of MACRO {macro.name} has no DIRECTION")
        rows.append({"name": pin.name, "direction": pin.direction, "use": pin.use,
                     "layers": layers, "edges": [edge for edge in EDGES if edge in edges]})
    return rows
