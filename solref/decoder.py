# ---------------------------------------------------------------------------
# decoder.py : and-or trees of the R4 thermometer decoder
# ---------------------------------------------------------------------------
# Plain Python, so that the layout scripts can read the same trees as the
# netlist generator without Hdl21.

CODE_BITS = 4


def at_least(value, width=CODE_BITS):
    """code >= value as a tree of ("and" | "or", left, right) over ("bit", index), True or False."""
    if value <= 0:
        return True
    if value >= 2 ** width:
        return False
    half, top = 2 ** (width - 1), ("bit", width - 1)
    if value == half:
        return top
    if value > half:
        rest = at_least(value - half, width - 1)
        return top if rest is True else ("and", top, rest)
    return ("or", top, at_least(value, width - 1))


def evaluate(expression, code):
    if expression in (True, False):
        return expression
    if expression[0] == "bit":
        return bool(code >> expression[1] & 1)
    left, right = evaluate(expression[1], code), evaluate(expression[2], code)
    return left and right if expression[0] == "and" else left or right
