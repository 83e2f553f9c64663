"""ngspice ascii raw files for the tests, written the way ngspice's write command does."""


def ascii_raw(vectors):
    """vectors: list of (name, kind, values), the first being the sweep."""
    points = len(vectors[0][2])
    lines = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(points):
        for k, (_, _, values) in enumerate(vectors):
            lines.append(f"{' ' + str(point) if k == 0 else ''}\t{values[point]:.15e}")
    return "\n".join(lines) + "\n"
