"""Rectangles, labels and cell instances in integer nanometres."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle on {self.layer}: {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None, layer=None):
        dy = dx if dy is None else dy
        return Rect(layer or self.layer, self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def on(self, layer):
        return Rect(layer, self.x0, self.y0, self.x1, self.y1)


def box(layer, cx, cy, width, height):
    """A rectangle centred on (cx, cy); an odd size puts the extra nm on the high side."""
    return Rect(layer, cx - width // 2, cy - height // 2, cx + width - width // 2, cy + height - height // 2)


@dataclass(frozen=True)
class Label:
    text: str
    rect: Rect
    port: int = 0          # 0 for a plain net label


@dataclass(frozen=True)
class Instance:
    cell: "Cell"
    x: int
    y: int
    mirror_x: bool = False  # flip about the child's vertical axis (x -> -x)
    mirror_y: bool = False  # flip about the child's horizontal axis (y -> -y)

    def transform(self, x, y):
        return (self.x + (-x if self.mirror_x else x), self.y + (-y if self.mirror_y else y))

    def bbox(self):
        x0, y0, x1, y1 = self.cell.bbox()
        ax, ay = self.transform(x0, y0)
        bx, by = self.transform(x1, y1)
        return (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

    def place(self, rect):
        """A child's rectangle in the parent's coordinates."""
        ax, ay = self.transform(rect.x0, rect.y0)
        bx, by = self.transform(rect.x1, rect.y1)
        return Rect(rect.layer, min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))


@dataclass
class Cell:
    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)       # connection points named for the level above
    info: dict = field(default_factory=dict)       # sizes and nets for the netlist template

    def add(self, *rects):
        for rect in rects:
            self.rects.append(rect)
        return rects[0] if len(rects) == 1 else rects

    def label(self, text, rect, port=False):
        index = 0
        if port:
            index = 1 + sum(1 for label in self.labels if label.port)
        self.labels.append(Label(text, rect, index))

    def pin(self, text, layer, x, y, size=200):
        """A port label on a small patch of metal centred on (x, y), which must lie on drawn metal."""
        patch = box(layer, x, y, size, size)
        self.add(patch)
        self.label(text, patch, port=True)

    def instance(self, cell, x=0, y=0, mirror_x=False, mirror_y=False):
        inst = Instance(cell, x, y, mirror_x, mirror_y)
        self.instances.append(inst)
        return inst

    def bbox(self):
        boxes = [(r.x0, r.y0, r.x1, r.y1) for r in self.rects]
        boxes += [inst.bbox() for inst in self.instances]
        if not boxes:
            return (0, 0, 0, 0)
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def subcells(self):
        """Every cell below this one, children before parents, each once."""
        order = {}
        for inst in self.instances:
            for cell in inst.cell.subcells() + [inst.cell]:
                seen = order.setdefault(cell.name, cell)
                if seen is not cell and (seen.rects != cell.rects or seen.labels != cell.labels
                                         or seen.instances != cell.instances):
                    raise ValueError(f"two different cells are both named {cell.name}")
        return list(order.values())

    def flat_rects(self):
        rects = list(self.rects)
        for inst in self.instances:
            rects += [inst.place(rect) for rect in inst.cell.flat_rects()]
        return rects

    def ports(self):
        return [label.text for label in sorted(self.labels, key=lambda label: label.port) if label.port]
