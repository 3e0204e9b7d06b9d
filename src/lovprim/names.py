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
