"""Process kits"""

import importlib

KITS = {"sky130": "rapidports.tech.sky130"}


class UnknownKit(ValueError):
    pass


def load(kit):
    if kit not in KITS:
        raise UnknownKit(f"unknown kit {kit!r}: the kits are {', '.join(sorted(KITS))}")
    return importlib.import_module(KITS[kit])
