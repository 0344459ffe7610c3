import numpy as np


def write_table(path, header, *columns):
    """A wrdata-style file: one line of names, then one row a sample."""
    rows = np.column_stack(columns)
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def call(capsys, main, argv):
    """Exit code, the printed `name = number` figures and the error text of one call of main."""
    code = main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return code, figures, captured.err


def assert_fails(capsys, main, argv):
    code, figures, error = call(capsys, main, argv)
    assert code != 0
    assert not figures
    assert error.strip()
