import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from lovprim import tech as technologies
from lovprim.views import CLEARANCE, clearance_nm

SIMPLE = ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE",
          "NOWIREEXTENSIONATPIN", "MANUFACTURINGGRID", "USEMINSPACING", "CLEARANCEMEASURE")
SECTIONS = ("UNITS", "PROPERTYDEFINITIONS")
NAMED = ("SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE")
BREAKS = ("END", "MACRO", "PIN", "PORT", "OBS", "LAYER", "RECT", "POLYGON", "SIZE", "ORIGIN",
          "CLASS", "FOREIGN")
TOKEN = re.compile(r'"[^"]*"|;|[^\s;]+')


class LefError(Exception):
    """The check cannot run: the file is missing or its macro cannot be read."""


@dataclass
class Macro:
    name: str
    size: tuple = None
    origin: tuple = None
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Coverage:
    layer: str
    open_um2: float
    clearance_um2: float
    example: tuple


class Reader:
    def __init__(self, path, text, dbu):
        self.path = path
        self.dbu = dbu
        self.tokens = []
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0]
            self.tokens += [(word, number) for word in TOKEN.findall(line)]
        self.index = 0

    def fail(self, message, line=None):
        where = f"line {line}: " if line else ""
        raise LefError(f"{self.path}: {where}{message}")

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return None, None

    def take(self, what):
        if self.index >= len(self.tokens):
            self.fail(f"the file ends where {what} should be")
        token = self.tokens[self.index]
        self.index += 1
        return token

    def statement(self, keyword, line):
        """The words of a statement up to its semicolon."""
        words = []
        while True:
            word, _ = self.take(f"the ; of {keyword} on line {line}")
            if word == ";":
                return words
            if word in BREAKS:
                self.fail(f"{keyword} has no ;", line)
            words.append(word)

    def skip_to(self, end, keyword, line):
        while True:
            word, _ = self.take(f"END {end} of {keyword} on line {line}")
            if word == "END" and self.peek()[0] == end:
                self.index += 1
                return

    def number(self, word, what, line):
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            self.fail(f"{what} has {word!r} where a number should be", line)
        units = round(value / self.dbu)
        if abs(units * self.dbu - value) > 1e-9:
            self.fail(f"{what} has {word}, off the {self.dbu} um database grid", line)
        return units

    def library(self):
        macros = []
        while self.index < len(self.tokens):
            word, line = self.take("a statement")
            if word == "MACRO":
                macros.append(self.macro(line))
            elif word == "END":
                following, _ = self.take("LIBRARY after END")
                if following != "LIBRARY":
                    self.fail(f"END {following} outside any macro", line)
                break
            elif word in SIMPLE:
                self.statement(word, line)
            elif word in SECTIONS:
                self.skip_to(word, word, line)
            elif word in NAMED:
                name, _ = self.take(f"the name of {word}")
                self.skip_to(name, word, line)
            else:
                self.fail(f"unknown statement {word}", line)
        return macros

    def macro(self, line):
        name, _ = self.take("the macro's name")
        macro = Macro(name)
        while True:
            word, at = self.take(f"END {name} of the macro on line {line}")
            if word == "END":
                following, _ = self.take(f"END {name}")
                if following != name:
                    self.fail(f"END {following} inside macro {name}", at)
                break
            if word == "PIN":
                self.pin(macro, at)
            elif word == "OBS":
                self.shapes(macro.obstructions, "OBS", at)
            elif word == "SIZE":
                words = self.statement(word, at)
                if len(words) != 3 or words[1] != "BY":
                    self.fail(f"SIZE of {name} is not 'SIZE width BY height ;'", at)
                macro.size = (self.number(words[0], "SIZE", at),
                              self.number(words[2], "SIZE", at))
            elif word == "ORIGIN":
                words = self.statement(word, at)
                if len(words) != 2:
                    self.fail(f"ORIGIN of {name} is not 'ORIGIN x y ;'", at)
                macro.origin = (self.number(words[0], "ORIGIN", at),
                                self.number(words[1], "ORIGIN", at))
            else:
                self.statement(word, at)
        if macro.size is None:
            self.fail(f"macro {name} has no SIZE", line)
        if min(macro.size) <= 0:
            self.fail(f"macro {name} has an empty SIZE", line)
        if macro.origin != (0, 0):
            given = "no ORIGIN" if macro.origin is None else "an ORIGIN other than 0 0"
            self.fail(f"macro {name} has {given}, and the check reads only ORIGIN 0 0", line)
        return macro

    def pin(self, macro, line):
        name, _ = self.take("the pin's name")
        while True:
            word, at = self.take(f"END {name} of the pin on line {line}")
            if word == "END":
                following, _ = self.take(f"END {name}")
                if following != name:
                    self.fail(f"END {following} inside pin {name}", at)
                return
            if word == "PORT":
                self.shapes(macro.pins, f"PORT of pin {name}", at)
            else:
                self.statement(word, at)

    def shapes(self, layers, block, line):
        layer = None
        while True:
            word, at = self.take(f"the END of {block} on line {line}")
            if word == "END":
                return
            if word == "LAYER":
                words = self.statement(word, at)
                if not words:
                    self.fail(f"LAYER in {block} has no name", at)
                layer = words[0]
            elif word == "RECT":
                words = self.statement(word, at)
                if layer is None:
                    self.fail(f"RECT in {block} comes before any LAYER", at)
                if words[:1] == ["MASK"]:
                    words = words[2:]
                if len(words) != 4:
                    self.fail(f"RECT in {block} has {len(words)} coordinates, not 4", at)
                x0, y0, x1, y1 = (self.number(word, "RECT", at) for word in words)
                box = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
                layers.setdefault(layer, kdb.Region()).insert(box)
            elif word == "CLASS" and block != "OBS":
                self.statement(word, at)
            else:
                self.fail(f"{word} in {block} is not read by this check", at)


def read(path, name=None, dbu=0.001):
    """The macro of a LEF file, or the one named if the file holds several."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LefError(f"{path}: no such LEF file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path}: cannot read the LEF file: {error}") from None
    macros = Reader(path, text, dbu).library()
    if not macros:
        raise LefError(f"{path}: no MACRO")
    names = [macro.name for macro in macros]
    if name is None:
        if len(macros) > 1:
            raise LefError(f"{path}: holds macros {', '.join(names)}; name one")
        return macros[0]
    if name not in names:
        raise LefError(f"{path}: no macro {name}; it holds {', '.join(names)}")
    if names.count(name) > 1:
        raise LefError(f"{path}: macro {name} is defined {names.count(name)} times")
    return macros[names.index(name)]


def coverage(macro, tech):
    """Per routing layer, the outline's area that neither OBS nor a pin's clearance covers."""
    outline = kdb.Region(kdb.Box(0, 0, *macro.size))
    square = tech.DBU_UM ** 2
    results = []
    for layer in CLEARANCE:
        pins = macro.pins.get(layer, kdb.Region()).merged()
        obstructions = macro.obstructions.get(layer, kdb.Region())
        uncovered = outline - (obstructions + pins).merged()
        clearance = kdb.Region()
        if not pins.is_empty():
            try:
                clearance = pins.sized(clearance_nm(tech, layer))
            except ValueError as error:
                raise LefError(f"macro {macro.name}: {error}") from None
        open_area = uncovered - clearance
        example = None
        if not open_area.is_empty():
            # name the largest uncovered piece, the first in position on a tie
            pieces = sorted(open_area.each_merged(),
                            key=lambda piece: (-piece.area(), piece.bbox().bottom,
                                               piece.bbox().left))
            box = pieces[0].bbox()
            example = tuple(value * tech.DBU_UM
                            for value in (box.left, box.bottom, box.right, box.top))
        results.append(Coverage(layer, open_area.area() * square,
                                (uncovered & clearance).area() * square, example))
    return results


def check(path, name=None, kit="sky130"):
    try:
        tech = technologies.load(kit)
    except technologies.UnknownTechnology as error:
        raise LefError(str(error)) from None
    return coverage(read(path, name, tech.DBU_UM), tech)
