# ngspice run folders

from pathlib import Path


def write_spiceinit(spinit, folder):
    """The kit's spinit as the folder's .spiceinit, limited to one thread."""
    # ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says, and two runs on two
    # cores then spin against each other for minutes
    text = Path(spinit).read_text().rstrip("\n")
    (Path(folder) / ".spiceinit").write_text(f"{text}\nset num_threads=1\n")


# characterisation decks

def node(port):
    """Deck node of a cell port: the supplies and bulks on their rails, a signal by its own name."""
    if port in ("VPWR", "VPB"):
        return "vpwr"
    if port in ("VGND", "VNB"):
        return "0"
    return port.lower()


def deck_head(cell, corner, netlist, lib, options=""):
    """Title, models, netlist, temperature, supply and options of a characterisation deck."""
    lines = [f"* {cell} characterisation at {corner.name}",
             f".lib {lib} {corner.process}",
             f".include {netlist}",
             f".temp {corner.temp:g}",
             f"vpwr vpwr 0 {corner.vdd:g}"]
    if options:
        lines.append(f".options {options}")
    return lines
