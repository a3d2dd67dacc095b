"""Fixtures shared by the test modules"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import build  # noqa: E402


@pytest.fixture(scope="session")
def executable(tmp_path_factory):
    """The converter model's SNDR executable, built once for every test module."""
    return build.build(tmp_path_factory.mktemp("model"))
