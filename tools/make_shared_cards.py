#!/usr/bin/env python3
"""Shared MOS cards"""
import re
import sys
from pathlib import Path

# A card's sheet resistance that comes from the instance; BSIM4 uses it only as rsh*nrd and rsh*nrs here.
INSTANCE_RSH = re.compile(r"\brsh\s*=\s*\{swx_nrds\}")
NAME = re.compile(r"(?<![\w.])[A-Za-z_]\w*")
BRACED = re.compile(r"\{([^{}]*)\}")
PAIR = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}]+)")
TOKEN = re.compile(r"(?:[^\s{}]*\{[^{}]*\})+[^\s{}]*|\S+")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class CardError(Exception):
    pass


def statements(lines):
    """Group physical lines into statements: (first line number, text), comments kept as their own."""
    grouped = []
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if stripped.startswith("+") and grouped and not grouped[-1][1].lstrip().startswith("*"):
            grouped[-1] = (grouped[-1][0], grouped[-1][1] + " " + stripped[1:].strip())
        elif stripped.startswith("*") and grouped and _continues(lines, number):
            continue
        else:
            grouped.append((number, line.rstrip("\n")))
    return grouped


def _continues(lines, number):
    """A comment line inside a statement that the next non-comment line continues."""
    for line in lines[number:]:
        stripped = line.strip()
        if stripped.startswith("*") or not stripped:
            continue
        return stripped.startswith("+")
    return False


def local_names(body, header):
    """Names that a subcircuit defines for each instance, and those of them that are plain numbers."""
    pairs = PAIR.findall(" ".join(header.split()[2:]))
    for _, text in body:
        if text.lower().startswith(".param"):
            pairs += PAIR.findall(text[len(".param"):])
    names = {name.lower() for name, _ in pairs}
    constants = {name.lower(): value for name, value in pairs if NUMBER.fullmatch(value)}
    return names, constants


def referenced(text):
    """Identifiers used inside the braced expressions of a statement."""
    found = set()
    for expression in BRACED.findall(text):
        found.update(name.lower() for name in NAME.findall(expression))
    return found


def inline(text, constants):
    """Put the value of each of the subcircuit's numeric constants into the braced expressions."""
    def substitute(expression):
        return NAME.sub(lambda word: f"({constants[word[0].lower()]})" if word[0].lower() in constants
                        else word[0], expression[1])
    return BRACED.sub(lambda match: "{" + substitute(match) + "}", text)


def rewrite(name, header, body, top_models):
    """Return the subcircuit's lines, with its cards hoisted where they take rsh from the instance."""
    local, constants = local_names(body, header)
    models = [(number, text) for number, text in body if text.lower().startswith(".model")]
    instance_rsh = [INSTANCE_RSH.search(text) is not None for _, text in models]
    if not any(instance_rsh):
        return [header] + [text for _, text in body]
    if not all(instance_rsh):
        raise CardError(f"{name}: only some of its cards take rsh from the instance")

    # check every card reads nothing else from the instance
    renamed = {}
    for number, text in models:
        words = text.split()
        if len(words) < 3:
            raise CardError(f"{name}, line {number}: a .model without a type")
        hoisted = inline(INSTANCE_RSH.sub("rsh = 1", text), constants)
        stray = referenced(hoisted) & local
        if stray:
            raise CardError(f"{name}, line {number}: card {words[1]} reads {sorted(stray)} from the instance")
        base = words[1].split(".")[0]
        renamed[base.lower()] = f"{name}__{base}"
        hoisted = hoisted.replace(words[1], f"{name}__{words[1]}", 1)
        top_models.append(hoisted)

    # pass the sheet resistance through nrd and nrs
    lines = [header]
    devices = 0
    for number, text in body:
        if text.lower().startswith(".model"):
            continue
        if text[:1].lower() == "m":
            words = text.split()
            model = words[5].lower() if len(words) > 5 else ""
            if model not in renamed:
                raise CardError(f"{name}, line {number}: device on an unknown model {model!r}")
            words[5] = renamed[model]
            text = " ".join(words)
            for terminal in ("nrd", "nrs"):
                text, count = re.subn(rf"\b{terminal}\s*=\s*\{{{terminal}\}}",
                                      f"{terminal} = {{{terminal}*swx_nrds}}", text)
                if count != 1:
                    raise CardError(f"{name}, line {number}: {terminal} is not passed as {{{terminal}}}")
            devices += 1
        lines.append(text)
    if devices == 0:
        raise CardError(f"{name}: cards but no device")
    return lines


def wrap(text, width=100):
    """Break a long statement into continuation lines, never inside a braced expression."""
    if text.lstrip().startswith("*"):
        return [text]
    lines, line = [], ""
    for token in TOKEN.findall(text):
        if line and len(line) + len(token) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {token}" if line else token
    return lines + [line] if line else lines or [text]


def shared(source):
    """The text of the shared-card file made from the kit's models_fet.spice."""
    lines = Path(source).read_text().splitlines()
    grouped = statements(lines)
    top_models, out = [], []
    index = 0
    while index < len(grouped):
        number, text = grouped[index]
        if not text.lower().startswith(".subckt"):
            if text.lower().startswith(".model"):
                raise CardError(f"line {number}: a card outside any subcircuit")
            out.append(text)
            index += 1
            continue
        words = text.split()
        if len(words) < 2:
            raise CardError(f"line {number}: .subckt without a name")
        name = words[1]
        end = index + 1
        while end < len(grouped) and not grouped[end][1].lower().startswith(".ends"):
            if grouped[end][1].lower().startswith(".subckt"):
                raise CardError(f"line {grouped[end][0]}: .subckt inside {name}")
            end += 1
        if end == len(grouped):
            raise CardError(f"{name}: no .ends")
        out += rewrite(name, text, grouped[index + 1:end], top_models)
        out.append(grouped[end][1])
        index = end + 1
    heading = [f"* Generated by tools/make_shared_cards.py from {source}; do not edit.",
               "* Cards that took rsh from the instance are placed once at the top level with rsh = 1,",
               "* and their subcircuits pass nrd and nrs times that sheet resistance."]
    wrapped = [line for statement in out + top_models for line in wrap(statement)]
    return "\n".join(heading + wrapped) + "\n", len(top_models)


# write the shared cards
if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: make_shared_cards.py KIT_MODELS_FET OUTPUT")
    try:
        text, count = shared(sys.argv[1])
    except (CardError, OSError) as error:
        sys.exit(f"make_shared_cards: {error}")
    Path(sys.argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(sys.argv[2]).write_text(text)
    print(f"wrote {sys.argv[2]} with {count} shared cards")
