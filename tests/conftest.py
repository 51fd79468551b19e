import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rowguard import rules as rule_table  # noqa: E402


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def rules():
    return rule_table.load(ROOT / "rules" / "on12.toml")


@pytest.fixture
def table_text():
    return (ROOT / "rules" / "on12.toml").read_text()
