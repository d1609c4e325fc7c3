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
CARD = re.compile(r"\.model\s+(\S+)\s+([np]mos)\b(.*)", re.IGNORECASE)

# Instance parameters of the kit's MOS subcircuits. A card that reads one cannot be shared.
INSTANCE = {"l", "w", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "mult", "m"}

# Each call draws a new value, so a card that holds one cannot be shared by all instances.
RANDOM = {"agauss", "gauss", "aunif", "unif", "limit"}


class CardError(Exception):
    pass


def statements(lines):
    """Group physical lines into statements: (first line number, text), comments kept as their own."""
    grouped = []
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if stripped.startswith("+") and grouped and grouped[-1][1].strip()[:1] not in ("*", ""):
            grouped[-1] = (grouped[-1][0], grouped[-1][1] + " " + stripped[1:].strip())
        elif (stripped.startswith("*") or not stripped) and grouped and _continues(lines, number):
            continue
        elif stripped.startswith("+"):
            raise CardError(f"line {number}: a continuation with no statement before it")
        else:
            grouped.append((number, line.rstrip("\n")))
    for number, text in grouped:
        if text.lstrip().startswith("*"):
            continue
        if not balanced(text):
            raise CardError(f"line {number}: unbalanced braces or quotes")
    return grouped


def balanced(text):
    """Whether every brace and parenthesis closes, and no quote is left open."""
    depth = {"{": 0, "(": 0}
    for character in text:
        if character in "{(":
            depth[character] += 1
        elif character in "})":
            opening = "{" if character == "}" else "("
            depth[opening] -= 1
            if depth[opening] < 0:
                return False
    return depth == {"{": 0, "(": 0} and text.count("'") % 2 == 0 and text.count('"') % 2 == 0


def _continues(lines, number):
    """A comment or blank line inside a statement that the next non-comment line continues."""
    for line in lines[number:]:
        stripped = line.strip()
        if stripped.startswith("*") or not stripped:
            continue
        return stripped.startswith("+")
    return False


def local_names(body, header):
    """Names that a subcircuit defines for each instance, and those of them that are plain numbers.

    A number on the .subckt line or under an instance parameter's name is a default that an
    instance can override, so it is never taken as a constant.
    """
    declared = {name.lower() for name, _ in PAIR.findall(" ".join(header.split()[2:]))}
    pairs = []
    for _, text in body:
        if text.lstrip().lower().startswith(".param"):
            pairs += PAIR.findall(text[len(".param"):])
    names = declared | {name.lower() for name, _ in pairs}
    constants = {name.lower(): value for name, value in pairs
                 if NUMBER.fullmatch(value) and name.lower() not in declared | INSTANCE}
    return names, constants


def card_fields(number, text):
    """Split a .model statement into its name, type and parameter pairs, or raise."""
    match = CARD.fullmatch(text.strip())
    if not match:
        raise CardError(f"line {number}: a .model without a MOS type")
    name, kind, rest = match.groups()
    pairs = PAIR.findall(rest)
    if PAIR.sub("", rest).strip():
        raise CardError(f"line {number}: card {name} has text that is not name = value: "
                        f"{PAIR.sub('', rest).split()[:3]}")
    names = [key.lower() for key, _ in pairs]
    repeated = sorted({key for key in names if names.count(key) > 1})
    if repeated:
        raise CardError(f"line {number}: card {name} sets {repeated} more than once")
    return name, kind, pairs


def device_pairs(text):
    """Instance parameters of a device line, by lower-case name."""
    words = text.split(None, 6)
    return {key.lower(): value for key, value in PAIR.findall(words[6] if len(words) > 6 else "")}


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
    models = [(number, text) for number, text in body if text.lstrip().lower().startswith(".model")]
    instance_rsh = [INSTANCE_RSH.search(text) is not None for _, text in models]
    if not any(instance_rsh):
        return [header] + [text for _, text in body]
    if not all(instance_rsh):
        raise CardError(f"{name}: only some of its cards take rsh from the instance")

    if "swx_nrds" not in local:
        raise CardError(f"{name}: its cards take rsh from swx_nrds, which it does not define")

    # check every card reads nothing else from the instance
    renamed = {}
    for number, text in models:
        card, _, _ = card_fields(number, text)
        hoisted = inline(INSTANCE_RSH.sub("rsh = 1", text), constants)
        used = referenced(hoisted)
        stray = used & (local | INSTANCE)
        if stray:
            raise CardError(f"{name}, line {number}: card {card} reads {sorted(stray)} from the instance")
        if used & RANDOM:
            raise CardError(f"{name}, line {number}: card {card} draws {sorted(used & RANDOM)}, "
                            "which must stay with each instance")
        base = card.split(".")[0]
        renamed[base.lower()] = f"{name}__{base}"
        hoisted = hoisted.replace(card, f"{name}__{card}", 1)
        top_models.append(hoisted)

    # pass the sheet resistance through nrd and nrs
    lines = [header]
    devices = 0
    for number, text in body:
        if text.lstrip().lower().startswith(".model"):
            continue
        if text.lstrip()[:1].lower() == "m":
            before = device_pairs(text)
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

            # check that nothing else the device is given has changed
            after = device_pairs(text)
            expected = dict(before, nrd="{nrd*swx_nrds}", nrs="{nrs*swx_nrds}")
            if after != expected:
                changed = sorted(set(after.items()) ^ set(expected.items()))
                raise CardError(f"{name}, line {number}: device parameters changed: {changed}")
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
        if not text.lstrip().lower().startswith(".subckt"):
            if text.lstrip().lower().startswith(".model"):
                raise CardError(f"line {number}: a card outside any subcircuit")
            out.append(text)
            index += 1
            continue
        words = text.split()
        if len(words) < 2:
            raise CardError(f"line {number}: .subckt without a name")
        name = words[1]
        end = index + 1
        while end < len(grouped) and not grouped[end][1].lstrip().lower().startswith(".ends"):
            if grouped[end][1].lstrip().lower().startswith(".subckt"):
                raise CardError(f"line {grouped[end][0]}: .subckt inside {name}")
            end += 1
        if end == len(grouped):
            raise CardError(f"{name}: no .ends")
        out += rewrite(name, text, grouped[index + 1:end], top_models)
        out.append(grouped[end][1])
        index = end + 1
    names = [card.split()[1].lower() for card in top_models]
    if len(set(names)) != len(names):
        raise CardError("two hoisted cards have one name")
    heading = [f"* Generated by tools/make_shared_cards.py from {source}; do not edit.",
               "* Cards that took rsh from the instance are placed once at the top level with rsh = 1,",
               "* and their subcircuits pass nrd and nrs times that sheet resistance.",
               "* The cards are written in reverse so that ngspice picks the kit's bin at a bin edge."]

    # Write the cards in reverse. At an exact bin edge (W = 1 um between two nfet_01v8 bins, for
    # example) ngspice takes the first bin it finds, and it searches top-level cards from the last
    # one back but a subcircuit's own cards from the first on. Reversed, the shared cards pick the
    # kit's bin, which matters away from tt, where neighbouring bins no longer agree at the edge.
    wrapped = [line for statement in out + top_models[::-1] for line in wrap(statement)]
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
