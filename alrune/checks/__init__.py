# ==============================================================================
# checks/__init__.py  Layout checks run on generated cells
# ==============================================================================

import sys


def command_line(name, count, usage, usage_code, measure, report, exit_code, argv=None):
    """Run a check from the shell: a crash prints a failure, never a pass."""
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != count:
        print(usage[0], file=sys.stderr)
        print(f"{name}: FAIL {usage[1]}")
        return usage_code
    try:
        result = measure(*args)
        text = report(result)
    except Exception as error:
        print(f"{name}: FAIL internal error, {type(error).__name__}: {error}")
        return 1
    print(text)
    return exit_code(result)
