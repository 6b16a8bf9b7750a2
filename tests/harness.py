"""Runner shared by the project's test files"""


def run_all(checks):
    """Run each check, print its result, and return the exit code: 1 if any failed."""
    passed = failed = 0
    for function in checks:
        print(f"running {function.__name__}", flush=True)
        try:
            function()
        except AssertionError as error:
            failed += 1
            print(f"FAIL {function.__name__}: {error}", flush=True)
        else:
            passed += 1
            print(f"ok   {function.__name__}", flush=True)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0
