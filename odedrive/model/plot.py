# ----------------------------------------------------------------------------
# plot.py   small PNG line plots without a plotting package
# ----------------------------------------------------------------------------
"""Log-log line plots rasterised with numpy and written as PNG with zlib.
Labels use a 5 pixel high font, 3 or 5 wide, drawn at twice its size."""

import struct
import zlib

import numpy as np

GLYPHS = {
    "0": "111101101101111", "1": "010110010010111", "2": "111001111100111", "3": "111001111001111",
    "4": "101101111001001", "5": "111100111001111", "6": "111100111101111", "7": "111001010010010",
    "8": "111101111101111", "9": "111101111001111", ".": "000000000000010", "k": "100101110101101",
    "H": "101101111101101", "z": "000111011100111", "%": "1100111010001000101110011", "m": "0000011110101011010110101",
    "W": "1000110001101011010101010", "T": "111010010010010", "D": "110101101101110", "N": "101111111111101",
    "+": "000010111010000", " ": "000000000000000", "-": "000000111000000", "f": "011100110100100",
    "r": "000110101100100", "e": "000111111100011", "q": "000111101111001", "u": "000101101101111",
    "n": "000110101101101", "c": "000111100100111", "y": "000101111001111", "t": "010111010010011",
    "a": "000011101101011", "l": "110010010010111", "o": "000111101101111", "w": "000101101111111",
    "i": "010000010010010", "s": "000011110001110", "d": "001011101101011", "h": "100110101101101",
    "g": "000111101111001", "(": "010100100100010", ")": "010001001001010", "V": "101101101101010",
    "p": "000111101111100", "v": "000101101101010", "b": "100110101101110", "A": "010101111101101",
}
SCALE = 2
COLOURS = ((31, 119, 180), (255, 127, 14), (44, 160, 44), (214, 39, 40), (148, 103, 189), (140, 86, 75))


def text(image, x, y, words, colour=(0, 0, 0)):
    """Draw words with their top left at (x, y)."""
    offset = 0
    for char in words:
        bits = GLYPHS.get(char, GLYPHS[" "])
        columns = len(bits) // 5
        for row in range(5):
            for column in range(columns):
                if bits[row * columns + column] == "1":
                    left = x + (offset + column) * SCALE
                    top = y + row * SCALE
                    image[top:top + SCALE, left:left + SCALE] = colour
        offset += columns + 1


def line(image, x0, y0, x1, y1, colour, width=2):
    count = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
    for x, y in zip(np.linspace(x0, x1, count), np.linspace(y0, y1, count)):
        top, left = int(round(y)) - width // 2, int(round(x)) - width // 2
        image[max(top, 0):top + width, max(left, 0):left + width] = colour


def png(image):
    """PNG bytes of an RGB image array."""
    height, width, _ = image.shape
    raw = b"".join(b"\x00" + image[row].astype(np.uint8).tobytes() for row in range(height))

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
    return b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b"")


def loglog(series, x_ticks, y_ticks, title, size=(640, 400), margin=(70, 30, 20, 40)):
    """PNG of named (x, y) series on log axes; points that are not finite are left out."""
    width, height = size
    left, top, right, bottom = margin
    image = np.full((height, width, 3), 255, dtype=np.uint8)
    x_span = np.log10([x_ticks[0][0], x_ticks[-1][0]])
    y_span = np.log10([y_ticks[0][0], y_ticks[-1][0]])

    def place(x, y):
        u = (np.log10(x) - x_span[0]) / (x_span[1] - x_span[0])
        v = (np.log10(y) - y_span[0]) / (y_span[1] - y_span[0])
        return left + u * (width - left - right), height - bottom - v * (height - top - bottom)

    # grid and ticks
    for value, label in x_ticks:
        x, _ = place(value, y_ticks[0][0])
        line(image, x, top, x, height - bottom, (220, 220, 220), 1)
        text(image, int(x) - len(label) * 4, height - bottom + 6, label)
    for value, label in y_ticks:
        _, y = place(x_ticks[0][0], value)
        line(image, left, y, width - right, y, (220, 220, 220), 1)
        text(image, left - 6 - len(label) * 8, int(y) - 5, label)
    line(image, left, top, left, height - bottom, (0, 0, 0), 1)
    line(image, left, height - bottom, width - right, height - bottom, (0, 0, 0), 1)
    text(image, left, 8, title)

    # series and legend
    for index, (name, xs, ys) in enumerate(series):
        colour = COLOURS[index % len(COLOURS)]
        points = [place(x, y) for x, y in zip(xs, ys) if np.isfinite(y) and y > 0]
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            line(image, x0, y0, x1, y1, colour)
        text(image, width - right - 120, top + 6 + index * 14, name, colour)
    return png(image)
