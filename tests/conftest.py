"""Tone records are written afresh before the tests read them."""

import pytest

from tests import make_cases


@pytest.fixture(scope="session", autouse=True)
def tone_cases():
    make_cases.main()
