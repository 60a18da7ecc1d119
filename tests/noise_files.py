def write_spectrum(path, frequency, density):
    rows = "\n".join(f" {f:.10e}  {d:.10e} " for f, d in zip(frequency, density))
    path.write_text(" frequency         onoise_spectrum  \n" + rows + "\n")
    return path


def write_raw(path, vectors, points=1, title="noise"):
    """An ascii raw file of ngspice's noise summary with the given vectors at one point."""
    names = "".join(f"\t{index}\t{name}\tvoltage-density\n" for index, (name, _) in enumerate(vectors))
    values = "".join(f" 0\t{value:.15e}\n" if index == 0 else f"\t{value:.15e}\n"
                     for index, (_, value) in enumerate(vectors))
    path.write_text(f"Title: {title}\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
                    f"No. Variables: {len(vectors)}\nNo. Points: {points}\nVariables:\n{names}Values:\n{values}")
    return path
