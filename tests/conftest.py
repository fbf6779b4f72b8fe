import os
import shutil

import pytest


def have(tool):
    return shutil.which(tool) is not None


@pytest.fixture(scope="session")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for the tests"
    return root
