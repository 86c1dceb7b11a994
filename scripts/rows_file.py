# ============================================================================
# rows_file.py  Row tables that the column decks write
# ============================================================================
import math


def read_rows(path, fields):
    """Rows of a table whose header is fields, every value a finite number."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or tuple(lines[0]) != tuple(fields):
        raise ValueError(f"{path}: header is not {' '.join(fields)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(fields):
            raise ValueError(f"{path}:{number}: {len(words)} fields, not {len(fields)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable number")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value not finite")
        rows.append(dict(zip(fields, values)))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
