import json
import os

import pytest

from model import edge

EDGE_CASE = os.path.join(os.path.dirname(__file__), "cases", "edge_params.json")


@pytest.fixture(scope="module")
def data():
    with open(EDGE_CASE) as handle:
        return json.load(handle)


@pytest.fixture(scope="module")
def params(data):
    return edge.Params.from_dict(data)
