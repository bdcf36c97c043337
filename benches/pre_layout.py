# ------------------------------------------------------------------
# pre_layout.py    Extracted MOS devices at pre_layout=1
# ------------------------------------------------------------------

import re
from pathlib import Path

MOS         = re.compile(r"(?i)^sg13_(?:lv|hv)_[np]mos$")
SETTING     = re.compile(r"(?i)\bpre_layout\s*=\s*(\S+)")
INCLUDE     = re.compile(r"(?i)^(\s*\.inc(?:lude)?\s+)(\"[^\"]*\"|'[^']*'|\S+)(.*)$")
MAGIC_TITLE = re.compile(r"(?i)^\*\s*(\S+), extracted by Magic\s*$")
SUFFIX      = "_pre_layout"


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------
# Statements
# ------------------------------------------------------------------

def statements(lines, source):
    """Each statement as the indices of its lines, with its continuation lines ('+') after the first."""
    found = []
    for index, line in enumerate(lines):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise NetlistError(f"{source}:{index + 1}: continues no statement")
            found[-1].append(index)
        else:
            found.append([index])
    return found


def words(lines, statement):
    text = " ".join(lines[index].strip().lstrip("+") for index in statement)
    return re.sub(r"\s*=\s*", "=", text).split()


def is_mos(tokens):
    return not tokens[0].startswith(".") and any(MOS.match(token) for token in tokens[1:] if "=" not in token)


# ------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------

def groups(lines, found, source):
    """The innermost subcircuit (or the top level, None) of each statement, and whether Magic's title heads each subcircuit."""
    starts = {statement[0]: statement for statement in found}
    owner, stack, titled, count, title = {}, [None], {}, 0, None
    for index, line in enumerate(lines):
        # The title is kept until the next .subckt, because signoff may put
        # .global cards between the two.
        heading = MAGIC_TITLE.match(line.strip())
        if heading:
            title = heading.group(1).lower()
        if index not in starts:
            continue
        tokens = words(lines, starts[index])
        keyword = tokens[0].lower()

        if keyword == ".subckt":
            count += 1
            stack.append(count)
            titled[count] = len(tokens) > 1 and tokens[1].lower() == title
            title = None
        owner[index] = stack[-1]
        if keyword == ".ends":
            if len(stack) == 1:
                raise NetlistError(f"{source}:{index + 1}: .ends without .subckt")
            stack.pop()
    if len(stack) > 1:
        raise NetlistError(f"{source}: a .subckt has no .ends")
    return owner, titled


def settings(lines, statement):
    return [(index, match) for index in statement for match in SETTING.finditer(lines[index])]


# ------------------------------------------------------------------
# Rewrite
# ------------------------------------------------------------------

def rewrite_text(text, source, folder, seen, taken):
    """(new text, devices changed) of one file, with its included files rewritten into folder."""
    lines = text.split("\n")
    found = statements(lines, source)
    owner, titles = groups(lines, found, source)
    devices = [statement for statement in found if is_mos(words(lines, statement))]

    # A subcircuit is extracted when signoff's Magic title stands above it, or
    # when any of its MOS devices carries pre_layout, which no schematic
    # netlist of the project writes. Every MOS device of an extracted
    # subcircuit must carry it. A subcircuit extracted by the project itself
    # carries none, so the model's own pre_layout=1 applies there.
    extracted = {group for group, titled in titles.items() if titled}
    extracted |= {owner[statement[0]] for statement in devices if settings(lines, statement)}

    changed = 0
    for statement in devices:
        if owner[statement[0]] not in extracted:
            continue
        name = words(lines, statement)[0]
        present = settings(lines, statement)
        if not present:
            raise NetlistError(f"{source}:{statement[0] + 1}: extracted MOS {name} has no pre_layout setting")
        if len(present) > 1:
            raise NetlistError(f"{source}:{statement[0] + 1}: MOS {name} sets pre_layout {len(present)} times")
        index, match = present[0]
        value = match.group(1)
        try:
            number = float(value)
        except ValueError:
            raise NetlistError(f"{source}:{index + 1}: MOS {name} has pre_layout={value}") from None
        if number == 1:
            continue
        if number != 0:
            raise NetlistError(f"{source}:{index + 1}: MOS {name} has pre_layout={value}")
        line = lines[index]
        lines[index] = line[:match.start(1)] + "1" + line[match.end(1):]
        changed += 1

    for statement in found:
        index = statement[0]
        include = INCLUDE.match(lines[index])
        if include:
            lines[index], count = rewrite_include(include, source, folder, seen, taken)
            changed += count
    return "\n".join(lines), changed


def rewrite_include(include, source, folder, seen, taken):
    """The .include line and the devices changed in the file that it names."""
    start, quoted, rest = include.groups()
    quote = quoted[0] if quoted[0] in "\"'" else ""
    named = Path(quoted.strip("\"'"))
    path = named if named.is_absolute() else source.parent / named
    if not path.is_file():
        raise NetlistError(f"{source}: included file {named} is missing")
    path = path.resolve()
    if path in seen:
        raise NetlistError(f"{source}: {named} includes itself")

    taken.add(path)
    text, count = rewrite_text(path.read_text(), path, folder, seen | {path}, taken)
    if count:
        target = copy(text, path, folder, taken)
        return f"{start}{quote}{target}{quote}{rest}", count

    # An unchanged file is still included from its own place, so a relative
    # path is made absolute when the copy is written to another folder.
    if not named.is_absolute() and source.parent.resolve() != folder.resolve():
        return f"{start}{quote}{path}{quote}{rest}", 0
    return f"{start}{quoted}{rest}", 0


def copy(text, source, folder, taken):
    """Write text to a new name in folder, one for each file of the run, and return its path."""
    number, target = 1, folder / f"{source.stem}{SUFFIX}{source.suffix}"
    while target.resolve() in taken:
        number += 1
        target = folder / f"{source.stem}{SUFFIX}_{number}{source.suffix}"
    taken.add(target.resolve())
    target.write_text(text)
    return target


def rewrite(netlist, folder):
    """Copy of netlist in folder with every extracted MOS device at pre_layout=1: (its path, devices changed)."""
    source, folder = Path(netlist), Path(folder)
    if not source.is_file():
        raise NetlistError(f"netlist {source} is missing")
    if not folder.is_dir():
        raise NetlistError(f"folder {folder} is missing")
    source, folder = source.resolve(), folder.resolve()

    # Files read and written in this run, so that no copy overwrites either
    taken = {source}
    text, changed = rewrite_text(source.read_text(), source, folder, {source}, taken)
    if changed == 0:
        raise NetlistError(f"{source} holds no extracted MOS device at pre_layout=0")
    return copy(text, source, folder, taken), changed
