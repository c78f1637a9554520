# Test set-up shared by every suite

import os
import tempfile
from pathlib import Path


# Give each pytest-xdist worker its own temporary folder, because the kit's PCell
# library writes its preprocessed modules there under fixed names
def pytest_configure(config):
    worker = os.environ.get("PYTEST_XDIST_WORKER")
    if worker:
        folder = Path(tempfile.gettempdir()) / f"gorharmonic-{os.getpid()}-{worker}"
        folder.mkdir(parents=True, exist_ok=True)
        os.environ["TMPDIR"] = str(folder)
        tempfile.tempdir = str(folder)
