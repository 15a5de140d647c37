"""Cases, expectations and the closing line shared by the Python test suites."""

import sys

results = []


def case(name):
    def wrap(function):
        try:
            function()
            results.append((name, None))
        except Exception as error:  # a crash is a failure of the case
            results.append((name, f"{type(error).__name__}: {error}"))
        return function
    return wrap


def expect(condition, message):
    if not condition:
        raise AssertionError(message)


def expect_raises(error_type, function, *args):
    try:
        function(*args)
    except error_type:
        return
    raise AssertionError(f"no {error_type.__name__}")


def finish(suite):
    """Prints every case and the closing line that tests/run_unit_tests.sh reads, then exits."""
    for name, failure in results:
        print(f"{'pass' if failure is None else 'miss'}: {name}{'' if failure is None else ' - ' + failure}")
    failed = sum(1 for _, failure in results if failure is not None)
    print(f"{suite}: {len(results) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
