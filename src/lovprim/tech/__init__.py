import importlib

KNOWN = ("sky130",)


class UnknownTechnology(ValueError):
    pass


def load(name):
    if name not in KNOWN:
        raise UnknownTechnology(
            f"no technology named {name!r}; lovprim knows {', '.join(KNOWN)}")
    return importlib.import_module(f"lovprim.tech.{name}")

