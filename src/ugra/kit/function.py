"""Liberty function parser"""

import functools
import re


class FunctionError(ValueError):
    """A Liberty function string that cannot be read."""


def _function_tokens(text: str) -> list[str]:
    tokens = re.findall(r"[A-Za-z_][\w\[\]\.]*|[01]|[!'&*|+^()]|\S", text)
    for token in tokens:
        if not re.fullmatch(r"[A-Za-z_][\w\[\]\.]*|[01]|[!'&*|+^()]", token):
            raise FunctionError(f"cannot read '{token}' in function \"{text}\"")
    return tokens


@functools.lru_cache(maxsize=None)
def parse_function(text: str):
    """Return a callable that evaluates a Liberty function on a dict of pin values."""
    tokens = _function_tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = tokens[position]
        position += 1
        return token

    def primary():
        token = peek()
        if token is None:
            raise FunctionError(f"function \"{text}\" ends early")
        if token == "(":
            take()
            inner = or_expr()
            if peek() != ")":
                raise FunctionError(f"function \"{text}\" has an unclosed parenthesis")
            take()
            return inner
        if token in ("0", "1"):
            take()
            constant = token == "1"
            return lambda values: constant
        if re.fullmatch(r"[A-Za-z_][\w\[\]\.]*", token):
            take()
            return lambda values, name=token: values[name]
        raise FunctionError(f"unexpected '{token}' in function \"{text}\"")

    def unary():
        if peek() == "!":
            take()
            operand = unary()
            return lambda values: not operand(values)
        operand = primary()
        while peek() == "'":
            take()
            operand = (lambda inner: lambda values: not inner(values))(operand)
        return operand

    def xor_expr():
        left = unary()
        while peek() == "^":
            take()
            right = unary()
            left = (lambda a, b: lambda values: a(values) != b(values))(left, right)
        return left

    def and_expr():
        left = xor_expr()
        while True:
            token = peek()
            if token in ("&", "*"):
                take()
            elif token is None or token in ("|", "+", ")", "^", "'"):
                break
            right = xor_expr()
            left = (lambda a, b: lambda values: a(values) and b(values))(left, right)
        return left

    def or_expr():
        left = and_expr()
        while peek() in ("|", "+"):
            take()
            right = and_expr()
            left = (lambda a, b: lambda values: a(values) or b(values))(left, right)
        return left

    expression = or_expr()
    if position != len(tokens):
        raise FunctionError(f"function \"{text}\" has trailing text from '{tokens[position]}'")
    return expression
