"""Corner headers on the shared device cards"""
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SHARED = ROOT / "build" / "cards" / "models_fet_shared.spice"
KIT_INCLUDE = re.compile(r"^\.include\s+[\"']?(\S*/continuous/models_fet\.spice)[\"']?\s*$", re.MULTILINE)
SHARED_INCLUDE = re.compile(r"^\.include\s+[\"']?\S*/models_fet_shared\.spice[\"']?\s*$", re.MULTILINE)

# Set to 1 to keep the kit's cards, for comparing memory and run time against them.
KIT_SWITCH = "LETFA_KIT_CARDS"


class HeaderError(Exception):
    pass


def kit_cards():
    """Whether the environment asks for the kit's own cards."""
    value = os.environ.get(KIT_SWITCH, "")
    if value not in ("", "0", "1"):
        raise HeaderError(f"{KIT_SWITCH} must be 0 or 1, not {value!r}")
    return value == "1"


def swap(text, shared=SHARED):
    """Return a header's text with the kit's models_fet.spice replaced by the shared cards."""
    found = KIT_INCLUDE.findall(text)
    on_shared = len(SHARED_INCLUDE.findall(text))
    if kit_cards():
        if len(found) != 1 or on_shared:
            raise HeaderError(f"{KIT_SWITCH}=1 needs a header on the kit's models_fet.spice alone, "
                              f"found it {len(found)} times and the shared cards {on_shared} times")
        return text
    if on_shared == 1 and not found:
        return text
    if len(found) != 1 or on_shared:
        raise HeaderError(f"the header includes continuous/models_fet.spice {len(found)} times "
                          f"and the shared cards {on_shared} times, not the kit's file once")
    if not Path(shared).exists():
        raise HeaderError(f"missing {shared} (run make cards)")
    return KIT_INCLUDE.sub(f".include {shared}", text)


def shared_header(header, folder, shared=SHARED):
    """Write the header with the shared cards into folder and return its path."""
    header = Path(header)
    if not header.exists():
        raise HeaderError(f"missing header {header}")
    text = header.read_text()
    swapped = swap(text, shared)
    if swapped == text:
        return header.resolve()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{header.stem}_shared.spice"
    path.write_text(swapped)
    return path.resolve()
