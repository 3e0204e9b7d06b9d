import dataclasses
import tomllib
from pathlib import Path

from lovprim import tech as technologies
from lovprim.primitives import PRIMITIVES


class GridError(ValueError):
    pass


def load(path):
    """The primitives that a grid file lists, each checked against its description."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise GridError(f"{path}: no such grid file") from None
    except tomllib.TOMLDecodeError as error:
        raise GridError(f"{path}: cannot read the grid file: {error}") from None

    kit = data.pop("kit", None)
    if not isinstance(kit, str):
        raise GridError(f"{path}: the grid names no kit")
    try:
        technologies.load(kit)
    except technologies.UnknownTechnology as error:
        raise GridError(f"{path}: {error}") from None

    cells = []
    for table, entries in data.items():
        if not isinstance(entries, list):
            raise GridError(f"{path}: {table} must be an array of tables, [[{table}]]")
        for number, entry in enumerate(entries, 1):
            where = f"{path}: [[{table}]] entry {number}"
            cell = describe(table, entry, where, kit)
            if hasattr(cell, "encloses") and cell.encloses is None:
                raise GridError(f"{where} encloses no device; a bare ring holds no device "
                                "for LVS to compare, so only a block that draws its "
                                "contents uses one")
            try:
                cell.check()
            except (TypeError, ValueError) as error:
                raise GridError(f"{where}: {error}") from None
            cells.append(cell)

    names = [cell.name for cell in cells]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise GridError(f"{path}: cell {', '.join(repeated)} is listed twice")
    return cells


def describe(table, entry, where, kit):
    """One primitive from its table of fields, each field's type checked."""
    if table not in PRIMITIVES:
        raise GridError(f"{where}: unknown primitive {table}; "
                        f"known are {', '.join(sorted(PRIMITIVES))}")
    if not isinstance(entry, dict):
        raise GridError(f"{where}: {table} must be a table of fields")
    kind = PRIMITIVES[table]
    fields = {field.name: field for field in dataclasses.fields(kind)}
    unknown = sorted(set(entry) - set(fields) - {"kit"})
    if unknown:
        raise GridError(f"{where} has unknown field {', '.join(unknown)}")
    missing = [name for name, field in fields.items()
               if field.default is dataclasses.MISSING and name not in entry]
    if missing:
        raise GridError(f"{where} lacks field {', '.join(missing)}")
    values = {"kit": kit}
    for name, value in entry.items():
        expected = fields[name].type
        if expected in ("float", float) and not isinstance(value, (int, float)):
            raise GridError(f"{where}: {name} must be a number, not {value!r}")
        if expected in ("int", int) and (not isinstance(value, int)
                                         or isinstance(value, bool)):
            raise GridError(f"{where}: {name} must be an integer, not {value!r}")
        if expected in ("str", str) and not isinstance(value, str):
            raise GridError(f"{where}: {name} must be a string, not {value!r}")
        if expected in ("bool", bool) and not isinstance(value, bool):
            raise GridError(f"{where}: {name} must be true or false, not {value!r}")
        if expected in ("object", object):
            if not isinstance(value, dict) or len(value) != 1:
                raise GridError(f"{where}: {name} must be a table of one primitive, "
                                f"such as {{switch = {{...}}}}, not {value!r}")
            (inner, fields_of_inner), = value.items()
            value = describe(inner, fields_of_inner, f"{where}, {name}", kit)
        values[name] = value
    try:
        return kind(**values)
    except (TypeError, ValueError) as error:
        raise GridError(f"{where}: {error}") from None
