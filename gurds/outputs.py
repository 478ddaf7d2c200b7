"""Output checks"""

import os
from pathlib import Path


class OutputError(ValueError):
    pass


def check_folder(path, label):
    """Refuse a folder that is a file or cannot be created or written, before anything is run."""
    path = Path(path)
    if os.path.exists(path) and not os.path.isdir(path):
        raise OutputError(f"{label} {path} is a file, not a folder")

    # Find the folder that exists, where the rest would be created
    parent = path
    while not os.path.exists(parent) and parent != parent.parent:
        parent = parent.parent
    if not os.path.exists(parent):
        raise OutputError(f"{label} {path} cannot be created, because no folder above it exists")
    if not os.path.isdir(parent):
        raise OutputError(f"{label} {path} cannot be created, because {parent} is a file")
    if not os.access(parent, os.W_OK | os.X_OK):
        if parent == path:
            raise OutputError(f"{label} {path} is not writable")
        raise OutputError(f"{label} {path} cannot be created, because {parent} is not writable")
    return path


def check_file(path, label):
    """Refuse a file whose folder fails check_folder, or that exists and cannot be written."""
    path = Path(path)
    check_folder(path.parent, label)
    if os.path.isdir(path):
        raise OutputError(f"{label} {path.parent} holds {path.name}, which is a folder, not a file")
    if os.path.exists(path) and not os.access(path, os.W_OK):
        raise OutputError(f"{label} {path.parent} holds {path.name}, which is read-only")
    return path
