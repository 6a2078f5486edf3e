"""Output folders of the arcgm commands."""

from pathlib import Path


class OutputError(Exception):
    pass


def out_folder(path):
    if not str(path).strip():
        raise OutputError("--out is empty")
    folder = Path(path)
    if folder.exists() and not folder.is_dir():
        raise OutputError(f"--out {folder} is not a folder")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise OutputError(f"--out {folder} cannot be made: {error}") from error
    return folder
