# ------------------------------------------------------------------
# layout.py  --  placed instance centres from a Magic cell
# ------------------------------------------------------------------
import os
import re

# Magic's unit for each technology, in um, before the file's magscale
LAMBDA_UM = {"sky130A": 0.01, "sky130B": 0.01}


class LayoutError(Exception):
    pass


def integers(words, count, what, number):
    if len(words) != count:
        raise LayoutError(f"line {number}: {what} needs {count} numbers, has {len(words)}")
    try:
        return [int(word) for word in words]
    except ValueError:
        raise LayoutError(f"line {number}: {what} is not all integers: {' '.join(words)}") from None


# ------------------------------------------------------------------
# reader
# ------------------------------------------------------------------
def instance_centres(path):
    """Centre in um of each instance placed in the Magic cell at path:
    the instance's transform applied to the centre of its box, both in
    the cell's own units, scaled by its technology and magscale."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].strip() != "magic":
        raise LayoutError(f"{path}: not a Magic cell (first line is not 'magic')")

    tech, scale, ended = None, (1, 1), False
    centres, current = {}, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        if key == "tech":
            tech = words[1] if len(words) == 2 else None
        elif key == "magscale":
            scale = integers(words[1:], 2, "magscale", number)
            if min(scale) <= 0:
                raise LayoutError(f"line {number}: magscale must be positive")
        elif key == "use":
            if len(words) != 3:
                raise LayoutError(f"line {number}: use needs a cell and an instance name")
            close(current, centres)
            if words[2] in centres:
                raise LayoutError(f"line {number}: instance {words[2]} placed twice")
            current = {"name": words[2], "line": number}
        elif key in ("transform", "box", "array"):
            if current is None:
                raise LayoutError(f"line {number}: {key} outside a use block")
            if key == "array":
                raise LayoutError(f"line {number}: instance {current['name']} is an array")
            count = 6 if key == "transform" else 4
            current[key] = integers(words[1:], count, key, number)
        elif re.match(r"^<<\s*\w+\s*>>$", line.strip()):
            close(current, centres)
            current = None
            ended = line.strip() == "<< end >>"

    if tech is None:
        raise LayoutError(f"{path}: no tech line")
    if tech not in LAMBDA_UM:
        raise LayoutError(f"{path}: unknown technology {tech}")
    if not ended:
        raise LayoutError(f"{path}: no '<< end >>' line, the file is cut short")

    unit = LAMBDA_UM[tech] * scale[0] / scale[1]
    return {name: (x * unit, y * unit) for name, (x, y) in centres.items()}


def close(instance, centres):
    """Centre of a finished use block, in the cell's units."""
    if instance is None:
        return
    for part in ("transform", "box"):
        if part not in instance:
            raise LayoutError(f"line {instance['line']}: instance {instance['name']} has no {part}")
    a, b, c, d, e, f = instance["transform"]
    x1, y1, x2, y2 = instance["box"]
    if x2 < x1 or y2 < y1:
        raise LayoutError(f"line {instance['line']}: instance {instance['name']} has an inverted box")
    x, y = (x1 + x2) / 2.0, (y1 + y2) / 2.0
    centres[instance["name"]] = (a * x + b * y + c, d * x + e * y + f)


# ------------------------------------------------------------------
# matched groups
# ------------------------------------------------------------------
def centroid(centres, names):
    if not names:
        raise LayoutError("centroid of no instances")
    missing = [name for name in names if name not in centres]
    if missing:
        raise LayoutError(f"not placed: {' '.join(missing)}")
    xs = [centres[name][0] for name in names]
    ys = [centres[name][1] for name in names]
    return sum(xs) / len(xs), sum(ys) / len(ys)


def fingers(centres, device):
    """Instances named after the schematic device with one finger
    letter (xmn1 gives xmn1a, xmn1b)."""
    pattern = re.compile(re.escape(device) + r"[a-z]$")
    return sorted(name for name in centres if pattern.match(name))
