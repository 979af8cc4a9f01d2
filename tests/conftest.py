import shutil

import pytest


@pytest.fixture
def magic_tool():
    # A missing tool must fail the test, never skip it
    assert shutil.which("magic"), "magic is not on PATH"
    return "magic"
