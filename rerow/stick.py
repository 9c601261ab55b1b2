"""Stick descriptions of the source cells and the intent they carry."""

import re
import runpy
from pathlib import Path

from rerow.template import ROOT

KEYS = ("name", "sites", "ports", "stacks", "gate_contacts", "straps", "pins")
DEVICES = ("nfet", "pfet")
RULES = ("drain", "not_drain")
DEFINITION = re.compile(r"gate of (\w+)$")


class StickError(ValueError):
    pass


class IntentError(StickError):
    pass


def load_stick(name, folder=None):
    path = Path(folder or ROOT / "cells" / "src") / f"{name}.py"
    if not path.is_file():
        raise StickError(f"no stick description {path}")
    stick = runpy.run_path(str(path))
    for key in KEYS:
        if key not in stick:
            raise StickError(f"{path} has no '{key}'")
    return stick


# intent

def load_intent(path):
    """The intent of a stick file: named nets and the drain rules that hold in every layout of it."""
    path = Path(path)
    if not path.is_file():
        raise IntentError(f"intent file {path} not found")
    try:
        values = runpy.run_path(str(path))
    except Exception as error:
        raise IntentError(f"{path} cannot be read: {error}") from None
    if "intent" not in values:
        raise IntentError(f"{path} has no intent")
    return check_intent(values["intent"], path)


def check_intent(intent, origin="intent"):
    if not isinstance(intent, dict) or not intent:
        raise IntentError(f"{origin}: intent must be a dict with 'define' and drain rules")
    unknown = set(intent) - {"define", *RULES}
    if unknown:
        raise IntentError(f"{origin}: unknown intent keys {sorted(unknown)}")

    define = intent.get("define", {})
    if not isinstance(define, dict):
        raise IntentError(f"{origin}: 'define' must map a name to 'gate of NET'")
    for name, meaning in define.items():
        if not isinstance(name, str) or not isinstance(meaning, str) or not DEFINITION.match(meaning):
            raise IntentError(f"{origin}: definition {name!r}: {meaning!r} is not 'gate of NET'")

    rules = []
    for key in RULES:
        entries = intent.get(key, [])
        if not isinstance(entries, (list, tuple)):
            raise IntentError(f"{origin}: '{key}' must be a list of (device, gate, net)")
        for entry in entries:
            if (not isinstance(entry, (list, tuple)) or len(entry) != 3
                    or not all(isinstance(part, str) for part in entry)):
                raise IntentError(f"{origin}: {key} entry {entry!r} is not (device, gate, net)")
            if entry[0] not in DEVICES:
                raise IntentError(f"{origin}: {key} entry {entry!r} names device {entry[0]!r}, "
                                  f"not one of {', '.join(DEVICES)}")
            rules.append((key, *entry))
    if not rules:
        raise IntentError(f"{origin}: intent has no drain rule")
    return {"define": dict(define), "rules": rules}
