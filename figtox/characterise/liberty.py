import dataclasses
import re

PREFIXES = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOKENS = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


class LibertyError(Exception):
    pass


@dataclasses.dataclass
class Group:
    kind: str
    names: list
    attributes: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def first(self, kind, name=None):
        return next((group for group in self.all(kind) if name is None or name in group.names), None)


def read_liberty(path):
    """The file's library group. Complex attributes keep their list of values."""
    if not path.exists():
        raise LibertyError(f"the Liberty file {path} is missing")
    text = re.sub(r"/\*.*?\*/|\\\n", " ", path.read_text(errors="replace"), flags=re.S)
    tokens = TOKENS.findall(text)
    root = Group("file", [])
    stack, at = [root], 0

    def unreadable(why):
        return LibertyError(f"{path} is not Liberty that can be read: {why}")

    while at < len(tokens):
        word = tokens[at]
        if word == "}":
            if len(stack) == 1:
                raise unreadable("one } too many")
            stack.pop()
            at += 1
        elif word == ";":
            at += 1
        elif tokens[at + 1:at + 2] == [":"]:
            end = next((k for k in range(at + 2, len(tokens)) if tokens[k] in (";", "}")), len(tokens))
            stack[-1].attributes[word] = " ".join(token.strip('"') for token in tokens[at + 2:end])
            at = end
        elif tokens[at + 1:at + 2] == ["("]:
            try:
                end = tokens.index(")", at)
            except ValueError:
                raise unreadable(f"{word} ( is never closed") from None
            values = [token.strip('"') for token in tokens[at + 2:end] if token != ","]
            if tokens[end + 1:end + 2] == ["{"]:
                stack[-1].groups.append(Group(word, values))
                stack.append(stack[-1].groups[-1])
                at = end + 2
            else:
                stack[-1].attributes[word] = values
                at = end + 1
        else:
            raise unreadable(f"unexpected {word[:40]!r}")
    if len(stack) != 1 or len(root.all("library")) != 1:
        raise unreadable("it is cut off, or holds no single library group")
    return root.first("library")


def time_unit(group):
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([munpf]?)s", group.attributes.get("time_unit", "1ns").strip().lower())
    if not match:
        raise LibertyError(f"cannot read the Liberty time_unit {group.attributes['time_unit']!r}")
    return float(match[1]) * PREFIXES[match[2]]
