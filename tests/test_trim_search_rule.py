import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tb"), str(ROOT / "benches")]

from corners import CODES, first_pass  # noqa: E402
from macro import kept_code  # noqa: E402
from search_bench import SEARCH_CYCLES_MAX  # noqa: E402
from simulate import simulate  # noqa: E402


@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    return simulate(["rule"], tmp_path_factory.mktemp("rule"))["rule"]["searches"]


def test_every_sequence_searched_once(searches):
    sequences = {tuple(search["passes"]) for search in searches}
    assert len(searches) == 2 ** CODES
    assert len(sequences) == 2 ** CODES


def test_kept_code_and_fail_follow_the_rule(searches):
    wrong = []
    for search in searches:
        first = first_pass(search)
        if (search["code"], search["fail"]) != (kept_code(first), int(first is None)):
            wrong.append((search["passes"], search["code"], search["fail"]))
    assert wrong == []


def test_searches_end_in_bound_and_keep_the_pin_rules(searches):
    assert all(search["cycles"] is not None and search["cycles"] <= SEARCH_CYCLES_MAX
               for search in searches)
    assert [search for search in searches if search["violations"]] == []


def test_rule_known_answers():
    assert kept_code(0) == 1
    assert kept_code(6) == 7
    assert kept_code(7) == 7
    assert kept_code(None) == 7
