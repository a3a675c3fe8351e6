from pathlib import Path


def check_target(path, error, thing):
    path = Path(path)
    if path.is_dir():
        raise error(f"{path} is a folder, so {thing} was not written")

    # Refuse a device or pipe, since the rename would replace it, as it would /dev/null when run as root.
    if path.exists() and not path.is_file():
        raise error(f"{path} is not a file, so {thing} was not written")
    if not path.parent.is_dir():
        state = "is not a folder" if path.parent.exists() else "does not exist"
        raise error(f"the folder {path.parent} of {path} {state}, so {thing} was not written")


def replace_file(path, text, error, thing):
    """Writes the text beside the path and renames it over the path, so that a failed write keeps the earlier file
    and leaves no partial one. Every failure is raised as the caller's error naming the path."""
    path = Path(path)
    check_target(path, error, thing)
    partial = path.with_name(path.name + ".part")
    try:
        partial.write_text(text)
        partial.replace(path)
    except OSError as failure:
        raise error(f"{path} could not be written ({failure.strerror or failure})") from None
    finally:
        if partial.is_file():
            partial.unlink()
    return path


def check_folder(folder, error, nothing):
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise error(f"{folder} is not a folder, so {nothing} was written")
    above = next((parent for parent in folder.parents if parent.exists()), None)
    if above is not None and not above.is_dir():
        raise error(f"the folder {above} of {folder} is not a folder, so {nothing} was written")


def make_folder(folder, error, nothing):
    folder = Path(folder)
    check_folder(folder, error, nothing)
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as failure:
        raise error(f"the folder {folder} could not be made ({failure.strerror or failure}), so {nothing} was "
                    "written") from None
    return folder
