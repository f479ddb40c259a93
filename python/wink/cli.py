import argparse
import sys

from wink.errors import MeasureError


def parser(prog, description):
    return argparse.ArgumentParser(prog=f"python3 -m {prog}", description=description)


def run(prog, measure, argv=None):
    """Run measure(argv), print its figures as 'name = value' lines and return the exit code."""
    try:
        figures = measure(argv)
    except MeasureError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {_number(value)}")
    return 0


def _number(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"
