"""Axis-aligned rectangles in integer nanometres, and a per-layer store that answers
'is this rectangle at least S away (euclidean, as the kit's space checks measure) from every
shape of another net?' -- the one question the router asks."""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass

NM = 1000          # nm per um


def nm(x_um: float) -> int:
    return int(round(x_um * NM))


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    @staticmethod
    def centred(x: int, y: int, w: int, h: int | None = None) -> "Rect":
        h = w if h is None else h
        return Rect(x - w // 2, y - h // 2, x - w // 2 + w, y - h // 2 + h)

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    def grow(self, d: int) -> "Rect":
        return Rect(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def union(self, o: "Rect") -> "Rect":
        return Rect(min(self.x0, o.x0), min(self.y0, o.y0), max(self.x1, o.x1), max(self.y1, o.y1))

    def overlaps(self, o: "Rect") -> bool:
        return self.x0 < o.x1 and o.x0 < self.x1 and self.y0 < o.y1 and o.y0 < self.y1

    def contains(self, o: "Rect") -> bool:
        return self.x0 <= o.x0 and self.y0 <= o.y0 and o.x1 <= self.x1 and o.y1 <= self.y1

    def dist2(self, o: "Rect") -> int:
        """Squared euclidean distance between the two rectangles (0 if they touch or overlap)."""
        dx = max(0, o.x0 - self.x1, self.x0 - o.x1)
        dy = max(0, o.y0 - self.y1, self.y0 - o.y1)
        return dx * dx + dy * dy


@dataclass(frozen=True)
class Shape:
    rect: Rect
    net: str | None        # None: belongs to no net (blocks everyone, e.g. Activ for poly)
    space: int = 0         # extra clearance this shape demands (wide metal), 0 = the query's


class Store:
    """Shapes of one layer with a bucket index."""
    B = 500

    def __init__(self):
        self.shapes: list[Shape] = []
        self._idx = defaultdict(list)

    def _keys(self, r: Rect, pad: int = 0):
        b = self.B
        for i in range((r.x0 - pad) // b, (r.x1 + pad) // b + 1):
            for j in range((r.y0 - pad) // b, (r.y1 + pad) // b + 1):
                yield i, j

    def add(self, rect: Rect, net: str | None, space: int = 0):
        s = Shape(rect, net, space)
        self.shapes.append(s)
        for k in self._keys(rect):
            self._idx[k].append(s)
        return s

    def near(self, rect: Rect, reach: int):
        seen = set()
        for k in self._keys(rect, reach):
            for s in self._idx.get(k, ()):
                if id(s) not in seen:
                    seen.add(id(s))
                    yield s

    def clash(self, rect: Rect, net: str | None, space: int, any_net: bool = False) -> bool:
        """True if a shape of another net (or of any net, for cut layers) is closer than its
        clearance. Same-net shapes never clash unless any_net."""
        reach = max(space, 300)
        for s in self.near(rect, reach):
            if not any_net and s.net is not None and s.net == net:
                continue
            need = max(space, s.space)
            if s.rect.dist2(rect) < need * need:
                if any_net and s.rect == rect:
                    continue           # the very same cut
                return True
        return False

    def of_net(self, net):
        return [s.rect for s in self.shapes if s.net == net]
