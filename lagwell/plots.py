"""Small line plots written as PNG, for the datasheet.

matplotlib is not installed on the project's machines, so we draw with numpy on a supersampled
canvas and take the lettering from gdstk's polygon font.
"""

import math
import struct
import zlib

import gdstk
import numpy as np

SUPERSAMPLE = 3
FONT_SIZE = 16

BLACK = (0, 0, 0)
GREY = (140, 140, 140)
DARK = (70, 70, 70)
LIGHT = (225, 225, 225)
RED = (200, 30, 30)
CORNER_COLORS = {"tt_27C_3v0": (31, 90, 180), "ss_0C_2v5": (220, 120, 0), "ff_70C_3v6": (30, 150, 60)}
SERIES_COLORS = [(31, 90, 180), (220, 120, 0), (30, 150, 60), (150, 60, 160)]


class Canvas:
    """White RGB canvas; coordinates are output pixels, y pointing down."""

    def __init__(self, width, height):
        self.width = width
        self.height = height
        self.pixels = np.full((height * SUPERSAMPLE, width * SUPERSAMPLE, 3), 255, dtype=np.uint8)

    def _window(self, left, top, right, bottom, clip):
        if clip is not None:
            left, top = max(left, clip[0]), max(top, clip[1])
            right, bottom = min(right, clip[2]), min(bottom, clip[3])
        s = SUPERSAMPLE
        c0 = max(int(math.floor(left * s)), 0)
        r0 = max(int(math.floor(top * s)), 0)
        c1 = min(int(math.ceil(right * s)), self.width * s)
        r1 = min(int(math.ceil(bottom * s)), self.height * s)
        if c1 <= c0 or r1 <= r0:
            return None
        rows, cols = np.mgrid[r0:r1, c0:c1]
        return r0, r1, c0, c1, (cols + 0.5) / s, (rows + 0.5) / s

    def _paint(self, window, mask, color):
        r0, r1, c0, c1, _, _ = window
        self.pixels[r0:r1, c0:c1][mask] = color

    def segment(self, x0, y0, x1, y1, color, width=1.5, clip=None):
        half = width / 2
        window = self._window(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half,
                              max(y0, y1) + half, clip)
        if window is None:
            return
        _, _, _, _, x, y = window
        dx, dy = x1 - x0, y1 - y0
        length2 = dx * dx + dy * dy
        if length2 == 0:
            t = np.zeros_like(x)
        else:
            t = np.clip(((x - x0) * dx + (y - y0) * dy) / length2, 0.0, 1.0)
        distance2 = (x - x0 - t * dx) ** 2 + (y - y0 - t * dy) ** 2
        self._paint(window, distance2 <= half * half, color)

    def polyline(self, xs, ys, color, width=1.5, dash=None, clip=None):
        points = [(float(x), float(y)) for x, y in zip(xs, ys) if math.isfinite(x) and math.isfinite(y)]
        if dash is not None:
            points = _dashes(points, dash)
        else:
            points = [points]
        for piece in points:
            for (xa, ya), (xb, yb) in zip(piece, piece[1:]):
                self.segment(xa, ya, xb, yb, color, width, clip)

    def polygon(self, points, color, clip=None):
        """Even-odd fill of one polygon."""
        points = np.asarray(points, dtype=float)
        window = self._window(points[:, 0].min(), points[:, 1].min(), points[:, 0].max(),
                              points[:, 1].max(), clip)
        if window is None:
            return
        _, _, _, _, x, y = window
        inside = np.zeros(x.shape, dtype=bool)
        for (xa, ya), (xb, yb) in zip(points, np.roll(points, -1, axis=0)):
            if ya == yb:
                continue
            crosses = (ya <= y) != (yb <= y)
            at = xa + (y - ya) * (xb - xa) / (yb - ya)
            inside ^= crosses & (x < at)
        self._paint(window, inside, color)

    def rectangle(self, left, top, right, bottom, color, fill=False, width=1.0):
        if fill:
            self.polygon([(left, top), (right, top), (right, bottom), (left, bottom)], color)
            return
        corners = [(left, top), (right, top), (right, bottom), (left, bottom), (left, top)]
        self.polyline([c[0] for c in corners], [c[1] for c in corners], color, width)

    def marker(self, x, y, shape, color, size=7.0, clip=None):
        r = size / 2
        if shape == "circle":
            window = self._window(x - r, y - r, x + r, y + r, clip)
            if window is not None:
                _, _, _, _, px, py = window
                self._paint(window, (px - x) ** 2 + (py - y) ** 2 <= r * r, color)
        elif shape == "square":
            self.polygon([(x - r, y - r), (x + r, y - r), (x + r, y + r), (x - r, y + r)], color, clip)
        elif shape == "triangle":
            self.polygon([(x, y - r), (x + r, y + r), (x - r, y + r)], color, clip)
        elif shape == "diamond":
            self.polygon([(x, y - r), (x + r, y), (x, y + r), (x - r, y)], color, clip)
        else:
            raise ValueError(f"no marker shape {shape}")

    def text(self, string, x, y, color=BLACK, align="left", vertical=False, size=FONT_SIZE):
        """Text whose capitals are centred on y (on x when vertical, reading upwards)."""
        unit = size / 16
        span = text_width(string, size)
        start = {"left": 0.0, "center": -span / 2, "right": -span}[align]
        for polygon in gdstk.text(string, size, (0, 0)):
            fx = polygon.points[:, 0] - unit + start
            fy = polygon.points[:, 1] - 8.5 * unit
            if vertical:
                self.polygon(np.column_stack([x - fy, y - fx]), color)
            else:
                self.polygon(np.column_stack([x + fx, y - fy]), color)

    def png(self):
        s = SUPERSAMPLE
        image = self.pixels.reshape(self.height, s, self.width, s, 3).astype(float).mean(axis=(1, 3))
        image = np.round(image).astype(np.uint8)
        rows = b"".join(b"\x00" + image[row].tobytes() for row in range(self.height))
        header = struct.pack(">IIBBBBB", self.width, self.height, 8, 2, 0, 0, 0)
        return (b"\x89PNG\r\n\x1a\n" + _chunk(b"IHDR", header) + _chunk(b"IDAT", zlib.compress(rows, 9))
                + _chunk(b"IEND", b""))

    def save(self, path):
        with open(path, "wb") as handle:
            handle.write(self.png())


def text_width(string, size=FONT_SIZE):
    return (9 * len(string) - 3) * size / 16


def _chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)


def _dashes(points, pattern):
    """Split a polyline into dashes of pattern = (on, off) pixels."""
    on, off = pattern
    pieces = []
    current = [points[0]] if points else []
    drawing, left = True, on
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        length = math.hypot(xb - xa, yb - ya)
        position = 0.0
        while length - position > left:
            position += left
            t = position / length
            point = (xa + t * (xb - xa), ya + t * (yb - ya))
            if drawing:
                current.append(point)
                pieces.append(current)
            else:
                current = [point]
            drawing = not drawing
            left = off if not drawing else on
        left -= length - position
        if drawing:
            current.append((xb, yb))
    if drawing and len(current) > 1:
        pieces.append(current)
    return pieces


def nice_ticks(low, high, count=5):
    span = high - low
    raw = span / count
    power = 10 ** math.floor(math.log10(raw))
    step = next(m * power for m in (1, 2, 2.5, 5, 10) if m * power >= raw)
    first = math.ceil(low / step - 1e-9) * step
    ticks = []
    value = first
    while value <= high + 1e-9 * span:
        ticks.append(round(value, 12))
        value += step
    return ticks


def decade_ticks(low, high):
    return [10.0**k for k in range(math.ceil(math.log10(low) - 1e-9), math.floor(math.log10(high) + 1e-9) + 1)]


def tick_label(value):
    if abs(value) >= 1000 and value % 1000 == 0:
        return f"{value / 1000:g}k"
    return f"{value:g}"


class Axes:
    """One plot area on a canvas, with linear or logarithmic scales."""

    def __init__(self, canvas, box, x_range, y_range, x_log=False, y_log=False):
        self.canvas = canvas
        self.box = box
        self.x_range = x_range
        self.y_range = y_range
        self.x_log = x_log
        self.y_log = y_log

    def _fraction(self, value, limits, log):
        low, high = limits
        value = np.asarray(value, dtype=float)
        if log:
            with np.errstate(divide="ignore", invalid="ignore"):
                return (np.log10(value) - math.log10(low)) / (math.log10(high) - math.log10(low))
        return (value - low) / (high - low)

    def x_pixel(self, x):
        left, _, right, _ = self.box
        return left + self._fraction(x, self.x_range, self.x_log) * (right - left)

    def y_pixel(self, y):
        _, top, _, bottom = self.box
        return bottom - self._fraction(y, self.y_range, self.y_log) * (bottom - top)

    def frame(self, x_label, y_label, title=None, source=None, x_ticks=None, y_ticks=None):
        canvas = self.canvas
        left, top, right, bottom = self.box
        if x_ticks is None:
            x_ticks = decade_ticks(*self.x_range) if self.x_log else nice_ticks(*self.x_range)
        if y_ticks is None:
            y_ticks = decade_ticks(*self.y_range) if self.y_log else nice_ticks(*self.y_range)
        for tick in x_ticks:
            x = float(self.x_pixel(tick))
            canvas.segment(x, top, x, bottom, LIGHT, 1.0)
            canvas.segment(x, bottom, x, bottom + 5, BLACK, 1.0)
            canvas.text(tick_label(tick), x, bottom + 16, align="center")
        for tick in y_ticks:
            y = float(self.y_pixel(tick))
            canvas.segment(left, y, right, y, LIGHT, 1.0)
            canvas.segment(left - 5, y, left, y, BLACK, 1.0)
            canvas.text(tick_label(tick), left - 9, y, align="right")
        canvas.rectangle(left, top, right, bottom, BLACK, width=1.2)
        canvas.text(x_label, (left + right) / 2, bottom + 38, align="center")
        widest = max(text_width(tick_label(tick)) for tick in y_ticks)
        canvas.text(y_label, left - widest - 24, (top + bottom) / 2, align="center", vertical=True)
        if title:
            canvas.text(title, left, top - (36 if source else 14))
        if source:
            canvas.text(source, left, top - 14, color=DARK)

    def line(self, x, y, color, width=1.6, dash=None):
        self.canvas.polyline(self.x_pixel(x), self.y_pixel(y), color, width, dash, clip=self.box)

    def points(self, x, y, color, shape="circle", size=7.0):
        for px, py in zip(np.atleast_1d(self.x_pixel(x)), np.atleast_1d(self.y_pixel(y))):
            self.canvas.marker(float(px), float(py), shape, color, size, clip=self.box)

    def level(self, y, color=RED, dash=(8, 5), width=1.4):
        self.line(self.x_range, [y, y], color, width, dash)

    def legend(self, entries, corner="upper right"):
        """entries: (label, color, style) with style 'line', 'dash' or a marker shape. corner is
        'upper right', 'lower left' and so on inside the box, or 'outside' to the right of it."""
        canvas = self.canvas
        left, top, right, bottom = self.box
        width = max(text_width(label) for label, _, _ in entries) + 44
        height = 20 * len(entries) + 8
        if corner == "outside":
            x0, y0 = right + 16, top
        else:
            x0 = right - width - 8 if "right" in corner else left + 8
            y0 = top + 8 if "upper" in corner else bottom - height - 8
        canvas.rectangle(x0, y0, x0 + width, y0 + height, (255, 255, 255), fill=True)
        canvas.rectangle(x0, y0, x0 + width, y0 + height, GREY, width=1.0)
        for index, (label, color, style) in enumerate(entries):
            y = y0 + 14 + 20 * index
            if style == "line":
                canvas.segment(x0 + 8, y, x0 + 32, y, color, 1.8)
            elif style == "dash":
                canvas.polyline([x0 + 8, x0 + 32], [y, y], color, 1.6, dash=(6, 4))
            else:
                canvas.marker(x0 + 20, y, style, color, 7.0)
            canvas.text(label, x0 + 40, y)
