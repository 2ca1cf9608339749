"""Shared fixtures. `miss` records a listed miss: a case the product does not catch yet. A listed
miss does not fail the run; it is printed at the end and stands as a hydroramp: row of signoff/pending."""
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")
MISSES = []


@pytest.fixture
def miss(request):
    def record(text):
        MISSES.append(f"{request.node.name}: {text}")
    return record


@pytest.fixture
def built(tmp_path):
    """A copy of one built cell (GDS and expectation) in a fresh folder; the build must exist."""
    def copy(name):
        for ext in (".gds", ".expect.json"):
            src = os.path.join(GDS, name + ext)
            assert os.path.isfile(src), f"{src} is missing: run make views first"
            shutil.copy(src, tmp_path / (name + ext))
        return str(tmp_path)
    return copy


def pytest_terminal_summary(terminalreporter):
    if MISSES:
        terminalreporter.section("listed misses (cases not caught yet; rows of signoff/pending)")
        for m in MISSES:
            terminalreporter.write_line(m)


def script(path: str, name: str):
    """A script of the project (design/, tools/) loaded as module `name`."""
    import importlib.util
    import sys
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module
