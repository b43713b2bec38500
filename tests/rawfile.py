import numpy as np


def write(path, vectors, binary=True):
    """A raw file as ngspice writes it, for tests."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    if binary:
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        body = ["Values:"]
        for index, row in enumerate(table):
            body += [f" {index}\t{row[0]:.17g}"] + [f"\t{value:.17g}" for value in row[1:]]
        path.write_text("\n".join(lines + body) + "\n")
