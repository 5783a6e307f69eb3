import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


class ExpressionError(ValueError):
    pass


class Expression:
    """A Liberty boolean expression: ! and ' for not, & * and a space for and, | + for or, ^ for xor."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokens(text)
        self.at = 0
        self.tree = self._or()
        if self.at != len(self.tokens):
            raise ExpressionError(f"cannot read {text!r} at {self.tokens[self.at][1]!r}")
        self.names = sorted(self._names(self.tree))

    @staticmethod
    def _tokens(text):
        tokens, position = [], 0
        text = text.strip()
        while position < len(text):
            match = TOKEN.match(text, position)
            if match[1]:
                tokens.append(("name", match[1]))
            elif match[2]:
                tokens.append(("const", int(match[2])))
            elif match[3].strip():
                tokens.append(("op", match[3]))
            position = match.end()
        if not tokens:
            raise ExpressionError(f"empty expression {text!r}")
        return tokens

    def _peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else ("end", None)

    def _take(self):
        token = self._peek()
        self.at += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
            elif not (kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, self._not())

    def _not(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise ExpressionError(f"unbalanced parentheses in {self.text!r}")
            return node
        raise ExpressionError(f"cannot read {self.text!r} at {value!r}")

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def __call__(self, levels):
        return self._value(self.tree, levels)

    def _value(self, node, levels):
        kind = node[0]
        if kind == "name":
            if node[1] not in levels:
                raise ExpressionError(f"{self.text!r} names {node[1]}, which has no level")
            return int(bool(levels[node[1]]))
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self._value(node[1], levels)
        left, right = self._value(node[1], levels), self._value(node[2], levels)
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def vectors(names):
    for levels in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, levels))


def conjunction(levels):
    """Liberty text that holds for exactly these levels, in the given order."""
    return "&".join(name if level else "!" + name for name, level in levels.items()) or "1"
