"""Input files"""

from pathlib import Path


def read_text(path, what, error):
    """Text of an input file, or the project's error naming the file."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: {what} not found") from None
    except IsADirectoryError:
        raise error(f"{path}: {what} is a folder") from None
    except UnicodeDecodeError:
        raise error(f"{path}: {what} is not text") from None
