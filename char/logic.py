import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


class LogicError(Exception):
    pass


def tokens(text):
    found = []
    for name, symbol in TOKEN.findall(text):
        if name:
            found.append(("name", name))
        elif symbol.strip():
            if symbol not in "!&|()":
                raise LogicError(f"function '{text}': '{symbol}' is not one of ! & | ( )")
            found.append(("op", symbol))
    return found


class Function:
    """a boolean function of the cell table, OUT = expression in ! & | and parentheses"""

    def __init__(self, text):
        if text.count("=") != 1:
            raise LogicError(f"function '{text}' is not of the form OUT = expression")
        output, expression = (part.strip() for part in text.split("="))
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", output):
            raise LogicError(f"function '{text}': output '{output}' is not a name")
        self.output = output
        self.expression = expression
        self.tokens = tokens(expression)
        self.inputs = sorted({value for kind, value in self.tokens if kind == "name"})
        if not self.inputs:
            raise LogicError(f"function '{text}' has no input")
        # parse once to reject a malformed expression here
        self.evaluate({name: False for name in self.inputs})

    def evaluate(self, values):
        position = 0

        def peek():
            return self.tokens[position] if position < len(self.tokens) else ("end", "")

        def take(expected=None):
            nonlocal position
            token = peek()
            if expected is not None and token[1] != expected:
                raise LogicError(f"function '{self.expression}': '{expected}' expected, '{token[1]}' found")
            position += 1
            return token

        def either():
            result = both()
            while peek() == ("op", "|"):
                take("|")
                right = both()
                result = result or right
            return result

        def both():
            result = single()
            while peek() == ("op", "&"):
                take("&")
                right = single()
                result = result and right
            return result

        def single():
            kind, value = peek()
            if (kind, value) == ("op", "!"):
                take("!")
                return not single()
            if (kind, value) == ("op", "("):
                take("(")
                result = either()
                take(")")
                return result
            if kind == "name":
                take()
                return bool(values[value])
            raise LogicError(f"function '{self.expression}': unexpected '{value}'")

        result = either()
        if position != len(self.tokens):
            raise LogicError(f"function '{self.expression}': '{peek()[1]}' left over")
        return result

    def states(self):
        # every input state, first input most significant
        for bits in itertools.product((False, True), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def sense(self, pin):
        rises = falls = False
        for state in self.states():
            if state[pin]:
                continue
            low = self.evaluate(state)
            high = self.evaluate({**state, pin: True})
            rises |= high and not low
            falls |= low and not high
        if rises and falls:
            return "non_unate"
        if rises:
            return "positive_unate"
        if falls:
            return "negative_unate"
        raise LogicError(f"{self.output} does not depend on {pin}")

    def sides(self, pin):
        # the states of the other inputs under which pin switches the output
        found = []
        others = [name for name in self.inputs if name != pin]
        for bits in itertools.product((False, True), repeat=len(others)):
            state = dict(zip(others, bits))
            if self.evaluate({**state, pin: False}) != self.evaluate({**state, pin: True}):
                found.append(state)
        return found

    @staticmethod
    def when(state):
        return "&".join(name if value else f"!{name}" for name, value in state.items())


def sdf_condition(when):
    # the sdf_cond of a when such as A2&!B1&B2: A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1
    terms = [term.strip() for term in when.split("&")]
    return " && ".join(f"{term.lstrip('!').strip()} == 1'b{0 if term.startswith('!') else 1}" for term in terms)
