import sys

passed = 0
failed = 0


def check(good, name, detail=""):
    global passed, failed
    if good:
        passed += 1
    else:
        failed += 1
    print(f"{'PASS' if good else 'FAIL'} {name}{': ' + detail if detail else ''}")
    return good


def raised(action, error):
    try:
        action()
    except error:
        return True
    return False


def finish():
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
