import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


# VALUES
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
          "mil": 25.4e-6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?", re.I)


def parse_value(text):
    """A SPICE number with its scale suffix, as a float."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1
    return float(match.group(1)) * scale


# CARDS
# A word is a run of characters and quoted text, so that an expression in quotes with spaces stays one
# word. A quote left open on its line is matched alone by the last branch and refused.
WORD = re.compile(r"""(?:[^\s'"]+|'[^']*'|"[^"]*")+|['"]""")
PARAMETER = re.compile(r"""[^\s='"]+=""")
# xschem comments out the top cell's .subckt and .ends
COMMENTED = re.compile(r"\*\*\s*(?=\.(subckt|ends)\b)", re.I)


@dataclass
class Word:
    text: str
    line: int  # index in text.splitlines()
    start: int
    end: int

    @property
    def parameter(self):
        return PARAMETER.match(self.text) is not None


@dataclass
class Card:
    words: list
    first: int
    last: int
    commented: bool = False  # read from xschem's **.subckt or **.ends

    @property
    def head(self):
        return self.words[0].text.lower()

    @property
    def positional(self):
        return [word for word in self.words[1:] if not word.parameter]

    @property
    def parameters(self):
        return [word for word in self.words[1:] if word.parameter]

    def __str__(self):
        return " ".join(word.text for word in self.words)


def line_words(line, index, offset):
    words = []
    for match in WORD.finditer(line, offset):
        if match.group() in ("'", '"'):
            raise NetlistError(f"line {index + 1}: quote left open in {line.strip()!r}")
        words.append(Word(match.group(), index, match.start(), match.end()))
    return words


def read_cards(text):
    """Cards of a SPICE text, each a first line with its + continuation lines, comments left out."""
    cards = []
    for index, line in enumerate(text.splitlines()):
        commented = COMMENTED.match(line)
        stripped = line.lstrip()
        if commented:
            cards.append(Card(line_words(line, index, commented.end()), index, index, commented=True))
        elif not stripped or stripped.startswith("*"):
            continue
        elif stripped.startswith("+"):
            # a comment line between a card and its continuation does not end the card
            if not cards:
                raise NetlistError(f"line {index + 1}: continuation line with nothing before it: {line!r}")
            cards[-1].words += line_words(line, index, len(line) - len(stripped) + 1)
            cards[-1].last = index
        else:
            cards.append(Card(line_words(line, index, 0), index, index))
    return cards


# SUBCIRCUITS
def subckt_span(cards, name):
    """Line indices of the .subckt card of `name` and of its .ends."""
    begins = [number for number, card in enumerate(cards)
              if card.head == ".subckt" and len(card.words) > 1 and card.words[1].text.lower() == name.lower()]
    if not begins:
        raise NetlistError(f"no .subckt {name} in the netlist")
    if len(begins) > 1:
        raise NetlistError(f"{len(begins)} .subckt {name} in the netlist")
    for card in cards[begins[0] + 1:]:
        if card.head == ".ends":
            return cards[begins[0]].first, card.first
        if card.head == ".subckt":
            break
    raise NetlistError(f".subckt {name} has no .ends")


def subckt_cards(cards, name):
    """The .subckt card of `name`, the cards inside it and its .ends card."""
    begin, end = subckt_span(cards, name)
    return [card for card in cards if begin <= card.first <= end]


def subckt_ports(cards, name):
    return [word.text for word in subckt_cards(cards, name)[0].positional[1:]]


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list


def parameter_value(card, word):
    key, value = word.text.split("=", 1)
    if len(value) > 1 and value[0] in "'\"" and value[-1] == value[0]:
        return key.lower(), value[1:-1]
    try:
        return key.lower(), parse_value(value)
    except NetlistError as error:
        raise NetlistError(f"{card.words[0].text} parameter {key}: {error}") from None


def read_subckt(path, name):
    """The subcircuit `name` of a SPICE file, with its device lines."""
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"no netlist {path}")
    try:
        header, *body, _ = subckt_cards(read_cards(path.read_text()), name)
        found = Subckt(name, [word.text for word in header.positional[1:]], [])
        for card in body:
            if card.head.startswith("."):
                continue
            if card.head[0] not in "xm":
                raise NetlistError(f"unexpected line in {name}: {str(card)!r}")
            positional = [word.text for word in card.positional]
            if len(positional) < 2:
                raise NetlistError(f"device line too short: {str(card)!r}")
            params = dict(parameter_value(card, word) for word in card.parameters)
            found.instances.append(Instance(card.words[0].text, positional[:-1], positional[-1], params))
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None
    return found
