import json
from pathlib import Path


class SizingFileError(ValueError):
    pass


def reader(path):
    """A lookup get(*keys) into the sizing file at path, which names the missing key when one is."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise SizingFileError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise SizingFileError(f"{path}: {error}") from None
    return lookup(data)


def lookup(data):
    def get(*keys):
        value = data
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                raise SizingFileError(f"sizing.json: no {'.'.join(keys)}")
            value = value[key]
        return value

    return get
