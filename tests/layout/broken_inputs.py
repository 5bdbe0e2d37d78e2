# Broken layouts that every layout check must refuse

import os
import tempfile


def refusals(read):
    """Hand read a garbled stream and a missing file; returns (refused, text) for each."""
    results = []
    with tempfile.TemporaryDirectory() as folder:
        garbled = os.path.join(folder, "garbled.gds")
        with open(garbled, "w") as handle:
            handle.write("not a stream\n")
        for path in (garbled, os.path.join(folder, "missing.gds")):
            name = os.path.basename(path)
            try:
                read(path)
                results.append((False, f"{name} was read"))
            except (RuntimeError, ValueError, OSError):
                results.append((True, f"{name} refused"))
    return results
