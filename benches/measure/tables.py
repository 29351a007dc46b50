"""Tables written by ngspice's wrdata with wr_vecnames and wr_singlescale."""
from pathlib import Path


def read_wrdata(path):
    """Columns by name; a complex vector fills two columns of the same name (real, imaginary)."""
    lines = [line for line in Path(path).read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        rows.append([float(word) for word in words])
    columns = {}
    k = 0
    while k < len(names):
        name = names[k]
        if name in columns:
            raise ValueError(f"{path}: {name} appears twice")
        if k + 1 < len(names) and names[k + 1] == name:
            columns[name] = [complex(row[k], row[k + 1]) for row in rows]
            k += 2
        else:
            columns[name] = [row[k] for row in rows]
            k += 1
    return columns


def need(columns, names, path):
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing {' '.join(missing)}")


def print_figures(figures, digits=5):
    """One 'name = value' line a figure, as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")
