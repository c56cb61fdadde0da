"""Model against transistors."""


def frequency_error_pct(model, transistor):
    """|model - transistor| / transistor in %, or 100 where either found no oscillation."""
    if not model or not transistor:
        return 100.0
    return abs(model - transistor) / transistor * 100


def worst(values, higher_is_worse=True):
    """Index and value of the worst entry."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    pick = max if higher_is_worse else min
    index = pick(range(len(values)), key=lambda position: values[position])
    return index, values[index]
