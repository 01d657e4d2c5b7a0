"""Liberty reader"""

import re
from dataclasses import dataclass, field


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list:
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.arguments[:1] == [name])]


TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|("[^"]*")|([^\s(){}:;,"]+)|([(){}:;,])', re.S)


def parse_liberty(text: str) -> Group:
    tokens, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"unexpected {text[position]!r} at offset {position}")
        if match.group(1):
            tokens.append(("word", match.group(1)[1:-1]))
        elif match.group(2):
            tokens.append(("word", match.group(2)))
        elif match.group(3):
            tokens.append((match.group(3), match.group(3)))
        position = match.end()
    index = 0

    def take(kind=None):
        nonlocal index
        if index >= len(tokens):
            raise LibertyError("the file ends inside a group")
        token = tokens[index]
        if kind and token[0] != kind:
            raise LibertyError(f"expected {kind!r} but found {token[1]!r} (token {index})")
        index += 1
        return token[1]

    def arguments():
        values = []
        while tokens[index][0] != ")":
            values.append(take("word"))
            if tokens[index][0] == ",":
                take(",")
        take(")")
        return values

    def body(group):
        while True:
            if tokens[index][0] == "}":
                take("}")
                return group
            name = take("word")
            if tokens[index][0] == ":":
                take(":")
                words = [take("word")]
                while tokens[index][0] == "word":
                    words.append(take("word"))
                group.attributes[name] = " ".join(words)
                take(";")
                continue
            take("(")
            values = arguments()
            if index < len(tokens) and tokens[index][0] == "{":
                take("{")
                group.groups.append(body(Group(name, values)))
            else:
                group.attributes.setdefault(name, []).append(values)
                take(";")

    try:
        kind = take("word")
        take("(")
        library = Group(kind, arguments())
        take("{")
        body(library)
    except IndexError:
        raise LibertyError("the file ends inside a group") from None
    if kind != "library":
        raise LibertyError(f"expected a library group, found {kind!r}")
    if index != len(tokens):
        raise LibertyError(f"text after the library group (token {index})")
    return library


def table_values(group: Group) -> list[list[float]]:
    return [[float(value) for value in row.split(",")] for row in group.attributes["values"][0]]


def delay_index(library: Group, where: str) -> tuple[list[float], list[float]]:
    """The transitions and the loads of the library's one delay_template, as written."""
    templates = library.find("lu_table_template", "delay_template")
    if len(templates) != 1:
        raise LibertyError(f"{where}: expected one delay_template, found {len(templates)}")
    try:
        return tuple([float(value) for value in templates[0].attributes[key][0][0].split(",")]
                     for key in ("index_1", "index_2"))
    except (KeyError, IndexError, ValueError):
        raise LibertyError(f"{where}: the delay_template has no readable index_1 and index_2") from None
