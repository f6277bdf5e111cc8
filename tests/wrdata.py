"""ngspice wrdata records for the tests: a line of vector names, then one row per time point."""


def write_wrdata(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
