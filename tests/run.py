#!/usr/bin/env python3
import argparse
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def key_of(test):
    """A test's key in signoff/pending: test-, then its method's name without test_, in hyphens."""
    return "test-" + test.id().rsplit(".", 1)[-1].removeprefix("test_").replace("_", "-")


def listed_misses(path):
    """Keys of signoff/pending's rows that name a test (test-..., no colon)."""
    lines = Path(path).read_text().splitlines()
    keys = (line.split()[0] for line in lines if line.strip() and not line.startswith("#"))
    return {key for key in keys if key.startswith("test-") and ":" not in key}


class Result(unittest.TestResult):
    """Each test's outcome by key; a failed subtest fails its test, and a skip is a failure."""

    def __init__(self):
        super().__init__()
        self.outcome, self.why = {}, {}

    def _set(self, test, passed, why=""):
        key = key_of(test)
        if not passed:
            self.outcome[key] = False
            self.why.setdefault(key, why)
        else:
            self.outcome.setdefault(key, True)

    def addSuccess(self, test):
        self._set(test, True)

    def addFailure(self, test, err):
        self._set(test, False, self._exc_info_to_string(err, test))

    def addError(self, test, err):
        self._set(test, False, self._exc_info_to_string(err, test))

    def addSkip(self, test, reason):
        self._set(test, False, f"skipped: {reason}")

    def addExpectedFailure(self, test, err):
        self._set(test, False, "marked as an expected failure: list it in signoff/pending instead")

    def addUnexpectedSuccess(self, test):
        self._set(test, False, "marked as an expected failure")

    def addSubTest(self, test, subtest, err):
        if err is not None:
            self._set(test, False, self._exc_info_to_string(err, subtest))


def main():
    parser = argparse.ArgumentParser(description="the tests of the project's own measurements")
    parser.add_argument("--pending", default=ROOT / "signoff" / "pending", type=Path)
    parser.add_argument("-v", "--verbose", action="store_true", help="print every test's key")
    args = parser.parse_args()

    suite = unittest.defaultTestLoader.discover(str(ROOT / "tests"), pattern="test_*.py", top_level_dir=str(ROOT / "tests"))
    tests = []
    stack = [suite]
    while stack:
        item = stack.pop()
        if isinstance(item, unittest.TestSuite):
            stack.extend(item)
        else:
            tests.append(item)
    by_key = {}
    for test in tests:
        by_key.setdefault(key_of(test), []).append(test.id())
    clashes = {key: ids for key, ids in by_key.items() if len(ids) > 1}
    if clashes:
        for key, ids in sorted(clashes.items()):
            print(f"tests: key {key} names more than one test: {', '.join(ids)}")
        print(f"0 passed, {len(tests)} failed")
        return 1

    # a module that can't be imported is a failed test of its own (unittest's _FailedTest)
    result = Result()
    suite.run(result)
    problems = 0
    try:
        misses = listed_misses(args.pending)
    except OSError as error:
        print(f"tests: can't read the open items {args.pending}: {error}")
        misses, problems = set(), 1
    for key in sorted(result.outcome):
        passed = result.outcome[key]
        if passed and key in misses:
            print(f"PASS {key}, listed as a miss in {args.pending.name}: its row must go")
            problems += 1
        elif not passed and key in misses:
            print(f"MISS {key} (listed)")
        elif not passed:
            print(f"FAIL {key}")
            print("    " + result.why[key].rstrip().replace("\n", "\n    "))
            problems += 1
        elif args.verbose:
            print(f"pass {key}")
    for key in sorted(misses - set(result.outcome)):
        print(f"tests: {key} is listed as a miss but no such test ran")
        problems += 1
    passed = sum(result.outcome.values())
    print(f"{passed} passed, {len(result.outcome) - passed} failed")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
