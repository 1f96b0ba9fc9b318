# ngspice run folders

from pathlib import Path


def write_spiceinit(spinit, folder):
    """The kit's spinit as the folder's .spiceinit, limited to one thread."""
    # ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says, and two runs on two
    # cores then spin against each other for minutes
    text = Path(spinit).read_text().rstrip("\n")
    (Path(folder) / ".spiceinit").write_text(f"{text}\nset num_threads=1\n")
