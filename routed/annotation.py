import re

# A path declaration ends at its semicolon, and an edge names the source.
IFNONE = re.compile(r"^[ \t]*ifnone\b(?P<path>[^;]*);[ \t]*\n?", re.MULTILINE)
EDGE = re.compile(r"\b(posedge|negedge)\b")
SDF_TOKEN = re.compile(r'\s*(?:(?P<open>\()|(?P<close>\))|(?P<string>"[^"]*")'
                       r'|(?P<atom>(?:\\.|[^\s()"\\])+))')
# Least length of each kind of entry: its keyword, a COND's expression and the IOPATH
CONDITIONED = {"COND": 3, "CONDELSE": 2}
DELAY_TYPES = {"ABSOLUTE", "INCREMENT"}


class AnnotationError(Exception):
    pass


def strip_ifnone(text, name="cell models"):
    """Cell models without their ifnone paths from an edge, which Icarus refuses.

    Returns the text and the number of paths taken out.
    """
    if not re.search(r"^\s*module\b", text, re.MULTILINE) and "primitive" not in text:
        raise AnnotationError(f"{name}: no module or primitive")
    for keyword, closing in (("specify", "endspecify"), ("module", "endmodule"),
                             ("primitive", "endprimitive")):
        opened = len(re.findall(rf"^\s*{keyword}\b", text, re.MULTILINE))
        if opened != len(re.findall(rf"\b{closing}\b", text)):
            raise AnnotationError(f"{name}: unbalanced {keyword} and {closing}")

    removed = 0

    def path(match):
        nonlocal removed
        declaration = match.group("path")
        if "ifnone" in declaration or not re.search(r"=>|\*>", declaration):
            raise AnnotationError(f"{name}: unreadable ifnone path {declaration.strip()!r}")
        if not EDGE.search(declaration.split("=>")[0].split("*>")[0]):
            return match.group(0)
        removed += 1
        return ""

    stripped = IFNONE.sub(path, text)
    left = [line for line in stripped.splitlines() if re.match(r"\s*ifnone\b", line)]
    if any(EDGE.search(line) for line in left) or len(left) != stripped.count("ifnone"):
        raise AnnotationError(f"{name}: an ifnone path is left that is not a whole statement")
    return stripped, removed


def fine_precision(text, name="cell models"):
    """Cell models with a precision of 1 ps, so that the SDF's delays are not rounded to 10 ps."""
    text, count = re.subn(r"^(\s*`timescale\s+\d+\s*[munpf]?s\s*/\s*)\d+\s*[munpf]?s",
                          r"\g<1>1ps", text, flags=re.MULTILINE)
    if not count:
        raise AnnotationError(f"{name}: no timescale")
    return text


def _sdf_tree(text):
    """The lists of an SDF file as (children, start, end); atoms are strings."""
    stack, top, position = [], [], 0
    while position < len(text):
        match = SDF_TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise AnnotationError(f"SDF: unreadable text at offset {position}")
            break
        if match.group("open"):
            stack.append(([], match.start("open")))
        elif match.group("close"):
            if not stack:
                raise AnnotationError(f"SDF: unbalanced ')' at offset {match.start()}")
            children, start = stack.pop()
            node = (children, start, match.end())
            (stack[-1][0] if stack else top).append(node)
        else:
            value = match.group("string") or match.group("atom")
            (stack[-1][0] if stack else top).append(value)
        position = match.end()
    if stack:
        raise AnnotationError("SDF: a list is not closed")
    if len(top) != 1 or not isinstance(top[0], tuple) or _head(top[0]) != "DELAYFILE":
        raise AnnotationError("SDF: no DELAYFILE")
    return top[0]


def _head(node):
    children = node[0]
    return children[0].upper() if children and isinstance(children[0], str) else None


def _lists(node, head):
    return [child for child in node[0] if isinstance(child, tuple) and _head(child) == head]


def _port(item):
    """A port of an IOPATH, with its edge taken off."""
    if isinstance(item, tuple):
        return item[0][-1]
    return item


def _largest(values):
    numbers = [float(number) for value in values if isinstance(value, tuple)
               for part in value[0] for number in re.findall(r"[-+]?[\d.]+(?:e[-+]?\d+)?", part)]
    return max(numbers, default=0.0)


def drop_conditioned(text):
    """An SDF file without its conditioned IOPATHs, which the unconditioned one of each arc replaces.

    Returns the text, the number of entries taken out and the largest amount in ns by which a
    removed entry was slower than the one kept for its arc.
    """
    root = _sdf_tree(text)
    cells = _lists(root, "CELL")
    if not cells:
        raise AnnotationError("SDF: no CELL")
    unit = "".join(" ".join(map(str, item[0][1:])) for item in _lists(root, "TIMESCALE")) or "1ns"
    scale = re.fullmatch(r"(1|10|100)\s*(us|ns|ps)", unit)
    if not scale:
        raise AnnotationError(f"SDF: unreadable TIMESCALE {unit}")
    nanoseconds = int(scale.group(1)) * {"us": 1e3, "ns": 1.0, "ps": 1e-3}[scale.group(2)]

    cuts, shortfall = [], 0.0
    for cell in cells:
        instance = next((" ".join(map(str, item[0][1:])) for item in _lists(cell, "INSTANCE")), "")
        for delay in _lists(cell, "DELAY"):
            for block in delay[0][1:]:
                if not isinstance(block, tuple) or _head(block) not in DELAY_TYPES:
                    raise AnnotationError(f"SDF: unreadable DELAY entry in {instance}")
                kept = {}
                for entry in _lists(block, "IOPATH"):
                    arc = (_port(entry[0][1]), _port(entry[0][2]))
                    kept[arc] = max(kept.get(arc, 0.0), _largest(entry[0][3:]))
                for entry in block[0][1:]:
                    if not isinstance(entry, tuple) or _head(entry) not in CONDITIONED:
                        continue
                    path = entry[0][-1]
                    if (len(entry[0]) < CONDITIONED[_head(entry)] or not isinstance(path, tuple)
                            or _head(path) != "IOPATH" or len(path[0]) < 4):
                        raise AnnotationError(f"SDF: unreadable COND entry in {instance}")
                    arc = (_port(path[0][1]), _port(path[0][2]))
                    if arc not in kept:
                        raise AnnotationError(f"SDF: arc {arc[0]} to {arc[1]} of {instance} "
                                              "has no unconditioned IOPATH")
                    shortfall = max(shortfall, _largest(path[0][3:]) - kept[arc])
                    cuts.append((entry[1], entry[2]))

    stray = [match.start() for match in re.finditer(r"\(\s*COND", text)
             if not any(start <= match.start() < end for start, end in cuts)]
    if stray:
        raise AnnotationError(f"SDF: a COND outside a DELAY entry at offset {stray[0]}")

    pieces, position = [], 0
    for start, end in cuts:
        line_start = text.rfind("\n", 0, start) + 1
        if not text[line_start:start].strip():
            start = line_start
        line_end = text.find("\n", end)
        if line_end >= 0 and not text[end:line_end].strip():
            end = line_end + 1
        pieces.append(text[position:start])
        position = end
    pieces.append(text[position:])
    return "".join(pieces), len(cuts), shortfall * nanoseconds
