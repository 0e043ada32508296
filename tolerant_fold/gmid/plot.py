"""A small SVG writer for line plots: panels side by side, linear or log axes, a legend and caption lines.

Plain Python, no plotting package: the figures of doc/gmid.md are text files that diff and review as such.
"""

import math
import textwrap
from dataclasses import dataclass, field
from html import escape

COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#17becf", "#8c564b", "#7f7f7f")
SUPERSCRIPT = str.maketrans("-0123456789", "⁻⁰¹²³⁴⁵⁶⁷⁸⁹")


@dataclass
class Panel:
    title: str
    x_label: str
    y_label: str
    x_log: bool = False
    y_log: bool = False
    x_range: tuple = None       # (low, high); None: from the data
    y_range: tuple = None
    series: list = field(default_factory=list)   # [(label, xs, ys)]

    def add(self, label, xs, ys):
        self.series.append((label, list(xs), list(ys)))


def nice_step(span, count=5):
    raw = span / max(count, 1)
    power = 10 ** math.floor(math.log10(raw))
    return next(m * power for m in (1, 2, 2.5, 5, 10) if m * power >= raw)


def ticks(low, high, log):
    """Tick values inside [low, high]: decades on a log axis, a 1-2-5 step on a linear one."""
    if log:
        return [10.0 ** k for k in range(math.ceil(math.log10(low) - 1e-9), math.floor(math.log10(high) + 1e-9) + 1)]
    step = nice_step(high - low)
    first = math.ceil(low / step - 1e-9) * step
    return [round(first + k * step, 10) for k in range(int((high - first) / step + 1e-9) + 1)]


def tick_label(value, log):
    if log:
        return "10" + str(round(math.log10(value))).translate(SUPERSCRIPT)
    return f"{value:g}"


def data_range(values, log):
    values = [v for v in values if math.isfinite(v) and (v > 0 or not log)]
    if not values:
        return (1.0, 10.0) if log else (0.0, 1.0)
    low, high = min(values), max(values)
    if log:
        return 10 ** math.floor(math.log10(low)), 10 ** math.ceil(math.log10(high))
    step = nice_step(high - low if high > low else abs(high) or 1.0)
    return math.floor(low / step) * step, math.ceil(high / step) * step


def panel_svg(panel, left, top, width, height):
    """One panel's axes, ticks, curves (clipped to the box) and legend, as SVG elements."""
    x_low, x_high = panel.x_range or data_range([x for _, xs, _ in panel.series for x in xs], panel.x_log)
    y_low, y_high = panel.y_range or data_range([y for _, _, ys in panel.series for y in ys], panel.y_log)

    def scale(value, low, high, log):
        if log:
            return (math.log10(value) - math.log10(low)) / (math.log10(high) - math.log10(low))
        return (value - low) / (high - low)

    def to_px(x, y):
        return (left + width * scale(x, x_low, x_high, panel.x_log),
                top + height * (1 - scale(y, y_low, y_high, panel.y_log)))

    out = [f'<rect x="{left}" y="{top}" width="{width}" height="{height}" fill="none" stroke="#000"/>',
           f'<text x="{left + width / 2}" y="{top - 8}" text-anchor="middle" font-weight="bold">{escape(panel.title)}</text>',
           f'<text x="{left + width / 2}" y="{top + height + 34}" text-anchor="middle">{escape(panel.x_label)}</text>',
           f'<text transform="translate({left - 44},{top + height / 2}) rotate(-90)" text-anchor="middle">'
           f'{escape(panel.y_label)}</text>']
    for value in ticks(x_low, x_high, panel.x_log):
        x, _ = to_px(value, y_low if not panel.y_log else y_low)
        out.append(f'<line x1="{x:.1f}" y1="{top}" x2="{x:.1f}" y2="{top + height}" stroke="#ddd"/>')
        out.append(f'<text x="{x:.1f}" y="{top + height + 15}" text-anchor="middle">{tick_label(value, panel.x_log)}</text>')
    for value in ticks(y_low, y_high, panel.y_log):
        _, y = to_px(x_low, value)
        out.append(f'<line x1="{left}" y1="{y:.1f}" x2="{left + width}" y2="{y:.1f}" stroke="#ddd"/>')
        out.append(f'<text x="{left - 5}" y="{y + 4:.1f}" text-anchor="end">{tick_label(value, panel.y_log)}</text>')
    clip = f"clip{left}_{top}"
    out.append(f'<clipPath id="{clip}"><rect x="{left}" y="{top}" width="{width}" height="{height}"/></clipPath>')
    for k, (label, xs, ys) in enumerate(panel.series):
        points = [to_px(x, y) for x, y in zip(xs, ys) if math.isfinite(x) and math.isfinite(y)
                  and (x > 0 or not panel.x_log) and (y > 0 or not panel.y_log)]
        if points:
            path = " ".join(f"{x:.1f},{y:.1f}" for x, y in points)
            out.append(f'<polyline points="{path}" fill="none" stroke="{COLOURS[k % len(COLOURS)]}" '
                       f'stroke-width="1.5" clip-path="url(#{clip})"/>')
        ly = top + 14 + 14 * k
        out.append(f'<line x1="{left + width - 78}" y1="{ly - 4}" x2="{left + width - 60}" y2="{ly - 4}" '
                   f'stroke="{COLOURS[k % len(COLOURS)]}" stroke-width="2"/>')
        out.append(f'<text x="{left + width - 56}" y="{ly}">{escape(label)}</text>')
    return out


def figure(panels, title, caption_lines, panel_w=260, panel_h=220):
    """The whole SVG text: a title, the panels in a row, and the caption lines (which name the run)."""
    margin_left, gap, top = 62, 78, 48
    width = margin_left + len(panels) * panel_w + (len(panels) - 1) * gap + 20
    caption_lines = [part for line in caption_lines for part in textwrap.wrap(line, width // 7)]
    height = top + panel_h + 56 + 15 * len(caption_lines)
    body = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
            f'viewBox="0 0 {width} {height}" font-family="DejaVu Sans, Arial, sans-serif" font-size="11">',
            f'<rect width="{width}" height="{height}" fill="#fff"/>',
            f'<text x="{margin_left}" y="18" font-size="13" font-weight="bold">{escape(title)}</text>']
    for k, panel in enumerate(panels):
        body += panel_svg(panel, margin_left + k * (panel_w + gap), top, panel_w, panel_h)
    for k, line in enumerate(caption_lines):
        body.append(f'<text x="10" y="{top + panel_h + 58 + 15 * k}" fill="#444">{escape(line)}</text>')
    body.append("</svg>")
    return "\n".join(body) + "\n"
