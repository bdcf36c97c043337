# ------------------------------------------------------------------
# well.py    Pair n-well junction added to the extracted core
# ------------------------------------------------------------------

import re
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
GM_LAYOUT = ROOT / "build" / "layout" / "gm.mag"
CELL      = "core"
NET       = "tail"
DEVICE    = "Xwell_pair"
SUFFIX    = "_well"

# Magic's IHP set-up draws in 5 nm units (magscale 1 2 on a 10 nm lambda)
MAG_UNIT_UM = 0.005


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------
# Drawn well
# ------------------------------------------------------------------

def well_size(layout=GM_LAYOUT):
    """Width and length (um) of the pair's n-well, the one nwell rectangle drawn in the pair's own cell."""
    layout = Path(layout)
    if not layout.is_file():
        raise NetlistError(f"{layout} is missing; run make layout")
    lines = layout.read_text().splitlines()
    if "magscale 1 2" not in lines:
        raise NetlistError(f"{layout}: no 'magscale 1 2' line, so its units are unknown")

    rects, inside = [], False
    for line in lines:
        if line.startswith("<< "):
            inside = line.strip() == "<< nwell >>"
            continue
        if inside:
            found = re.fullmatch(r"rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)", line.strip())
            if not found:
                raise NetlistError(f"{layout}: unparsed nwell line: {line.strip()}")
            rects.append([int(value) for value in found.groups()])
    if len(rects) != 1:
        raise NetlistError(f"{layout}: {len(rects)} nwell rectangles, where the pair draws one")

    left, bottom, right, top = rects[0]
    if right <= left or top <= bottom:
        raise NetlistError(f"{layout}: the nwell rectangle is empty")
    return (right - left) * MAG_UNIT_UM, (top - bottom) * MAG_UNIT_UM


# ------------------------------------------------------------------
# Rewrite
# ------------------------------------------------------------------

def rewrite_text(text, width, length, source="netlist"):
    """Text with the kit's n-well to substrate diode on the core's tail net, before the core's .ends."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] == [".subckt", CELL]]
    if len(starts) != 1:
        raise NetlistError(f"{source}: {len(starts)} definitions of subcircuit {CELL}")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].split()[:1] == [".ends"]]
    if not ends:
        raise NetlistError(f"{source}: subcircuit {CELL} has no .ends")
    end = ends[0]

    body = lines[start + 1:end]
    if any(line.split()[:1] == [DEVICE] for line in body):
        raise NetlistError(f"{source}: {CELL} already holds {DEVICE}")
    if not any(NET in line.split()[1:5] for line in body if line.startswith("X")):
        raise NetlistError(f"{source}: no device of {CELL} connects to net {NET}")
    ground = lines[start].split()[2:4]
    if "VSS" not in ground:
        raise NetlistError(f"{source}: {CELL} has no VSS port")

    # ddnwpsub takes the well's own size: area w*l and perimeter 2(w+l)
    device = f"{DEVICE} {NET} VSS ddnwpsub w={width:.4g}u l={length:.4g}u"
    return "\n".join(lines[:end] + [device] + lines[end:])


def rewrite(netlist, folder, layout=GM_LAYOUT):
    """Copy of netlist in folder with the pair's n-well junction on the core's tail: (its path, well area in um2)."""
    source, folder = Path(netlist), Path(folder)
    if not source.is_file():
        raise NetlistError(f"netlist {source} is missing")
    if not folder.is_dir():
        raise NetlistError(f"folder {folder} is missing")
    width, length = well_size(layout)
    text = rewrite_text(source.read_text(), width, length, source)
    target = folder / f"{source.stem}{SUFFIX}{source.suffix}"
    if target.resolve() == source.resolve():
        raise NetlistError(f"{source} would be overwritten")
    target.write_text(text)
    return target, width * length
