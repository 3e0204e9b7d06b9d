import dataclasses


def number_name(value):
    """A size as it appears in a cell name: 2 gives 2, 0.5 gives 0p5."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    if text.startswith("-"):
        raise ValueError(f"a size in a cell name cannot be negative: {value}")
    return text.replace(".", "p")


def variant_suffix(dummies, ring, default_ring):
    """The suffixes of a cell name for other than one dummy and the default ring."""
    suffix = f"_d{dummies}" if dummies != 1 else ""
    if abs(ring - default_ring) > 1e-9:
        suffix += f"_r{number_name(ring)}"
    return suffix


def check_numbers(description):
    """Refuse a size field of a description that holds no number."""
    for field in dataclasses.fields(description):
        value = getattr(description, field.name)
        if field.type in ("float", float) and (isinstance(value, bool)
                                               or not isinstance(value, (int, float))):
            raise ValueError(f"{type(description).__name__}: {field.name} must be a number, "
                             f"not {value!r}")
