"""Corner headers on the shared device cards"""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SHARED = ROOT / "build" / "cards" / "models_fet_shared.spice"
KIT_INCLUDE = re.compile(r"^\.include\s+[\"']?(\S*/continuous/models_fet\.spice)[\"']?\s*$", re.MULTILINE)
SHARED_INCLUDE = re.compile(r"^\.include\s+[\"']?\S*/models_fet_shared\.spice[\"']?\s*$", re.MULTILINE)


class HeaderError(Exception):
    pass


def swap(text, shared=SHARED):
    """Return a header's text with the kit's models_fet.spice replaced by the shared cards."""
    if SHARED_INCLUDE.search(text) and not KIT_INCLUDE.search(text):
        return text
    found = KIT_INCLUDE.findall(text)
    if len(found) != 1:
        raise HeaderError(f"the header includes continuous/models_fet.spice {len(found)} times, not once")
    if not Path(shared).exists():
        raise HeaderError(f"missing {shared} (run make cards)")
    return KIT_INCLUDE.sub(f".include {shared}", text)


def shared_header(header, folder):
    """Write the header with the shared cards into folder and return its path."""
    header = Path(header)
    if not header.exists():
        raise HeaderError(f"missing header {header}")
    text = header.read_text()
    if SHARED_INCLUDE.search(text) and not KIT_INCLUDE.search(text):
        return header.resolve()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{header.stem}_shared.spice"
    path.write_text(swap(text))
    return path.resolve()
